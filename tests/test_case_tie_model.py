"""shared/cases/c-tie-model (issue 26): the two tie cells' Verilog models with their constant
inverted, each in place of its cell's committed model: the sign-off comparison of the extracted
tie cell in ngspice with its model (test_cells_buf_tie.tie_agrees: the DC level after start-up
and at the operating point is the rail of the level the model drives) must fail at tt 27 °C
and at ss 125 °C, and pass with the committed model.  The copy of the case is
tests/fixtures/c-tie-model (equal to ../shared/cases/c-tie-model where that lies beside the
clone)."""
import csv
from pathlib import Path

import pytest

from test_cells_buf_tie import CORNERS, RUN, TIES, committed_model, spice, tie_agrees, tie_run  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-tie-model"
VERDICT = "expected sign-off verdict (extracted cell in ngspice against this model at tt 27 C and ss 125 C)"

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


def _cell(row):
    return row["file"].split(".")[0]


def test_every_row_stands_in_for_a_committed_tie_model():
    assert {_cell(r) for r in ROWS} == set(TIES)
    assert {"tt", "ss"} == set(CORNERS)
    for r in ROWS:
        assert committed_model(_cell(r)) == ROOT / r["stands in for"]
        assert (CASE / r["file"]).read_text().startswith("// deliberate test bug")
        assert r[VERDICT] == "FAIL"


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["file"])
def test_sign_off_fails_against_the_changed_tie_model(spice, row, corner):  # noqa: F811
    cell = _cell(row)
    run = tie_run(spice, cell, corner)
    ok = tie_agrees(run, committed_model(cell), cell, RUN / cell / f"{corner}_model")
    bad = tie_agrees(run, CASE / row["file"], cell, RUN / cell / f"{corner}_case")
    assert ok == "", f"{cell} {corner}: the committed model fails: {ok}"
    assert bad, f"{cell} {corner}: the sign-off passes {row['file']} ({row['change']})"
