"""cideq_tielo: tie-low cell, output LO at VSS through an NMOS (tapless).

  MP0 gate n2, drain n2, source VDD    diode-connected PMOS: holds n2 at VDD (within a
                                       threshold; its leakage pulls n2 the rest of the way)
  MN0 gate n2, drain LO, source VSS    on while n2 is high: LO is VSS through its channel

No gate is tied to a rail (see cideq_tiehi, whose layout this is with the bands' roles
swapped: the PMOS drain is folded onto the gate pad, the NMOS drain is the pin).  Two cells
rather than one with both outputs: see cideq_tiehi.
"""
import importlib.util
from pathlib import Path

CELL = "cideq_tielo"
PINS = {"LO": "output", "VDD": "inout", "VSS": "inout"}
SITES = 3


def _tiehi():
    src = Path(__file__).resolve().parent.parent / "tiehi" / "tiehi.py"
    spec = importlib.util.spec_from_file_location("cideq_cells._tiehi_for_tielo", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def draw(t):
    tiehi = _tiehi()
    assert tiehi.SITES == SITES
    return tiehi.draw_tie(t, CELL, "LO", diode="p")
