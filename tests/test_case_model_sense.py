"""shared/cases/c-model-sense (issue 20): four Verilog models with their logic changed (a
divide-by-2 on the falling CK edge, a non-inverting inverter, an inverting buffer), each in
place of its cell's committed model: the sign-off comparison of the extracted cell in ngspice
with the model must fail at tt 27 °C and at ss 125 °C, and pass with the committed model.
Dividers: divbench.follows_model (Q before every falling and every rising CK edge at 1 GHz);
the inverter and buffers: test_cells_buf_tie.model_agrees.  The copy of the case is
tests/fixtures/c-model-sense (equal to ../shared/cases/c-model-sense where that lies beside
the clone)."""
import csv
from pathlib import Path

import pytest

from cideq.sim import divbench
from test_cells_buf_tie import COMB_LOAD, RUN, buffer_run, committed_model, model_agrees, spice  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-model-sense"
AT = {"tt": 27.0, "ss": 125.0}

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


def _cell(row):
    return row["file"].split(".")[0]


def test_every_row_stands_in_for_a_committed_model():
    for r in ROWS:
        assert (ROOT / r["stands in for"]).is_file(), r["stands in for"]
        assert committed_model(_cell(r)) == ROOT / r["stands in for"]
        assert (CASE / r["file"]).read_text().startswith("// deliberate test bug")
        assert r["expected sign-off verdict (extracted cell in ngspice against this model at tt 27 C and ss 125 C)"] == "FAIL"


@pytest.mark.parametrize("corner", sorted(AT))
@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["file"])
def test_sign_off_fails_against_the_changed_model(lib_gds, spice, row, corner):  # noqa: F811
    cell = _cell(row)
    changed = CASE / row["file"]
    if cell in COMB_LOAD:
        data = buffer_run(spice, cell, corner, COMB_LOAD[cell])
        ok = model_agrees(data, committed_model(cell), cell, RUN / cell / f"{corner}_model")
        bad = model_agrees(data, changed, cell, RUN / cell / f"{corner}_case")
    else:
        d = divbench.dut(cell)
        p = divbench.point(d, corner, AT[corner], divbench.F_DELAY, tag="tcq")
        assert p.verdict.divides, f"{cell} {corner}: {p.verdict.why}"
        ok = divbench.follows_model(p, d, corner)
        bad = divbench.follows_model(p, d, corner, model=(changed, cell))
    assert ok == "", f"{cell} {corner}: the committed model fails: {ok}"
    assert bad, f"{cell} {corner}: the sign-off passes {row['file']} ({row['change']})"
