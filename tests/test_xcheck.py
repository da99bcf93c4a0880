"""The independent bench (cideq.sim.xcheck) confirms the committed divider report and
flags damaged copies of it on exactly the damaged row and figure.

CI checks the rows at tt 27 °C and ss 125 °C (the request's "CI runs typical and slow at one
temperature each"), at ff 125 °C (where the ratios to the kit flip-flop are at their worst and
the x1 divider's fmin is judged; `make temp-sweep` cross-checks every row at tt, ss and ff) and
the row the damage goes into (tests/test_case_ff_report.py: two ff 27 °C rows damaged).  All checks run in one process: xcheck caches every ngspice run by its deck,
so a damaged copy costs only the runs its changed value needs.  ngspice processes at a time:
$CIDEQ_JOBS (default 2).  $CIDEQ_XCHECK_REPORT points the tests at another report
(development before reports/temp_sweep.csv is committed); CI uses the committed one.
"""
import os
from pathlib import Path

import pytest

import damage_report as dmg
from cideq.sim import xcheck

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(os.environ.get("CIDEQ_XCHECK_REPORT", ROOT / "reports" / "temp_sweep.csv"))
JOBS = int(os.environ.get("CIDEQ_JOBS", "2"))
CI_POINTS = (("tt", 27.0), ("ss", 125.0), ("ff", 125.0))


@pytest.fixture(scope="module")
def report(kit_root):
    assert REPORT.is_file(), f"no committed report {REPORT} (make temp-sweep writes it)"
    return REPORT


def check_points(path, target, cell=None):
    """Findings on the rows of `path` at the CI points (of `cell` only, if given) and on the
    damage's target row."""
    found = []
    for corner, temp in CI_POINTS:
        found += xcheck.check(path, [corner], [cell] if cell else None, JOBS, [temp])
    return found + xcheck.check(path, [target[1]], [target[0]], JOBS, [target[2]])


@pytest.fixture(scope="module")
def committed(report, target):
    """Findings on the committed report (the CI points and the target row)."""
    return check_points(report, target)


@pytest.fixture(scope="module")
def target(report):
    """The row the damage goes into: the first dynamic cideq cell (one with an fmin) at tt,
    125 C (it has fmin and E; its fmin is set by leakage and the same from either start
    state)."""
    rows = xcheck.read_report(report)
    for r in rows:
        if (r.cell.startswith("cideq_") and r.corner == "tt" and r.temp == 125.0
                and r.num["fmin_MHz"] is not None):
            assert r.num["E_dut_fJ"] is not None
            return (r.cell, r.corner, r.temp)
    raise AssertionError("no dynamic cideq cell at tt 125 C in the report")


@pytest.fixture
def out_dir(tmp_path):
    return tmp_path


def failing(findings):
    return {(f.row, f.figure) for f in findings if not f.ok}


def check_copy(path, target, cell=None):
    """The copy's rows at the CI points and its target row (the unchanged ones come from the
    cache)."""
    return check_points(path, target, cell)


def test_committed_report_passes(committed):
    bad = [f.line() for f in committed if not f.ok]
    assert not bad, "\n".join(bad)
    figs = {f.figure for f in committed}
    assert {"fmax_GHz", "fmax50_GHz", "fmin_MHz", "tcq_rise_ps", "tcq_fall_ps", "E_dut_fJ",
            "E_clk_fJ", "ck_cap_fF", "clock_driver"} <= figs


def test_every_row_at_the_ci_points_is_checked(report, committed, target):
    rows = {r.line for r in xcheck.read_report(report)
            if (r.corner, r.temp) in CI_POINTS or (r.cell, r.corner, r.temp) == target}
    assert rows == {f.row for f in committed}
    cells = {r.cell for r in xcheck.read_report(report)}
    assert {(f.cell, f.corner, f.temp) for f in committed} >= \
        {(c, k, t) for c in cells for k, t in CI_POINTS}


