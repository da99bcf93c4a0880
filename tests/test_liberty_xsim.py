"""The committed Liberty files against an independent simulation (cideq.liberty.xsim):
every entry type at each corner, damaged copies (tests/cases/damage_liberty.py)
failing on exactly the damaged entry, each new tolerance (the clear arc, RESET_B's
capacitance) with a copy just past it (that comparison fails) and one just inside (it
passes), and each end of the bounds xsim checks at their bracket ends (recovery /
removal, RESET_B's and CK's pulse widths, min_period; max_transition at tt) with a copy
just past and one just inside where that end's verdict flips.

The simulations run once per corner and session (xsim memoizes them in the process);
a damaged copy is compared again, and simulates only a bound's end that no run so far
decides.  ngspice processes at a time: $CIDEQ_JOBS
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


# (cell, pin, entry, point prefix): a comparison of the committed file within a tolerance
# band, |lib - sim| <= max(rel, abs), whose value is moved to just past / just inside it
EDGES = (("cideq_msr_div2", "RESET_B->Q", "cell_fall", "clear_fast"),
         ("cideq_msr_div2", "RESET_B", "capacitance", "clear_slow"))
EDGE_STEP = 0.02            # just past / inside: 2 % of the tolerance band beyond / within
LOWER_STEP = 0.0005         # ns past / inside an exact bound (a recovery / removal pass end)


def _edge_targets(line):
    """(value now at the point, target just past, target just inside)."""
    lib, sim = float(line.lib), float(line.sim)
    rel, abs_ = (float(x.rstrip("%ns")) for x in (line.tol.split("|") + ["0"])[:2])
    band = max(rel / 100 * abs(sim), abs_)
    return lib, sim + band * (1 + EDGE_STEP), sim + band * (1 - EDGE_STEP)


@pytest.mark.parametrize("edge", EDGES, ids=lambda e: f"{e[2]}-{e[3]}")
def test_just_past_and_just_inside_each_new_tolerance(committed, edge, tmp_path):
    corner, path, base = committed
    cell, pin, entry, prefix = edge
    hits = [x for x in base if (x.cell, x.pin, x.entry) == (cell, pin, entry)
            and x.point.startswith(prefix)]
    assert len(hits) == 1 and hits[0].ok, (edge, [str(x) for x in hits])
    line = hits[0]
    now, past, inside = _edge_targets(line)
    for target, tag, want_ok in ((past, "past", False), (inside, "inside", True)):
        copy = dmg.edge_case(path, tmp_path, line, now, target, f"{entry}_{prefix}_{tag}")
        got = [x for x in check(copy) if (x.cell, x.pin, x.entry, x.point) ==
               (line.cell, line.pin, line.entry, line.point)]
        assert len(got) == 1 and got[0].ok is want_ok, (tag, str(line), [str(x) for x in got])


# A bound that xsim checks at the two ends of its bracket (min_period, a min_pulse_width,
# max_transition, recovery, removal): (point suffix of the pass end, of the fail end).  The
# fail end lies a tolerance below the pass end (OFFSET) or at a factor of it.
OFFSET = ("at_lib", "at_lib-tol")
CLEARS = ("clears", f"{xsim.MPW_FAIL:g}x_fails")
PERIOD = ("divides", f"{xsim.PERIOD_FAIL:g}x_fails")
WIDTH = ("divides", f"{xsim.MPW_FAIL:g}x_fails")
SLEW = ("divides", f"{xsim.SLEW_FAIL:g}x_fails")
# (cell, pin, entry, point prefix, ends, the end tested)
BOUND_ENDS = (("cideq_msr_div2", "RESET_B", "recovery_rising", "slow", OFFSET, "fail"),
              ("cideq_msr_div2", "RESET_B", "recovery_rising", "fast", OFFSET, "pass"),
              ("cideq_msr_div2", "RESET_B", "removal_rising", "ckslow", OFFSET, "fail"),
              ("cideq_msr_div2", "RESET_B", "removal_rising", "slow", OFFSET, "pass"),
              ("cideq_msr_div2", "RESET_B", "fall_constraint", "pulse", CLEARS, "pass"),
              ("cideq_msr_div2", "RESET_B", "fall_constraint", "pulse", CLEARS, "fail"),
              ("cideq_tspc_div2", "CK", "min_period", "", PERIOD, "pass"),
              ("cideq_tspc_div2", "CK", "min_period", "", PERIOD, "fail"),
              ("cideq_tspc_div2", "CK", "rise_constraint", "fast", WIDTH, "pass"),
              ("cideq_tspc_div2", "CK", "rise_constraint", "fast", WIDTH, "fail"),
              ("cideq_tspc_div2", "CK", "fall_constraint", "fast", WIDTH, "pass"),
              ("cideq_tspc_div2", "CK", "fall_constraint", "fast", WIDTH, "fail"))


def _bound_line(lines, cell, pin, entry, prefix, suffix):
    hits = [x for x in lines if (x.cell, x.pin, x.entry) == (cell, pin, entry)
            and x.point.startswith(prefix) and x.point.split()[-1] == suffix]
    assert len(hits) == 1, (cell, pin, entry, prefix, suffix, [str(x) for x in hits])
    return hits[0]


def _just_past_and_inside(path, base, end, tmp_path):
    """Copies of the file with the bound's value moved across the flip of one end, by
    bisection on copies (each simulates at most that end's new position; the rest is
    memoized), until the value that fails and the one that passes lie at most 1 ps
    (a recovery / removal pass end), 4 % of the tolerance (its fail end) or 4 % of the
    value apart.  The start past the flip: the tested end moved onto the other end's
    committed position, which the committed run there decides."""
    cell, pin, entry, prefix, ends, which = end
    pass_line, fail_line = (_bound_line(base, cell, pin, entry, prefix, x) for x in ends)
    assert pass_line.ok and fail_line.ok, (str(pass_line), str(fail_line))
    p, f = float(pass_line.lib), float(fail_line.lib)
    tested = ends[0] if which == "pass" else ends[1]
    if which == "pass":
        past = f
    else:
        past = 2 * p - f if ends == OFFSET else p * p / f
    res = (2 * LOWER_STEP if ends == OFFSET and which == "pass" else
           2 * EDGE_STEP * (p - f) if ends == OFFSET else 2 * EDGE_STEP * p)

    def at(v, n):
        copy = dmg.edge_case(path, tmp_path, pass_line, p, v, f"{entry}_{prefix}_{which}_{n}")
        got = _bound_line(check(copy), cell, pin, entry, prefix, tested)
        want = v if which == "pass" else (v - (p - f) if ends == OFFSET else v * f / p)
        assert abs(float(got.lib) - want) <= 1e-4 + 1e-3 * abs(want), (v, str(got))
        return got
    inside, inside_line = p, _bound_line(base, cell, pin, entry, prefix, tested)
    past_line = at(past, 0)
    assert not past_line.ok, ("the other end's position does not fail", str(past_line))
    n = 1
    while abs(past - inside) > res:
        mid = (past + inside) / 2
        got = at(mid, n)
        n += 1
        if got.ok:
            inside, inside_line = mid, got
        else:
            past, past_line = mid, got
    # the failing line names the end, the position simulated and what the cell did there
    assert past_line.sim.startswith(tuple("-0123456789")) and "(" in past_line.sim, \
        str(past_line)
    return past_line, inside_line


@pytest.mark.parametrize("end", BOUND_ENDS, ids=lambda e: f"{e[2]}-{e[3] or 'CK'}-{e[5]}")
def test_just_past_and_just_inside_each_bound_end(committed, end, tmp_path):
    corner, path, base = committed
    past, inside = _just_past_and_inside(path, base, end, tmp_path)
    assert not past.ok and inside.ok, (corner, str(past), str(inside))


@pytest.mark.parametrize("which", ("pass", "fail"))
def test_max_transition_ends_just_past_and_just_inside(drawn, which, tmp_path):
    """CK max_transition's two ends at tt (a probe there is a 10 ns train of 21 cycles and
    a 40 ns one; the bracket's code is the one every bound and corner uses)."""
    path = lib_path("tt")
    end = ("cideq_tspc_div2", "CK", "max_transition", "", SLEW, which)
    past, inside = _just_past_and_inside(path, check(path), end, tmp_path)
    assert not past.ok and inside.ok, (str(past), str(inside))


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
