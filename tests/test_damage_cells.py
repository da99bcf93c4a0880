"""The sign-off's kit runs catch damage on the new cells (cideq_msr_div2, cideq_tspc_div23, the
buffers, the ties).

Damaged copies are made by tests/cases/damage_cells.py from the library drawn from source
(build/lib.gds); each one goes through the runners the sign-off uses (cideq.signoff): kit LVS
tap-wrapped in deep mode with the verdict read from the log and the .lvsdb (one run per case),
kit DRC full deck (main and extra deck, --mp=1 --density_thr=1) on the cell wrapped between
two taps (drc.tap_wrap), every DRC case in its own row of one layout, one run, markers read
back per case.  Every test also puts the undamaged cell through the same runner (the
control) and asserts the reason of the failure, not only that it failed:

  1. two inputs swapped, in the layout (labels) and in a schematic copy: CK and RESET_B of
     cideq_msr_div2, CK and MC of cideq_tspc_div23
  2. one Metal2 wire of an inner node cut by one Mn.b gap (DRC clean): the slave node c of
     cideq_msr_div2, flip-flop 2's dynamic node S2 of cideq_tspc_div23
  3. the only Cont of a node removed, every new cell
  4. a pin bar moved to one grid step below M1.b (only M1.b reported) and to exactly M1.b
     (clean), every new cell

Every kit run of this file is started by one fixture, at most JOBS at a time; what each case
damaged and what the runner said is written to build/run/test/damage_cells/summary.txt.  Runs go to
build/run/test/damage_cells/.  Without the kit these tests fail with `nokit`.
"""
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import damage_cells as D
from cideq.signoff import drc, lvs

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cdl"
TAP = "cideq_tap"
RUN = ROOT / "build" / "run" / "test" / "damage_cells"
JOBS = 2
MSR, DIV23 = "cideq_msr_div2", "cideq_tspc_div23"
SWAPS = {MSR: ("CK", "RESET_B"), DIV23: ("CK", "MC")}
# (node, layer) cut: the slave's storage node; the second flip-flop's stage-3 node
CUTS = {MSR: ("c", "Metal2"), DIV23: ("S2", "Metal2")}
SPACE_RULE = {c: "M1.b" for c in D.NEW_CELLS}   # a pin bar's space to the next net's Metal1


def _cdl(cell):
    return CDL / f"{cell}.cdl"


def _lvs(gds, cell, case, cdl=None):
    return lvs.lvs_tapwrapped(gds, cell, TAP, cdl or _cdl(cell), run_dir=RUN / "lvs" / case,
                              tap_cdl=_cdl(TAP))


def _drc_rows(cases):
    """Kit DRC, full deck as the sign-off runs it (cideq.signoff.drc.run_drc), of every case
    {name: (gds, cell)} tap-wrapped in its own row of one layout (damage_cells.rows_layout):
    {name: {category: count}}.  One run instead of one per case: the deck's fixed cost
    (two decks of a few hundred rules, 30-40 s on a shared machine) is paid once."""
    rd = RUN / "drc"
    gds, owner = D.rows_layout(cases, TAP, rd / "damage_rows.gds", rd / "wraps")
    total = drc.run_drc(gds, "damage_rows", rd)
    full = sorted(rd.glob("*_full.lyrdb"))
    assert len(full) == 1, f"expected one merged report in {rd}, found {full}"
    per = D.counts_per_case(full[0], owner)
    summed = {}
    for counts in per.values():
        for k, v in counts.items():
            summed[k] = summed.get(k, 0) + v
    assert summed == total, f"per-case counts {summed} do not add up to the run's {total}"
    return per


class Runs:
    """The damaged copies (what each generator did) and every kit result of this file."""

    def __init__(self):
        self.info, self.jobs, self.res, self.seconds = {}, {}, {}, None

    def __getitem__(self, key):
        r = self.res[key]
        if isinstance(r, Exception):
            raise r
        return r


