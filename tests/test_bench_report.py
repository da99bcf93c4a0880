"""The committed divider report (reports/temp_sweep.csv, written by `make temp-sweep`)
against the bench run again in CI: fmax at tt 27 °C and ss 125 °C for every clocked cell
and the kit flip-flop, fmin at ff 125 °C for the TSPC cells, each reproduced within REPRO
(docs/bench.md): the bench's own test divides REPRO inside the figure and not REPRO past
it (divbench.reproduced: the edge a new bisection would find lies within REPRO, in two
runs).  The README's figures and tests/unmet.csv come from the committed report."""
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


def _checks(rows):
    """[(cell, corner, temp, figure, f in Hz or None for "<X", divides_below)]."""
    out = [(d.cell, c, t, "fmax", _value(rows, d.cell, c, t, "fmax_GHz") * 1e9, True)
           for d in DUTS.values() for c, t in FMAX_AT]
    for d in DUTS.values():
        if d.dynamic:
            v = sweep._get(rows, d.cell, *FMIN_AT, "fmin_MHz")
            f = None if v.startswith("<") else float(v) * 1e6
            out.append((d.cell, *FMIN_AT, "fmin", f, False))
    return out


def _fmin_ok(d, corner, temp):
    return lambda f: all(p.verdict.divides for p in divbench.fmin_runs(d, corner, temp, f))


@pytest.fixture(scope="module")
def remeasured(lib_gds, rows):
    """{(cell, corner, temp, figure): (divides REPRO inside, divides REPRO past)}; a "<X"
    fmin: (divides at the bottom of the range, False)."""
    def one(check):
        cell, c, t, fig, f, below = check
        d = DUTS[cell]
        if fig == "fmax":
            return divbench.reproduced(lambda x: divbench.divides_at(d, c, t, x), f, REPRO)
        ok = _fmin_ok(d, c, t)
        if f is None:
            return ok(divbench.FMIN_RANGE[0]), False
        return divbench.reproduced(ok, f, REPRO, divides_below=False)

    checks = _checks(rows)
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        res = list(ex.map(one, checks))
    return {ch[:4]: r for ch, r in zip(checks, res)}


@pytest.mark.parametrize("corner,temp", FMAX_AT)
@pytest.mark.parametrize("cell", sorted(DUTS))
def test_fmax_reproduces_the_report(rows, remeasured, cell, corner, temp):
    inside, past = remeasured[(cell, corner, temp, "fmax")]
    want = _value(rows, cell, corner, temp, "fmax_GHz")
    assert inside, f"{cell} {corner} {temp:g} C: does not divide at {want * (1 - REPRO):.4f} GHz " \
                   f"(report {want} GHz - {REPRO:.0%})"
    assert not past, f"{cell} {corner} {temp:g} C: still divides at " \
                     f"{want * (1 + REPRO):.4f} GHz (report {want} GHz + {REPRO:.0%})"


@pytest.mark.parametrize("cell", sorted(c for c, d in DUTS.items() if d.dynamic))
def test_fmin_reproduces_the_report(rows, remeasured, cell):
    inside, past = remeasured[(cell, *FMIN_AT, "fmin")]
    v = sweep._get(rows, cell, *FMIN_AT, "fmin_MHz")
    assert inside, f"{cell}: does not divide (from both starts) REPRO above the report {v} MHz"
    assert not past, f"{cell}: still divides (from both starts) REPRO below the report {v} MHz"


def test_readme_figures_come_from_the_report(rows):
    text = (ROOT / "README.md").read_text()
    assert sweep.table(rows) in text, "README figures differ from `python -m cideq.sim.sweep " \
                                      "--table reports/temp_sweep.csv`"


def _temp(t):
    """A temperature as the README writes it: −40, 27, 125 (a minus sign, not a hyphen)."""
    return f"{'−' if t < 0 else ''}{abs(t):g}"


def _ratio_range(rows, cell):
    """(lowest, corner, temp), (highest, corner, temp) of fmax(cell) / fmax(kit flip-flop)."""
    r = [(float(sweep._get(rows, cell, c, t, "fmax_GHz")) /
          float(sweep._get(rows, divbench.KIT_FF, c, t, "fmax_GHz")), c, t)
         for c in divbench.CORNERS for t in divbench.TEMPS]
    return min(r), max(r)


@pytest.mark.parametrize("cell", ["cideq_tspc_div2_2", "cideq_msr_div2"])
def test_readme_ratios_at_ff_come_from_the_report(rows, cell):
    """The README's ratios at ff, one per temperature ("1.79 / 1.76 / 1.71 × at −40 / 27 /
    125 °C"), are the report's."""
    text = " ".join((ROOT / "README.md").read_text().split())
    r = [float(sweep._get(rows, cell, "ff", t, "fmax_GHz")) /
         float(sweep._get(rows, divbench.KIT_FF, "ff", t, "fmax_GHz")) for t in divbench.TEMPS]
    temps = " / ".join(_temp(t) for t in divbench.TEMPS)
    want = f"({' / '.join(f'{x:.2f}' for x in r)} × at {temps} °C"
    assert want in text, f"README: expected {want!r}"
    if cell == "cideq_tspc_div2_2":       # "at least 1.8 × at every tt and ss point, not at ff"
        assert f"at least {sweep.TARGET_RATIO:g} × at every tt and ss point" in text
        assert min(float(sweep._get(rows, cell, c, t, "fmax_GHz")) /
                   float(sweep._get(rows, divbench.KIT_FF, c, t, "fmax_GHz"))
                   for c in ("tt", "ss") for t in divbench.TEMPS) >= sweep.TARGET_RATIO
        assert min(r) < sweep.TARGET_RATIO


