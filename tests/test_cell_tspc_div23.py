"""cideq_tspc_div23 after extraction: the 2/3 prescaler in both moduli and across modulus changes.

Bench (docs/bench.md's pieces): the Magic-extracted cell (pre_layout=0) on its own supply,
CK from the bench's clock driver (20 ps-edge source -> extracted cideq_inv_1 chain sized for
the cell's clock pin, measured with MC high), Q into four extracted cideq_inv_1 inputs (FO4),
MC from a PWL source through one extracted cideq_inv_1; 1 GHz (the bench's sign-off rate),
Gear, reltol 1e-5, step T/200, at tt 1.20 V 27 C and ss 1.08 V 125 C.  The cell is not in
the divider bench's list yet (cideq.sim.divbench.PENDING), so this file wires it itself.

Stimulus (source clock: rising edges at (k + 1/2) T): MC high (divide by 3) from t = 0, then
switched low and high again six times (SCHEDULE), each change a quarter period after a
falling source edge, in stretches of different lengths, so that the changes meet the
divide-by-3 count in different states.  Checks, on the waveforms at the cell's pins:
  * every MC change lies at least PHASE_MARGIN periods from every rising CK edge, and MC has
    the scheduled level in each stretch (the stimulus checks itself);
  * before every rising CK edge after the first SETTLE, Q is within 10 % of a rail, and the
    sequence of its levels equals the Verilog model (cells/tspc_div23/tspc_div23.v, iverilog)
    driven by the same CK and MC edges as measured at the pins, from one of the model's four
    start states (the silicon starts where the operating point leaves it; the model's two
    flip-flops are forced to each of the four states at t = 1 ps);
  * the levels show both moduli: Q high one edge in three where MC was high for the whole
    stretch, one in two where it was low.
One ngspice process per run, one thread, one folder per run under build/run/test/tspc_div23/.
Without the kit these tests fail with `nokit`.
"""
from pathlib import Path

import pytest

from cideq.sim import divbench
from cideq.sim import model as vmodel

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "run" / "test" / "tspc_div23"
CELL = "cideq_tspc_div23"
GDS = "tspc_div23.gds"
MODEL = ROOT / "cells" / "tspc_div23" / "tspc_div23.v"
CORNERS = (("tt", 27.0), ("ss", 125.0))
T = 1.0 / divbench.F_DELAY
STEP_DIV = 200
EDGE = divbench.EDGE
CYCLES = 62
SETTLE = 3                       # rising edges left to the operating point's start
FULL = 0.1                       # full swing: within 10 % of VDD of a rail
PHASE_MARGIN = 0.25              # an MC change at least this many T from a rising CK edge
# MC at the pin: (source period after which it changes, new level); it starts high.
SCHEDULE = ((10, 0), (18, 1), (28, 0), (35, 1), (45, 0), (53, 1))
MC_AT = 0.25                     # a change comes this many T after the falling source edge
STRETCH_SLACK = 3                # periods after an MC change before its stretch is judged
STARTS = ((0, 0), (0, 1), (1, 0), (1, 1))   # the model's (q, s) at t = 1 ps


def bench_dut():
    """The cell as a bench Dut, MC held high (the clock driver is sized with it)."""
    return divbench.Dut(CELL, (("CK", "ck"), ("MC", "vdd"), ("Q", "q"), ("VDD", "vdd"),
                               ("VSS", "vss")), ("q",), True, GDS,
                        f"cells/tspc_div23/{MODEL.name}", CELL, f"cdl/{CELL}.cdl")


@pytest.fixture(scope="module")
def dut(lib_gds):
    divbench.netlist(CELL, gds=GDS)              # the extraction, cached for the bench helpers
    return bench_dut()