@pytest.fixture(scope="module")
def runs(lib_gds):
    shutil.rmtree(RUN, ignore_errors=True)
    cases = RUN / "cases"
    out = Runs()
    drc_cases = {}                       # key -> (gds, cell), all in one DRC run
    for cell in D.NEW_CELLS:
        out.jobs["lvs", "control", cell] = (_lvs, lib_gds, cell, f"control_{cell}")
        drc_cases["control", cell] = (lib_gds, cell)
    for cell, pair in SWAPS.items():
        # 1. swapped pins
        gds, out.info["swap", cell, "layout"] = D.swap_pin_labels(
            lib_gds, cases / f"swap_labels_{cell}.gds", cell, *pair)
        out.jobs["lvs", "swap", cell, "layout"] = (_lvs, gds, cell, f"swap_layout_{cell}")
        cdl, out.info["swap", cell, "schematic"] = D.swap_pins_in_cdl(
            _cdl(cell), cases / f"{cell}.cdl", cell, *pair)
        out.jobs["lvs", "swap", cell, "schematic"] = (_lvs, lib_gds, cell, f"swap_schematic_{cell}", cdl)
    for cell, (node, layer) in CUTS.items():
        # 2. a cut inner node
        gds, out.info["cut", cell] = D.cut_net(lib_gds, _cdl(cell), cases / f"cut_{cell}.gds", cell,
                                               node, layer)
        out.jobs["lvs", "cut", cell] = (_lvs, gds, cell, f"cut_{cell}")
        drc_cases["cut", cell] = (gds, cell)
    for cell in D.NEW_CELLS:
        # 3. the only contact of a node
        gds, out.info["nocont", cell] = D.only_contact(lib_gds, _cdl(cell), cases / f"nocont_{cell}.gds", cell)
        out.jobs["lvs", "nocont", cell] = (_lvs, gds, cell, f"nocont_{cell}")
        # 4. a spacing one grid below its rule, and its twin at the rule
        for dmg, tag in ((True, "below"), (False, "at")):
            gds, out.info["space", tag, cell] = D.pin_spacing(
                lib_gds, cases / f"space_{tag}_{cell}.gds", cell, SPACE_RULE[cell], damage=dmg)
            drc_cases["space", tag, cell] = (gds, cell)
    names = {"_".join(k): k for k in drc_cases}
    out.jobs = {"drc rows": (_drc_rows, {n: drc_cases[k] for n, k in names.items()}), **out.jobs}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {k: ex.submit(*job) for k, job in out.jobs.items()}   # the DRC run first
        for k, f in futs.items():
            try:
                out.res[k] = f.result()
            except Exception as e:          # re-raised by the test that reads it
                out.res[k] = e
    rows = out.res.pop("drc rows")
    for n, k in names.items():
        out.res[("drc",) + k] = rows if isinstance(rows, Exception) else rows[n]
    out.seconds = time.monotonic() - t0
    _write_summary(out, RUN / "summary.txt", len(out.jobs))
    return out


def _write_summary(out, path, n):
    """What each case damaged and what the runner said (build/run/test/damage_cells/summary.txt)."""
    lines = [f"{n} kit runs in {out.seconds:.0f} s with {JOBS} workers"]
    for key in sorted(out.res, key=str):
        r = out.res[key]
        info = out.info.get(key[1:]) or out.info.get(key[1])
        if isinstance(r, Exception):
            verdict = f"ERROR {r}"
        elif key[0] == "drc":
            verdict = "clean" if not r else ", ".join(f"{k}={v}" for k, v in sorted(r.items()))
        else:
            verdict = r[1].replace("\n", " | ")
        lines.append(" ".join(map(str, key)) + f": {verdict}" + (f"\n    {info}" if info else ""))
    path.write_text("\n".join(lines) + "\n")


