"""shared/cases/c-worst-slack (issue 23): the block's STA summary ("sta: <corner> <check> worst
slack <s> at <endpoint>", flow/div16/check.py sta_findings) names the endpoint with the smallest
slack, whichever order the report lists two unequal endpoints in.  Every row of the case runs;
then a copy of check.py with tests/cases/worst_slack_max.patch (a deliberate test bug: the
largest slack taken) must fail the same rows.  The case's copy is tests/fixtures/c-worst-slack."""
import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from block_runs import load_module, tt_spec

import worst_slack

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-worst-slack"
FLOW = ROOT / "flow" / "div16"
PATCH = ROOT / "tests" / "cases" / "worst_slack_max.patch"

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


spec = load_module("div16_spec_ws", FLOW / "spec.py")


def _tt_spec(tmp):
    return tt_spec(spec, tmp)


def test_case_has_both_orders_of_unequal_slacks():
    pairs = {}
    for r in ROWS:
        assert float(r["slack_1_ns"]) != float(r["slack_2_ns"])
        pairs.setdefault(r["check"], set()).add((r["endpoint_1"], r["endpoint_2"]))
    for check, orders in pairs.items():
        assert {(b, a) for a, b in orders} == orders, check


def summary(check_mod, tmp, row):
    """The summary line of the row's check for an STA folder with the row's two endpoints."""
    d = worst_slack.two_endpoints(tmp / "sta", row["check"], (row["endpoint_1"], float(row["slack_1_ns"])),
                                  (row["endpoint_2"], float(row["slack_2_ns"])))
    lines, _, misses = check_mod.sta_findings(d, _tt_spec(tmp))
    assert not misses, misses
    got = [ln for ln in lines if ln.startswith(f"sta: tt {row['check']} worst slack ")]
    assert len(got) == 1, lines
    m = re.match(rf"sta: tt {row['check']} worst slack (-?[\d.]+) \S+ at (\S+)", got[0])
    return m.group(2), float(m.group(1))


def _expected(row):
    return row["expected worst endpoint"], float(row["expected worst slack_ns"])


@pytest.mark.parametrize("i", range(len(ROWS)), ids=lambda i: f"{ROWS[i]['check']}-{ROWS[i]['endpoint_1']}-first")
def test_summary_names_the_worst_endpoint(tmp_path, i):
    check = load_module(f"div16_check_ws{i}", FLOW / "check.py")
    assert summary(check, tmp_path, ROWS[i]) == _expected(ROWS[i])


def test_the_case_fails_a_summary_that_takes_the_largest_slack(tmp_path):
    """The planted bug (a patch applied to a copy of check.py) gets at least one row of every
    check wrong: the case would catch it."""
    copy = tmp_path / "patched"
    copy.mkdir()
    shutil.copy(FLOW / "check.py", copy / "check.py")
    shutil.copy(FLOW / "spec.py", copy / "spec.py")
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True, capture_output=True)
    bad = load_module("div16_check_ws_bad", copy / "check.py")
    wrong = {}
    for i, row in enumerate(ROWS):
        d = tmp_path / f"r{i}"
        d.mkdir()
        wrong.setdefault(row["check"], []).append(summary(bad, d, row) != _expected(row))
    assert all(any(v) for v in wrong.values()), wrong
