"""The committed Liberty files lib/cideq_tall_{typ,slow,fast}_*.lib against our
cells, at each corner: OpenSTA reads it, one arc per timed cell (and one table of each
entry type of cideq_msr_div2: its CK->Q arc, the RESET_B->Q clear arc, recovery,
removal and both pulse widths) re-simulates on the extracted netlist within
max(5 %, 2 ps), areas come from the GDS, a fresh characterization agrees within 1 %
(0.5 ps) (its searched limits confirmed by bracket, below); the Verilog specify delays
(and cideq_msr_div2's $recrem) come from the typical file.  Needs the kit (`nokit`) and
the built GDS in build/.

The regeneration simulates every table afresh and confirms each searched limit with two
runs of its search's own judge instead of the whole search, which runs only where the
bracket does not hold (test_committed_lib_equals_a_regeneration); test_bracket_gates_at_tt
shows a limit moved 0.1 ps past the tolerance refused and one 0.1 ps inside accepted."""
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


_REGEN = {}     # corner -> (the Confirm of its regeneration, the file): the gates reuse its runs


def _regenerate(corner):
    """Characterize `corner` afresh with the committed file's searched figures confirmed by
    bracket (char.Confirm): every table, leakage and capacitance simulated; CharError if a
    bracket fails.  Once per corner and session."""
    if corner not in _REGEN:
        lib, cn = _lib(corner), char.CORNERS[corner]
        new = char.REPO / "build" / "run" / "char_regen" / cn.path.name
        new.unlink(missing_ok=True)
        confirm = char.Confirm(lib)
        char.characterize(new, run_root=new.parent / "run" / corner, log=lambda *a: None,
                          workers=JOBS, corner=cn, confirm=confirm)
        _REGEN[corner] = (confirm, new)
    return _REGEN[corner]


def _searches():
    """The (cell, entry, index) of every searched figure characterization writes."""
    keys = []
    for name, c in char.CELLS.items():
        if c.kind != "div2":
            continue
        keys += [(name, "max_transition", 0)]
        keys += [(name, "min_pulse_width", i) for i in range(len(c.slews))]
        if c.reset:
            keys += [(name, e, (i, j)) for e in ("recovery", "removal")
                     for i in range(len(char.RESET_AXIS)) for j in range(len(char.CK_AXIS))]
            keys += [(name, "reset_min_pulse_width", i) for i in range(len(char.RESET_SLEWS))]
    return keys


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_lib_equals_a_regeneration(corner):
    """Every committed figure within 1 % (or 0.5 ps) of a fresh characterization.

    The tables, leakage, capacitances and areas are simulated afresh.  Each searched figure
    (CK max_transition, CK min_pulse_width, RESET_B recovery, removal and min_pulse_width)
    is confirmed by a bracket instead of its search being run again (char.Confirm, the
    "confirmation" section of cideq/liberty/char.py): its search's own judge is run at the
    grid points that bound the figures within 1 % (0.5 ps) of the committed one, which,
    under the monotonicity the bisection assumes, holds exactly when the full search would
    return one of them.  Where a bracket does not hold (a judge that is not monotone there:
    seen for cideq_tspc_div2_2's CK max_transition at tt), the search itself runs and its
    figure must be within 1 % (0.5 ps), as before.  Only when every figure is confirmed is
    the regenerated file written, carrying the committed figures; what derives from them
    (the CK tables' last slew, the output-slew limit, every max_capacitance) is computed
    from them as characterization computes it; then the whole file is compared with the
    committed one by check.regen_compare."""
    lib = _lib(corner)
    confirm, new = _regenerate(corner)
    assert sorted(confirm.brackets, key=str) == sorted(_searches(), key=str)
    assert confirm.failed == []
    diffs = check.regen_compare(lib, write.read(new))
    assert diffs == [], diffs[:10]


# one figure of each searched kind at tt; recovery and removal share their runs (one task)
GATES = (((MSR, "min_pulse_width", 0),), ((MSR, "recovery", (1, 1)), (MSR, "removal", (1, 1))),
         ((MSR, "reset_min_pulse_width", 0),), (("cideq_tspc_div2", "max_transition", 0),))


def _gate(key, confirm):
    """F, the figure the full search returns now (located inside the regeneration's
    confirmed band by bisecting there with its cached runs), and the Bracket of each
    committed figure moved from F: (figure, should pass, Bracket) for the last 0.1 ps step
    within 1 % (0.5 ps) of F and the first past it, above and below."""
    s, done = confirm.searches[key], confirm.brackets[key]
    assert done.held, str(done)
    fresh = s.figure(s.locate(*s.band(done.committed, confirm.within)))
    up_in, up_past, down_in, down_past = check.tolerance_edges(fresh)
    return fresh, [(moved, ok, char.bracket(s, moved, confirm.within))
                   for moved, ok in ((up_in, True), (up_past, False), (down_in, True),
                                     (down_past, False))]


def test_bracket_gates_at_tt():
    """The confirmation as a gate, at tt, on one figure of each searched kind (CK
    min_pulse_width, recovery, removal, RESET_B min_pulse_width, CK max_transition): a
    committed figure 0.1 ps inside 1 % (0.5 ps) of F, the figure the full search returns
    now, passes by its bracket's runs, and one 0.1 ps past it fails, above and below F.  A
    past case fails its bracket's runs, and then the search itself, run once per figure,
    gives F exactly and fails it too; or, where the search's grid is coarser than the
    tolerance (the release's 2.2 ps steps at the middle point against 0.5 ps), no figure the
    search can return lies within tolerance of it and it fails without a run.  Reuses the
    tt regeneration's runs."""
    confirm, _ = _regenerate("tt")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        got = list(pool.map(lambda keys: [(k, *_gate(k, confirm)) for k in keys], GATES))
    for key, fresh, cases in (g for task in got for g in task):
        for moved, ok, b in cases:
            assert b.held == ok and b.ok == ok, (key, fresh, str(b))
            if ok:
                assert b.runs, (key, fresh, str(b))
            elif b.band is not None:
                assert b.runs and b.searched == fresh, (key, fresh, str(b))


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