def _report_at(commit):
    """The rows of reports/temp_sweep.csv as committed at `commit` (the clone's history)."""
    import io
    import subprocess
    p = subprocess.run(["git", "show", f"{commit}:reports/temp_sweep.csv"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"no reports/temp_sweep.csv at commit {commit} in this clone: {p.stderr.strip()}"
    return list(csv.DictReader(io.StringIO(p.stdout)))


def _point(c, t):
    return f"{c} {_temp(t)} °C"


# The costs of a change the docs state, measured by two committed reports: (what, cell, the
# report with the cost, the report without it, the sentence with {lo} {hi} {lo_at} {hi_at}
# filled in, the files that state it)
CHANGES = [("the msr ring (issue 18)", "cideq_msr_div2", "eed1fc7", "32e9a75",
            "{lo:.1f}–{hi:.1f} % of its fmax ({lo_at} to {hi_at}; it reached", ("README.md",)),
           ("the kit flip-flop's loaded Q_N (issue 17)", divbench.KIT_FF, "1e04085", "32e9a75",
            "{lo:.1f}–{hi:.1f} % of its toggle rate ({lo_at} to {hi_at}; the report at "
            "commits 1e04085 and 32e9a75)", ("README.md", "docs/bench.md"))]


@pytest.mark.parametrize("change", CHANGES, ids=lambda c: c[0])
def test_stated_costs_come_from_the_two_reports(change):
    """A cost the docs state ("cost it a–b %") is the range, over every corner x temperature,
    of 1 - fmax(with) / fmax(without) in the two committed reports they name."""
    _, cell, with_, without, sentence, docs = change
    a, b = _report_at(with_), _report_at(without)
    cost = sorted((1 - float(sweep._get(a, cell, c, t, "fmax_GHz")) /
                   float(sweep._get(b, cell, c, t, "fmax_GHz")), c, t)
                  for c in divbench.CORNERS for t in divbench.TEMPS)
    (lo, c0, t0), (hi, c1, t1) = cost[0], cost[-1]
    want = sentence.format(lo=100 * lo, hi=100 * hi, lo_at=_point(c0, t0), hi_at=_point(c1, t1))
    for doc in docs:
        text = " ".join((ROOT / doc).read_text().split())
        assert f"cost {'it' if doc == 'README.md' else 'the flip-flop'} {want}" in text, \
            f"{doc}: expected {want!r}"


def test_readme_ratios_before_the_changes_come_from_their_reports():
    """"it reached 1.08–1.20 × before" (the msr ratio before its ring) and "lowest 1.38 ×"
    (before issue 17's bench) from the reports the README names."""
    text = " ".join((ROOT / "README.md").read_text().split())
    for commit, sentence in (("32e9a75", "it reached {lo:.2f}–{hi:.2f} × before; "
                                         "reports/temp_sweep.csv at commits 32e9a75 and eed1fc7)"),
                             ("1e04085", "(lowest {lo:.2f} ×)")):
        (lo, *_), (hi, *_) = _ratio_range(_report_at(commit), "cideq_msr_div2")
        want = sentence.format(lo=lo, hi=hi)
        assert want in text, f"README: expected {want!r}"


@pytest.mark.parametrize("cell", ["cideq_tspc_div2_2", "cideq_msr_div2"])
def test_readme_ratios_to_the_kit_flipflop_come_from_the_report(rows, cell):
    """The README's ratio to the kit flip-flop (the issue-5 and issue-8 targets) is the
    report's lowest and highest, at the points the report gives them."""
    text = " ".join((ROOT / "README.md").read_text().split())
    (lo, c0, t0), (hi, c1, t1) = _ratio_range(rows, cell)
    want = f"`{cell}` reaches {lo:.2f} × ({_point(c0, t0)}) to {hi:.2f} × ({_point(c1, t1)})"
    assert want in text, f"README: expected {want!r}"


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
    cycles) at tt 27 °C and ss 125 °C, at 1 GHz (the delay frequency of the report), Q before
    every falling and every rising CK edge (divbench.follows_model: the clock edge too)."""
    d = DUTS[cell]
    for corner, temp in FMAX_AT:
        p = divbench.point(d, corner, temp, divbench.F_DELAY, tag="tcq")
        assert p.verdict.divides, f"{cell} {corner} {temp:g} C: {p.verdict.why}"
        why = divbench.follows_model(p, d, corner)
        assert not why, f"{cell} {corner} {temp:g} C: {why}"
