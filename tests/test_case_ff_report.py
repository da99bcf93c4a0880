"""shared/cases/c-ff-report (issue 27): two rows of reports/temp_sweep.csv at ff 1.32 V 27 °C
with one figure each doubled (cideq_msr_div2's fmax and fmax50, the kit flip-flop's E_dut), put
in place of the committed rows in a copy of the report.  The independent bench
(cideq.sim.xcheck, at the ff corner as `make temp-sweep` runs it) must flag exactly the three
doubled figures and agree with every other figure of the two rows, and with the committed rows.
The copy of the case is tests/fixtures/c-ff-report (equal to ../shared/cases/c-ff-report where
that lies beside the clone).  ngspice processes at a time: $CIDEQ_JOBS (default 2)."""
import os
from pathlib import Path

import pytest

import damage_report as dmg
from cideq.sim import xcheck

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-ff-report"
REPORT = ROOT / "reports" / "temp_sweep.csv"
JOBS = int(os.environ.get("CIDEQ_JOBS", "2"))
EVERY_OTHER = "every other column"
VERDICT = "expected verdict of the independent comparison"


def _key(r):
    return r["cell"], r["corner"], float(r["temp_C"])


@pytest.fixture(scope="module")
def case():
    cols, damaged = dmg.read(CASE / "damaged_rows.csv")
    _, expected = dmg.read(CASE / "expected.csv")
    assert cols == xcheck.COLUMNS
    return damaged, expected


@pytest.fixture(scope="module")
def copy(kit_root, case, tmp_path_factory):
    """The committed report with the case's rows in place of its own: (path, {key: line})."""
    damaged, _ = case
    cols, rows = dmg.read(REPORT)
    by = {_key(r): r for r in damaged}
    lines = {}
    for i, r in enumerate(rows):
        if _key(r) in by:
            rows[i] = by.pop(_key(r))
            lines[_key(r)] = i + 2
    assert not by, f"rows of the case not in {REPORT}: {sorted(by)}"
    path = dmg.write(tmp_path_factory.mktemp("c-ff-report") / "temp_sweep.csv", cols, rows)
    return path, lines


def _check(path, keys):
    temps = sorted({k[2] for k in keys})
    assert {k[1] for k in keys} == {"ff"}
    return xcheck.check(path, ["ff"], sorted({k[0] for k in keys}), JOBS, temps)


def test_the_case_changes_only_the_figures_it_names(case):
    """The damaged rows equal the committed ones but in the figures expected.csv names (so the
    case is still this report's: a regenerated report would make this fail first)."""
    damaged, expected = case
    committed = {_key(r): r for r in dmg.read(REPORT)[1]}
    for r in damaged:
        named = {e["figure"]: e for e in expected if (e["cell"], e["corner"], float(e["temp_C"]))
                 == _key(r) and e["figure"] != EVERY_OTHER}
        for col in xcheck.COLUMNS:
            if col in named:
                assert r[col] == named[col]["value in damaged_rows.csv"]
                assert committed[_key(r)][col] == named[col]["committed value"], (r["cell"], col)
            else:
                assert r[col] == committed[_key(r)][col], (r["cell"], col)


def test_committed_rows_agree(case):
    damaged, _ = case
    bad = [f.line() for f in _check(REPORT, [_key(r) for r in damaged]) if not f.ok]
    assert not bad, "\n".join(bad)


def test_exactly_the_doubled_figures_disagree(case, copy):
    damaged, expected = case
    path, lines = copy
    found = _check(path, [_key(r) for r in damaged])
    want = {(lines[(e["cell"], e["corner"], float(e["temp_C"]))], e["figure"]) for e in expected
            if e["figure"] != EVERY_OTHER}
    assert all(e[VERDICT].startswith("disagree") for e in expected if e["figure"] != EVERY_OTHER)
    assert all(e[VERDICT] == "agree" for e in expected if e["figure"] == EVERY_OTHER)
    print("\n".join(f.line() for f in found))
    assert {(f.row, f.figure) for f in found if not f.ok} == want
    assert {f.row for f in found} == set(lines.values())