def _mc_pwl(vdd):
    """PWL of MC's complement (the inverter in front of the pin inverts it)."""
    pts = [(0.0, 0.0)]
    for k, new in SCHEDULE:
        t0 = (k + MC_AT) * T
        a, b = (0.0, vdd) if new == 0 else (vdd, 0.0)
        pts += [(t0, a), (t0 + EDGE, b)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def _transient(d, corner, temp):
    return divbench.driven_transient(
        RUN / f"{corner}_{temp:g}C", CELL, divbench.netlist(CELL, gds=GDS), divbench.driver(d),
        corner, temp, T, CYCLES, STEP_DIV, {"CK": "ck", "MC": "mc", "Q": "q", "VDD": "vdd", "VSS": "vss"},
        {"mc": _mc_pwl(divbench.CORNERS[corner][1])},
        f"{CELL}: both moduli and modulus changes (tests/test_cell_tspc_div23.py)")


@pytest.fixture(scope="module")
def runs(dut):
    return {(c, t): _transient(dut, c, t) for c, t in CORNERS}


def _edges(data):
    t, vdd = data["time"], data["_vdd"]
    return divbench.crossings(t, data["v(ck)"], vdd / 2), divbench.crossings(t, data["v(mc)"], vdd / 2)


def model_samples(ck_edges, mc_edges, samples, run_dir):
    """Q of the Verilog model sampled 1 ps before each time in `samples`, with CK and MC
    switched at the given times [(t, level)] (CK low and MC high at t = 0), one instance per
    start state in STARTS: [[q before each sample] per start]."""
    events = [(t, "CK", v) for t, v in ck_edges] + [(t, "MC", v) for t, v in mc_edges]
    return vmodel.sampled(MODEL, CELL, {"CK": 0, "MC": 1}, events, samples, run_dir,
                          starts=[{"q": q, "s": st} for q, st in STARTS])


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_mc_changes_clear_of_the_rising_clock_edges(runs, corner, temp):
    data = runs[(corner, temp)]
    ck, mc = _edges(data)
    assert [d for _, d in mc] == [1 if new else -1 for _, new in SCHEDULE]
    rises = [x for x, d in ck if d > 0]
    for (tm, _), (k, _) in zip(mc, SCHEDULE):
        gap = min(abs(tm - x) for x in rises) / T
        assert gap >= PHASE_MARGIN, f"{corner} {temp:g} C: MC change after period {k} lies " \
                                    f"{gap:.2f} T from a rising CK edge"


def _levels(data, both=False):
    """(rising CK edges, Q's level before each): full swing asserted from SETTLE on.  both:
    every CK edge, rising and falling (a model on the wrong clock edge differs, issue 20)."""
    t, q, vdd = data["time"], data["v(q)"], data["_vdd"]
    ck, _ = _edges(data)
    rises = [x for x, d in ck if both or d > 0]
    levels = []
    for k, x in enumerate(rises):
        v = divbench.interp(t, q, x)
        if k >= SETTLE * (2 if both else 1):
            assert v <= FULL * vdd or v >= (1 - FULL) * vdd, \
                f"Q at {v / vdd:.0%} of VDD at the CK edge {x:.4e} s"
        levels.append(int(v > vdd / 2))
    return rises, levels


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_q_follows_the_verilog_model_across_modulus_changes(runs, corner, temp):
    data = runs[(corner, temp)]
    ck, mc = _edges(data)
    rises, spice = _levels(data, both=True)
    refs = model_samples([(x, int(d > 0)) for x, d in ck], [(x, int(d > 0)) for x, d in mc],
                         rises, data["_folder"] / "model")
    skip = 2 * SETTLE                 # samples: one before each rising and each falling edge
    got = spice[skip:]
    same = [STARTS[i] for i, r in enumerate(refs) if r[skip:] == got]
    assert same, f"{corner} {temp:g} C: Q differs from the model from every start state\n" \
                 f"  spice {got}\n" + "\n".join(f"  model {s} {r[skip:]}"
                                                 for s, r in zip(STARTS, refs))


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_each_stretch_divides_by_its_modulus(runs, corner, temp):
    """Between MC changes, from STRETCH_SLACK periods after each (MC acts on Q one edge
    late), Q is high at one edge in three (MC high) or in two (MC low); and the changes to
    MC low met the divide-by-3 count in more than one of its states (edges since Q was high)."""
    data = runs[(corner, temp)]
    _, mc = _edges(data)
    rises, spice = _levels(data)
    bounds = [0.0] + [x for x, _ in mc] + [rises[-1] + T]
    mods = [3] + [3 if new else 2 for _, new in SCHEDULE]
    met = set()
    for i, (a, b) in enumerate(zip(bounds, bounds[1:])):
        seq = [lv for k, (x, lv) in enumerate(zip(rises, spice))
               if a + STRETCH_SLACK * T < x < b and k >= SETTLE]
        assert len(seq) >= 2 * mods[i], f"stretch {i} too short: {seq}"
        highs = [k for k, lv in enumerate(seq) if lv]
        gaps = {y - x for x, y in zip(highs, highs[1:])}
        assert gaps == {mods[i]}, f"{corner} {temp:g} C, stretch {i} (MC " \
                                  f"{'high' if mods[i] == 3 else 'low'}): Q {seq}"
        if mods[i] == 3 and i + 1 < len(mods):
            before = [lv for x, lv in zip(rises, spice) if x < b]
            met.add(len(before) - 1 - max(k for k, lv in enumerate(before) if lv))
    assert len(met) > 1, f"every change to MC low met the count in state {met}"


def test_extraction_matches_the_schematic(dut):
    """The extracted netlist the runs use compares equal to cdl/ (KLayout's comparer)."""
    names = divbench.schematic_names(divbench.netlist(CELL, gds=GDS), ROOT / "cdl" / f"{CELL}.cdl",
                                     CELL)
    assert names, f"extracted {CELL} does not match cdl/{CELL}.cdl"
    assert {"A1", "B1", "S1", "A2", "B2", "S2", "QI", "QM"} <= {n.upper() for n in names.values()}


def test_the_divider_bench_leaves_it_out_until_its_rows_exist():
    """Not in the divider bench yet (its report rows come with a row per modulus): named in
    divbench.PENDING, with MC the input the bench cannot wire."""
    assert CELL in divbench.PENDING and CELL not in divbench.library_duts()
    with pytest.raises(divbench.BenchError, match="pending"):
        divbench.dut(CELL)
