"""The committed Liberty files lib/cideq_tall_{typ,slow,fast}_*.lib against our
cells, at each corner: OpenSTA reads it, one arc per timed cell (and one table of each
entry type of cideq_msr_div2: its CK->Q arc, the RESET_B->Q clear arc, recovery,
removal and both pulse widths) re-simulates on the extracted netlist within
max(5 %, 2 ps), areas come from the GDS, a fresh characterization agrees within 1 %
(0.5 ps); the Verilog specify delays (and cideq_msr_div2's $recrem) come from the
typical file.  Needs the kit (`nokit`) and the built GDS in build/."""
import copy
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from cideq import kit
from cideq.liberty import char, check, write

LIB = char.LIB_PATH                 # typical: the Verilog specify delays
CORNERS = sorted(char.CORNERS)
MSR = "cideq_msr_div2"
MID = (char.MID, char.MID)
# (cell, arc, table point): the middle of a 5 x 5 table, of the 3 x 3 recovery / removal
# tables, the first slew of a pulse-width table
ARCS = (("cideq_inv_1", "A->Y:cell_fall", MID), ("cideq_tspc_div2", "CK->Q:cell_rise", MID),
        ("cideq_tspc_div2_2", "CK->Q:cell_fall", MID), ("cideq_buf_1", "A->Y:cell_rise", MID),
        ("cideq_buf_4", "A->Y:cell_fall", MID), ("cideq_buf_16", "A->Y:cell_rise", MID),
        (MSR, "CK->Q:cell_fall", MID), (MSR, "RESET_B->Q:clear:cell_fall", MID),
        (MSR, "CK->RESET_B:recovery_rising:rise_constraint", (1, 1)),
        (MSR, "CK->RESET_B:removal_rising:rise_constraint", (1, 1)),
        (MSR, "RESET_B->RESET_B:min_pulse_width:fall_constraint", (0, 0)),
        (MSR, "CK->CK:min_pulse_width:rise_constraint", (0, 0)))
JOBS = int(os.environ.get("CIDEQ_JOBS", "2"))


@pytest.fixture(autouse=True, scope="module")
def _drawn(lib_gds):
    """The cells drawn from source into build/ (the extraction reads them)."""
    return lib_gds


def _lib(corner="tt"):
    kit.root()
    path = char.CORNERS[corner].path
    assert path.exists(), f"missing {path}: run python -m cideq.liberty.char --corner {corner}"
    return write.read(path)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed_lib(corner):
    _lib(corner)
    ok, log = check.sta_check(char.CORNERS[corner].path)
    assert ok, log


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_lib_is_from_extraction_at_its_corner(corner):
    lib, cn = _lib(corner), char.CORNERS[corner]
    assert re.search(r"source=extracted\b", lib.get("comment")), lib.get("comment")
    assert f"corner={cn.model} " in lib.get("comment"), lib.get("comment")
    assert lib.name == cn.lib_name
    assert float(lib.get("nom_voltage")) == cn.vdd and float(lib.get("nom_temperature")) == cn.temp
    assert {c.name for c in lib.find("cell")} == set(char.CELLS)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_arc_per_cell_resimulates(corner):
    lib = _lib(corner)
    # one run folder per arc (its own extraction): the arcs run JOBS at a time
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        got = list(pool.map(lambda k: check.resim_arc(
            lib, ARCS[k][0], ARCS[k][1], ARCS[k][2],
            run_root=char.RUN_ROOT / "resim" / corner / f"arc{k}"), range(len(ARCS))))
    for (cell, arc, (i, j)), (committed, measured) in zip(ARCS, got):
        assert check.arc_ok(committed, measured), (cell, arc, committed, measured)
        # the CI damage: a Liberty value halved is caught
        assert not check.arc_ok(committed / 2, measured), (cell, arc, committed)
        damaged = copy.deepcopy(lib)
        t = check.arc_table(damaged, cell, arc)
        i1, i2, rows = write.table(t)
        rows[i][j if i2 else 0] /= 2
        t.attrs = [(n, write.Complex([write.num_list(r) for r in rows]) if n == "values"
                    else v) for n, v in t.attrs]
        assert check.regen_compare(lib, damaged)


@pytest.mark.parametrize("corner", CORNERS)
def test_areas_from_gds(corner):
    lib = _lib(corner)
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
    for cell in sorted({a[0] for a in ARCS}):
        v = _vfile(cell)
        assert check.verilog_matches(lib, v), \
            f"{v}: specify delays differ; run python -m cideq.liberty.check verilog {LIB} {v} --write"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_lib_equals_a_regeneration(corner):
    """Every committed figure within 1 % (or 0.5 ps) of a fresh characterization."""
    lib, cn = _lib(corner), char.CORNERS[corner]
    new = char.REPO / "build" / "run" / "char_regen" / cn.path.name
    char.characterize(new, run_root=new.parent / "run" / corner, log=lambda *a: None,
                      workers=JOBS, corner=cn)
    diffs = check.regen_compare(lib, write.read(new))
    assert diffs == [], diffs[:10]


def test_characterization_refuses_a_floating_body(lib_gds, tmp_path):
    """Every body is tied as the row ties it (NMOS to VSS, PMOS to VDD) before a point
    is simulated: the inverter extracted with its substrate left floating is refused."""
    from cideq.sim import extract
    kit.root()
    cell = char.CELLS["cideq_inv_1"]
    tied = extract.magic_extract(char.gds_for(cell), cell.name, tmp_path / "tied")
    assert extract.body_tie_problems(tied, cell.name) == []
    floating = extract.magic_extract(char.gds_for(cell), cell.name, tmp_path / "floating",
                                     tie_substrate=None)
    bad = extract.body_tie_problems(floating, cell.name)
    assert bad and all("sg13_lv_nmos" in b and "not VSS" in b for b in bad), bad
    with pytest.raises(char.CharError, match="untied body"):
        char.check_bodies(floating, cell.name)