@pytest.mark.parametrize("make", ["fmax_doubled", "tcq_from_falling_edge", "fmin_as_fmax",
                                  "driver_changed"])
def test_damage_fails_on_its_row_and_figure_only(report, committed, target, out_dir, make):
    path, line, column = getattr(dmg, make)(report, out_dir / f"{make}.csv", target)
    assert failing(check_copy(path, target)) == {(line, column)}


@pytest.fixture(scope="module")
def ff_target(report, target):
    """The damage's cell at ff 125 °C (a CI point): every figure of its row doubled must fail."""
    return (target[0], "ff", 125.0)


@pytest.mark.parametrize("column", [dmg.KINDS[k][0] for k in sorted(dmg.KINDS)])
def test_an_ff_figure_doubled_fails_on_its_row_and_figure_only(report, committed, ff_target,
                                                              out_dir, column):
    path, line, col = dmg.doubled(report, out_dir / f"ff_{column}.csv", ff_target, column)
    found = xcheck.check(path, ["ff"], [ff_target[0]], JOBS, [ff_target[2]])
    assert {(f.row, f.figure) for f in found if not f.ok} == {(line, col)}


@pytest.mark.parametrize("kind", sorted(dmg.KINDS))
@pytest.mark.parametrize("side", [+1, -1])
def test_just_past_the_tolerance_fails(report, committed, target, out_dir, kind, side):
    path, line, column = dmg.near_tolerance(report, out_dir / f"{kind}_{side}.csv", target,
                                            kind, side, inside=False)
    assert failing(check_copy(path, target)) == {(line, column)}


@pytest.mark.parametrize("kind", sorted(dmg.KINDS))
@pytest.mark.parametrize("side", [+1, -1])
def test_just_inside_the_tolerance_passes(report, committed, target, out_dir, kind, side):
    path, line, column = dmg.near_tolerance(report, out_dir / f"{kind}_{side}_in.csv", target,
                                            kind, side, inside=True)
    bad = [f.line() for f in check_copy(path, target) if not f.ok]
    assert not bad, "\n".join(bad)


def test_cli_exit_codes(report, committed, target, out_dir, capsys):
    assert xcheck.main([str(report), "--corners", "tt", "--temps", "27", "--jobs", str(JOBS)]) == 0
    path, line, _ = dmg.fmax_doubled(report, out_dir / "cli.csv", target)
    assert xcheck.main([str(path), "--cells", target[0], "--corners", target[1],
                        "--temps", f"{target[2]:g}", "--jobs", str(JOBS)]) == 1
    out = capsys.readouterr().out
    assert f"DISAGREE line {line} " in out


@pytest.mark.parametrize("case", ["missing", "columns", "cell", "cells_arg", "temps_arg",
                                  "no_rows_at_temp", "number"])
def test_bad_input_exits_2_with_one_line(report, out_dir, capsys, case):
    text = report.read_text().splitlines()
    arg = []
    if case == "missing":
        path = out_dir / "nothing.csv"
    elif case == "columns":
        path = out_dir / "columns.csv"
        path.write_text("\n".join([text[0].replace("fmax50_GHz", "fmax_50")] + text[1:]) + "\n")
    elif case == "cell":
        path = out_dir / "cell.csv"
        first = text[1].split(",")
        first[0] = "cideq_no_such_cell"
        path.write_text("\n".join([text[0], ",".join(first)] + text[2:]) + "\n")
    elif case == "cells_arg":
        path, arg = report, ["--cells", "cideq_no_such_cell"]
    elif case == "temps_arg":
        path, arg = report, ["--temps", "hot"]
    elif case == "no_rows_at_temp":
        path, arg = report, ["--temps", "26"]
    else:
        path = out_dir / "number.csv"
        first = text[1].split(",")
        first[xcheck.COLUMNS.index("fmax_GHz")] = "fast"
        path.write_text("\n".join([text[0], ",".join(first)] + text[2:]) + "\n")
    assert xcheck.main([str(path)] + arg) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("xcheck: bad input:"), out
