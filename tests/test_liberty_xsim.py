"""The committed Liberty files against an independent simulation (cideq.liberty.xsim):
every entry type at each corner, damaged copies (tests/cases/damage_liberty.py)
failing on exactly the damaged entry, and each new tolerance (recovery / removal,
RESET_B's pulse width, the clear arc, RESET_B's capacitance) with a copy just past it
(that comparison fails) and one just inside (it passes).

The simulations run once per corner and session (xsim memoizes them in the process);
a damaged copy is only compared again.  ngspice processes at a time: $CIDEQ_JOBS
(default 2).  $CIDEQ_XSIM_LIB_DIR points the tests at another folder of Liberty files
(development before the files are committed); CI uses lib/.  Needs the kit (`nokit`)
and the cells drawn into build/ (lib_gds).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

import damage_liberty as dmg
from cideq.liberty import write, xsim

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = Path(os.environ.get("CIDEQ_XSIM_LIB_DIR", ROOT / "lib"))
JOBS = int(os.environ.get("CIDEQ_JOBS", "2"))
RUN = ROOT / "build" / "run" / "test" / "liberty_xsim"
CORNERS = ("tt", "ss", "ff")


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"cideq_tall_{xsim.CORNERS[corner].tag}.lib"


def check(path, corner=None):
    return xsim.check(path, corner, JOBS, RUN)


def failing(lines):
    return {(x.cell, x.pin, x.entry) for x in lines if not x.ok}


@pytest.fixture(scope="module")
def drawn(lib_gds):
    return lib_gds


@pytest.fixture(scope="module", params=CORNERS)
def committed(request, drawn):
    """(corner, path, lines) of the committed file at each corner."""
    path = lib_path(request.param)
    assert path.is_file(), f"missing {path}: python -m cideq.liberty.char --corner {request.param}"
    return request.param, path, check(path)


def test_committed_file_agrees(committed):
    corner, path, lines = committed
    bad = [str(x) for x in lines if not x.ok]
    assert not bad, f"{path.name}: {len(bad)} of {len(lines)} disagree:\n" + "\n".join(bad)
    entries = {x.entry for x in lines}
    for need in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_capacitance", "fall_capacitance", "capacitance", "leakage_power",
                 "cell_leakage_power", "rise_power", "fall_power", "timing_sense",
                 "min_period", "rise_constraint", "fall_constraint", "max_transition",
                 "max_capacitance", "function"):
        assert need in entries, f"no comparison of {need}"
    # at least two table points for every table entry of every timed cell
    for cell, (_, kind) in xsim.BENCH_CELLS.items():
        if kind == "tie":
            continue
        for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power"):
            pts = {x.point for x in lines if x.cell == cell and x.entry == entry}
            assert len(pts) >= 2, (cell, entry, pts)
        for entry in ("timing_sense", "leakage_power", "cell_leakage_power",
                      "max_capacitance", "max_transition", "rise_capacitance"):
            assert any(x.cell == cell and x.entry == entry for x in lines), (cell, entry)
    # a resettable divider: the clear arc at both points, recovery and removal at three,
    # RESET_B's pulse width, capacitances and leakage states with RESET_B low
    for cell, (_, kind) in xsim.BENCH_CELLS.items():
        if kind != "div2r":
            continue
        for pin, entry, n in ((xsim.CLEAR, "cell_fall", 2), (xsim.CLEAR, "fall_transition", 2),
                              (xsim.CLEAR, "timing_sense", 1), (xsim.CLEAR, "timing_type", 1),
                              ("RESET_B", "recovery_rising", 3), ("RESET_B", "removal_rising", 3),
                              ("RESET_B", "recovery_type", 1), ("RESET_B", "removal_type", 1),
                              ("RESET_B", "fall_constraint", 2), ("RESET_B", "capacitance", 2),
                              ("RESET_B", "rise_capacitance", 2), ("RESET_B", "max_transition", 1)):
            pts = {x.point for x in lines if (x.cell, x.pin, x.entry) == (cell, pin, entry)}
            assert len(pts) >= n, (cell, pin, entry, pts)
        whens = {x.point for x in lines if x.cell == cell and x.entry == "leakage_power"}
        assert {w for w in whens if "!RESET_B" in w}, whens
    # a tie: its level (open and FO4) and its leakage
    for cell in xsim.TIES:
        pts = {x.point for x in lines if x.cell == cell and x.entry == "function"}
        assert pts == {"open", "FO4"}, (cell, pts)
        assert any(x.cell == cell and x.entry == "cell_leakage_power" for x in lines), cell


def newly_failing(base, lines):
    """Comparisons (cell, pin, entry, point) that were ok on the committed file and FAIL
    on the copy."""
    ok = {(x.cell, x.pin, x.entry, x.point) for x in base if x.ok}
    return {(x.cell, x.pin, x.entry, x.point) for x in lines if not x.ok} & ok


@pytest.mark.parametrize("name", sorted(dmg.DAMAGES))
def test_damaged_copy_fails_on_that_entry(committed, name, tmp_path):
    corner, path, base = committed
    copy, must, may = dmg.make(path, tmp_path, name)
    new = {k[:3] for k in newly_failing(base, check(copy))}
    assert must <= new, (f"{name} at {corner}: {sorted(must - new)} not caught "
                         f"(already failing on the committed file: "
                         f"{sorted(must & failing(base))})")
    assert new <= must | may, f"{name} at {corner}: also fails {sorted(new - must - may)}"


# (cell, pin, entry, point prefix, rule): a comparison of the committed file whose bound
# is moved to; rule "upper" / "lower": sim <= lib <= sim + tol (recovery, removal);
# "clears" / "fails": lib >= the narrowest clearing pulse, 0.7 lib <= the widest failing
# one; "rel": |lib - sim| <= max(rel, abs)
EDGES = (("cideq_msr_div2", "RESET_B", "recovery_rising", "slow", "upper"),
         ("cideq_msr_div2", "RESET_B", "recovery_rising", "fast", "lower"),
         ("cideq_msr_div2", "RESET_B", "removal_rising", "ckslow", "upper"),
         ("cideq_msr_div2", "RESET_B", "removal_rising", "slow", "lower"),
         ("cideq_msr_div2", "RESET_B", "fall_constraint", "pulse", "clears"),
         ("cideq_msr_div2", "RESET_B", "fall_constraint", "pulse", "fails"),
         ("cideq_msr_div2", "RESET_B->Q", "cell_fall", "clear_fast", "rel"),
         ("cideq_msr_div2", "RESET_B", "capacitance", "clear_slow", "rel"))
EDGE_STEP = 0.02            # just past / inside: 2 % of the tolerance band beyond / within
LOWER_STEP = 0.0005         # ns past / inside an exact bound (lib >= sim)


def _edge_targets(line, rule):
    """(value now at the point, target just past, target just inside)."""
    lib, sim = float(line.lib), float(line.sim)
    if rule in ("upper", "lower"):
        tol = float(line.tol.split("+")[1].rstrip("ns"))
        if rule == "upper":
            return lib, sim + tol * (1 + EDGE_STEP), sim + tol * (1 - EDGE_STEP)
        return lib, sim - LOWER_STEP, sim + LOWER_STEP
    if rule == "clears":
        return lib, sim * (1 - EDGE_STEP), sim * (1 + EDGE_STEP)
    if rule == "fails":             # the line shows MPW_FAIL x the table value
        f = xsim.MPW_FAIL
        return lib / f, sim / f * (1 + EDGE_STEP), sim / f * (1 - EDGE_STEP)
    rel, abs_ = (float(x.rstrip("%ns")) for x in (line.tol.split("|") + ["0"])[:2])
    band = max(rel / 100 * abs(sim), abs_)
    return lib, sim + band * (1 + EDGE_STEP), sim + band * (1 - EDGE_STEP)


@pytest.mark.parametrize("edge", EDGES, ids=lambda e: f"{e[2]}-{e[3]}-{e[4]}")
def test_just_past_and_just_inside_each_new_tolerance(committed, edge, tmp_path):
    corner, path, base = committed
    cell, pin, entry, prefix, rule = edge
    if rule == "fails":
        hits = [x for x in base if (x.cell, x.pin, x.entry) == (cell, pin, entry)
                and x.point.startswith(prefix) and x.point.endswith("x_fails")]
    elif rule == "clears":
        hits = [x for x in base if (x.cell, x.pin, x.entry) == (cell, pin, entry)
                and x.point.startswith(prefix) and x.point.endswith("clears")]
    else:
        hits = [x for x in base if (x.cell, x.pin, x.entry) == (cell, pin, entry)
                and x.point.startswith(prefix)]
    assert len(hits) == 1 and hits[0].ok, (edge, [str(x) for x in hits])
    line = hits[0]
    now, past, inside = _edge_targets(line, rule)
    for target, tag, want_ok in ((past, "past", False), (inside, "inside", True)):
        copy = dmg.edge_case(path, tmp_path, line, now, target, f"{entry}_{prefix}_{rule}_{tag}")
        got = [x for x in check(copy) if (x.cell, x.pin, x.entry, x.point) ==
               (line.cell, line.pin, line.entry, line.point)]
        assert len(got) == 1 and got[0].ok is want_ok, (tag, str(line), [str(x) for x in got])


def test_ss_file_in_place_of_ff_fails(drawn, tmp_path):
    slow = lib_path("ss")
    assert slow.is_file(), f"missing {slow}"
    copy = dmg.ss_as_ff(slow, tmp_path)
    lines = check(copy)
    got = failing(lines)
    for need in (("library", "-", "corner"), ("library", "-", "nom_voltage"),
                 ("library", "-", "nom_temperature"), ("library", "-", "name")):
        assert need in got, f"header entry {need} not caught"
    # the simulation at ff disagrees too, not only the header
    values = {e for c, _, e in got if c != "library"}
    assert {"cell_rise", "cell_fall"} & values, sorted(got)


def test_corner_from_file_name_and_option(tmp_path):
    for c in xsim.CORNERS.values():
        assert xsim.expected_corner(tmp_path / f"cideq_tall_{c.tag}.lib") == c
    assert xsim.expected_corner(tmp_path / "x.lib", "ss").key == "ss"
    with pytest.raises(xsim.XsimError):
        xsim.expected_corner(tmp_path / "x.lib")


def test_lookup_is_bilinear_and_extrapolates():
    lib = write.parse("""library (x) { cell (c) { t (n) {
        index_1 ("1, 2"); index_2 ("10, 20");
        values ("1, 2", "3, 5"); } } }""")
    t = lib.one("cell", "c").one("t")
    assert xsim.lookup(t, 1, 10) == 1
    assert abs(xsim.lookup(t, 1.5, 15) - (1 + 2 + 3 + 5) / 4) < 1e-12
    assert abs(xsim.lookup(t, 3, 10) - 5) < 1e-12          # beyond index_1: linear
    assert abs(xsim.lookup(t, 2, 30) - 7) < 1e-12          # beyond index_2: linear


def test_thresholds_come_from_the_header():
    lib = write.read(lib_path("tt")) if lib_path("tt").is_file() else None
    assert lib is not None, f"missing {lib_path('tt')}"
    th = xsim.Thresholds.of(lib)
    assert (th.in_rise, th.lo_rise, th.hi_fall) == (
        float(lib.get("input_threshold_pct_rise")) / 100,
        float(lib.get("slew_lower_threshold_pct_rise")) / 100,
        float(lib.get("slew_upper_threshold_pct_fall")) / 100)
    broken = write.read(lib_path("tt"))
    broken.attrs = [(n, v) for n, v in broken.attrs if n != "slew_upper_threshold_pct_rise"]
    with pytest.raises(xsim.XsimError):
        xsim.Thresholds.of(broken)


def test_floating_substrate_is_refused(drawn, tmp_path):
    """A tapless inverter extracted without tying its substrate / NWell: the bench
    refuses with one line naming the floating body."""
    with pytest.raises(xsim.XsimError) as e:
        xsim.extract_cell("cideq_inv_1", tmp_path, tie=False)
    msg = str(e.value)
    assert "\n" not in msg and "floating body" in msg, msg


def test_cli_bad_input_one_line_exit_2(tmp_path):
    """No file, a file naming no corner, a truncated file, a bad option: one line, 2."""
    (tmp_path / "x.lib").write_text("library (x) { }\n")
    cut = tmp_path / "cideq_tall_typ_1p20V_27C.lib"
    cut.write_text("library (x) {\n  nom_voltage : 1.2;\n")
    for args in ([str(tmp_path / "nope.lib")], [str(tmp_path / "x.lib")], [str(cut)],
                 [str(cut), "--corner", "xx"]):
        p = subprocess.run([sys.executable, "-m", "cideq.liberty.xsim", *args], cwd=ROOT,
                           capture_output=True, text=True)
        assert p.returncode == 2, (args, p.returncode, p.stdout, p.stderr)
        assert len(p.stderr.strip().splitlines()) == 1 and p.stderr.startswith("error:"), \
            (args, p.stderr)