def _pass(runs, cell):
    ok, summary = runs["lvs", "control", cell]
    assert ok, f"control {cell} does not match:\n{summary}"


def _bad(summary):
    """The items that do not match, from the summary's circuit lines (lvs.lvsdb_summary):
    "net $I5/CELL.C", "pin -/A (unpaired)", ... (layout/schematic; CELL. = the cell's own net
    in the tap wrapper)."""
    return [x.strip() for ln in summary.splitlines() if "[" in ln
            for x in ln[ln.index("[") + 1:ln.rindex("]")].split(",")]


def _names(item, node):
    """True when a summary item is a net or pin of `node` on the schematic side."""
    m = re.match(r"(net|pin) \S*/(CELL\.)?(\S+)", item)
    return bool(m) and m.group(3).upper() == node.upper()


def _failed_on(summary, node):
    """The kit log's verdict is a mismatch and the .lvsdb names `node` among what differs."""
    assert summary.startswith("FAIL"), summary
    assert any(_names(x, node) for x in _bad(summary)), f"{node} is not the reason:\n{summary}"


# ==================================================================== 1. two inputs swapped
@pytest.mark.parametrize("where", ["layout", "schematic"])
@pytest.mark.parametrize("cell", sorted(SWAPS))
def test_lvs_fails_on_swapped_inputs(runs, cell, where):
    _pass(runs, cell)
    ok, summary = runs["lvs", "swap", cell, where]
    assert not ok, summary
    a, b = SWAPS[cell]
    for p in (a, b):
        _failed_on(summary, p)
    bad = _bad(summary)
    assert f"pin {a}/{b} (names differ)" in bad and f"pin {b}/{a} (names differ)" in bad, summary


# ==================================================================== 2. an inner node cut
@pytest.mark.parametrize("cell", sorted(CUTS))
def test_lvs_fails_on_a_cut_inner_node(runs, cell):
    cut, layer = runs.info["cut", cell], CUTS[cell][1]
    assert cut.nets_after == cut.nets_before + 1, cut
    gap, width = D.R.nm(D.SPACE[layer]), D.R.nm(D.WIDTH[layer])
    assert sorted((cut.box.width(), cut.box.height())) == sorted((gap, width)), cut
    assert runs["drc", "control", cell] == {}
    assert runs["drc", "cut", cell] == {}, "the cut is not one legal gap"
    _pass(runs, cell)
    ok, summary = runs["lvs", "cut", cell]
    assert not ok, summary
    _failed_on(summary, cut.net)


# ==================================================================== 3. the only contact removed
@pytest.mark.parametrize("cell", D.NEW_CELLS)
def test_lvs_fails_without_the_only_contact(runs, cell):
    info = runs.info["nocont", cell]
    assert info.nets_after > info.nets_before, info
    _pass(runs, cell)
    ok, summary = runs["lvs", "nocont", cell]
    assert not ok, summary
    _failed_on(summary, info.node)


# ==================================================================== 4. a spacing one grid below its rule
@pytest.mark.parametrize("cell,rule", [(c, SPACE_RULE[c]) for c in D.NEW_CELLS],
                         ids=[f"{c}-{SPACE_RULE[c]}" for c in D.NEW_CELLS])
def test_drc_catches_a_space_one_grid_below(runs, cell, rule):
    below, at = runs.info["space", "below", cell], runs.info["space", "at", cell]
    r = D.R.nm(rule)
    assert (below.rule, at.rule) == (rule, rule)
    assert below.space_after == r - D.GRID and at.space_after == r, (below, at)
    assert below.move == at.move + D.GRID > D.GRID, "the twin is not a real move"
    assert runs["drc", "control", cell] == {}, "the undamaged cell is not clean"
    assert runs["drc", "space", "at", cell] == {}, f"moved to exactly {rule}: not clean"
    counts = runs["drc", "space", "below", cell]
    assert set(counts) == {rule}, f"one grid below {rule}: {counts}"
