"""The committed divider report (reports/temp_sweep.csv, written by `make temp-sweep`)
against the bench run again in CI: fmax at tt 27 °C and ss 125 °C for every clocked cell
and the kit flip-flop, fmin at ff 125 °C for the TSPC cells, each within REPRO (docs/bench.md).
The README's figures and tests/unmet.csv come from the committed report."""
import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cideq.sim import divbench, sweep

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / sweep.REPORT
REPRO = 0.01          # the same bench, the same counts: only numerics may move a figure
DUTS = divbench.library_duts()
FMAX_AT = (("tt", 27.0), ("ss", 125.0))
FMIN_AT = ("ff", 125.0)
JOBS = 2


@pytest.fixture(scope="module")
def rows():
    return sweep.read_report(REPORT)


def _value(rows, cell, corner, temp, col):
    v = sweep._get(rows, cell, corner, temp, col)
    assert v, f"{REPORT.name}: no {col} for {cell} {corner} {temp:g} C"
    return float(v)


def test_report_covers_every_clocked_cell_corner_and_temperature(rows):
    want = {(c, k, t) for c in DUTS for k in divbench.CORNERS for t in divbench.TEMPS}
    have = {(r["cell"], r["corner"], float(r["temp_C"])) for r in rows}
    assert have == want
    for r in rows:
        assert r["vdd_V"] == f"{divbench.CORNERS[r['corner']][1]:.2f}"
        assert float(r["fmax50_GHz"]) >= float(r["fmax_GHz"])
        assert bool(r["fmin_MHz"]) == DUTS[r["cell"]].dynamic
        assert bool(r["droop_node"]) == (DUTS[r["cell"]].dynamic
                                         and not r["fmin_MHz"].startswith("<"))
        assert bool(r["E_dut_fJ"]) == (float(r["fmax_GHz"]) >= divbench.F_ENERGY / 1e9)


@pytest.fixture(scope="module")
def remeasured(lib_gds):
    """Bench figures measured now: {(cell, corner, temp, figure): value}."""
    tasks = [(d, c, t, "fmax") for d in DUTS.values() for c, t in FMAX_AT]
    tasks += [(d, *FMIN_AT, "fmin") for d in DUTS.values() if d.dynamic]

    def one(task):
        d, c, t, fig = task
        if fig == "fmax":
            r = divbench.fmax(d, c, t)
            return r["f"] / 1e9, r["confirmed"]
        r = divbench.fmin(d, c, t)
        return (None if r["f"] is None else r["f"] / 1e6), True

    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        res = list(ex.map(one, tasks))
    return {(d.cell, c, t, fig): v for (d, c, t, fig), v in zip(tasks, res)}


@pytest.mark.parametrize("corner,temp", FMAX_AT)
@pytest.mark.parametrize("cell", sorted(DUTS))
def test_fmax_reproduces_the_report(rows, remeasured, cell, corner, temp):
    f, confirmed = remeasured[(cell, corner, temp, "fmax")]
    want = _value(rows, cell, corner, temp, "fmax_GHz")
    assert confirmed, f"{cell} {corner} {temp:g} C: fmax {f:.3f} GHz not confirmed"
    assert abs(f / want - 1) <= REPRO, f"{cell} {corner} {temp:g} C: {f:.4f} GHz, report {want}"


@pytest.mark.parametrize("cell", sorted(c for c, d in DUTS.items() if d.dynamic))
def test_fmin_reproduces_the_report(rows, remeasured, cell):
    f, _ = remeasured[(cell, *FMIN_AT, "fmin")]
    v = sweep._get(rows, cell, *FMIN_AT, "fmin_MHz")
    if v.startswith("<"):
        assert f is None, f"{cell}: fmin {f} MHz, report {v}"
    else:
        assert f is not None and abs(f / float(v) - 1) <= REPRO, f"{cell}: {f} MHz, report {v}"


def test_readme_figures_come_from_the_report(rows):
    text = (ROOT / "README.md").read_text()
    assert sweep.table(rows) in text, "README figures differ from `python -m cideq.sim.sweep " \
                                      "--table reports/temp_sweep.csv`"


def test_unmet_lists_exactly_the_targets_not_met(rows):
    """The bench's rows of tests/unmet.csv (those naming one of its target figures) are
    exactly its targets not met, in order."""
    figures = {t[0] for t in sweep.targets(rows)}
    with open(ROOT / "tests" / "unmet.csv", newline="") as f:
        have = [tuple(r.values()) for r in csv.DictReader(f) if r["figure"] in figures]
    assert have == sweep.unmet_rows(rows)


@pytest.mark.parametrize("cell", sorted(DUTS))
def test_extracted_cell_divides_like_its_model_at_tt_and_ss(lib_gds, cell):
    """Sign-off: extraction + ngspice equals the Verilog model (full-swing criterion, 64
    cycles) at tt 27 °C and ss 125 °C, at 1 GHz (the delay frequency of the report)."""
    d = DUTS[cell]
    for corner, temp in FMAX_AT:
        p = divbench.point(d, corner, temp, divbench.F_DELAY, tag="tcq")
        assert p.verdict.divides, f"{cell} {corner} {temp:g} C: {p.verdict.why}"
