"""The committed Liberty file lib/cideq_tall_tt_1p20V_27C.lib against our cells:
OpenSTA reads it, one arc per timed cell re-simulates on the extracted netlist
within max(5 %, 2 ps), areas come from the GDS, the Verilog specify delays
come from it.  Needs the kit (`nokit`) and the built GDS in build/."""
import copy
import re

import pytest

from cideq import kit
from cideq.liberty import char, check, write

LIB = char.LIB_PATH
ARCS = (("cideq_inv_1", "A->Y:cell_fall"), ("cideq_tspc_div2", "CK->Q:cell_rise"),
        ("cideq_tspc_div2_2", "CK->Q:cell_fall"))


@pytest.fixture(autouse=True, scope="module")
def _drawn(lib_gds):
    """The cells drawn from source into build/ (the extraction reads them)."""
    return lib_gds


def _lib():
    kit.root()
    assert LIB.exists(), f"missing {LIB}: run python -m cideq.liberty.char --out {LIB}"
    return write.read(LIB)


def test_opensta_reads_committed_lib():
    _lib()
    ok, log = check.sta_check(LIB)
    assert ok, log


def test_committed_lib_is_from_extraction():
    lib = _lib()
    assert re.search(r"source=extracted\b", lib.get("comment")), lib.get("comment")
    assert {c.name for c in lib.find("cell")} == set(char.CELLS)


def test_one_arc_per_cell_resimulates():
    lib = _lib()
    for cell, arc in ARCS:
        committed, measured = check.resim_arc(lib, cell, arc, (char.MID, char.MID))
        assert check.arc_ok(committed, measured), (cell, arc, committed, measured)
        # the CI damage: a Liberty delay halved is caught
        assert not check.arc_ok(committed / 2, measured)
        damaged = copy.deepcopy(lib)
        t = check.arc_table(damaged, cell, arc)
        i1, i2, rows = write.table(t)
        rows[char.MID][char.MID] /= 2
        t.attrs = [(n, write.Complex([write.num_list(r) for r in rows]) if n == "values"
                    else v) for n, v in t.attrs]
        assert check.regen_compare(lib, damaged)


def test_areas_from_gds():
    lib = _lib()
    for name, cdef in char.CELLS.items():
        want = round(char.cell_width(char.gds_for(cdef), name) * char.HEIGHT, 6)
        got = float(lib.one("cell", name).get("area"))
        assert abs(got - want) < 1e-6, (name, got, want)


def _vfile(cell):
    for p in (char.REPO / "cells" / cell / f"{cell}.v",
              char.REPO / "cells" / char.CELLS[cell].short / f"{char.CELLS[cell].short}.v"):
        if p.exists():
            return p
    raise AssertionError(f"no Verilog model cells/{cell}/{cell}.v")


def test_verilog_delays_come_from_liberty():
    lib = _lib()
    for cell, _ in ARCS:
        v = _vfile(cell)
        assert check.verilog_matches(lib, v), \
            f"{v}: specify delays differ; run python -m cideq.liberty.check verilog {LIB} {v} --write"


def test_committed_lib_equals_a_regeneration():
    """Every committed figure within 1 % (or 0.5 ps) of a fresh characterization."""
    lib = _lib()
    new = char.REPO / "build" / "run" / "char_regen" / LIB.name
    char.characterize(new, run_root=new.parent / "run", workers=2, log=lambda *a: None)
    diffs = check.regen_compare(lib, write.read(new))
    assert diffs == [], diffs[:10]
