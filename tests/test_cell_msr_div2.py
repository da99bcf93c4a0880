"""cideq_msr_div2 after extraction: divide-by-2 with its asynchronous active-low reset.

Bench (docs/bench.md's pieces): the Magic-extracted cell (pre_layout=0) on its own supply,
CK from the bench's clock driver (20 ps-edge source -> extracted cideq_inv_1 chain sized for
the cell's clock pin), Q into four extracted cideq_inv_1 inputs (FO4), RESET_B from a PWL
source through one extracted cideq_inv_1; 500 MHz (a slow stage's rate: while CK is low
the clear takes 0.46 ns at ss 125 °C, and a model without delays shows it at the next rising
edge, so the low phase must be longer than that), Gear, reltol 1e-5, step T/200, at tt
1.20 V 27 °C and ss 1.08 V 125 °C.

Stimulus (source clock: rising edges at (k + 1/2) T): RESET_B low from t = 0 (the operating
point starts in reset); released while CK is high; asserted again while CK is high and Q is
high; released while CK is low; asserted while CK is low and Q is high; released again while
CK is high.  Checks, on the waveforms at the cell's pins:
  * every release and assertion falls in the intended CK phase, T/10 clear of its edges
    (the stimulus checks itself);
  * Q is 0 (below 10 % of VDD) for as long as RESET_B is low: from the start, and after
    RESET_B falls while Q is high, from the moment Q gets there on; Q crosses VDD/2 within
    CLEAR_WITHIN of RESET_B (50 % to 50 %, as a Liberty clear arc: the kit sg13g2_dfrbp_1's,
    at its 18.6 ps input slew into 1-23 fF, is 0.24-0.29 ns at typ 1.20 V 25 °C and
    0.38-0.46 ns at slow 1.08 V 125 °C; the test prints what it measures here into FO4);
  * Q before every CK rising and falling edge (at its pin, full swing; a falling edge within
    CLEAR_WITHIN after a RESET_B edge left out) equals the Verilog model
    (cells/msr_div2/msr_div2.v, iverilog) driven by the same CK and RESET_B edges, as
    measured at the pins: no phase freedom, the reset fixes the state.
One ngspice process per run, one thread, one folder per run under build/run/test/msr_div2/.
Without the kit these tests fail with `nokit`.
"""
import re
from pathlib import Path

import pytest

from cideq import kit
from cideq.sim import divbench
from cideq.sim import model as vmodel

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "run" / "test" / "msr_div2"
CELL = "cideq_msr_div2"
MODEL = ROOT / "cells" / "msr_div2" / "msr_div2.v"
CORNERS = (("tt", 27.0), ("ss", 125.0))
T = 2e-9
STEP_DIV = 200
EDGE = divbench.EDGE
CYCLES = 22
FULL = 0.1                       # full swing: within 10 % of VDD of a rail
PHASE_MARGIN = 0.1               # a reset edge at least this many T from any CK edge
CLEAR_WITHIN = 0.6e-9            # Q at VDD/2 at most this long after RESET_B (50 % to 50 %)
# RESET_B edges: (what, source CK edge it follows in periods, the CK phase it is meant for,
# offset after that edge in periods); the source edge also waits the clock driver's nominal
# delay (CK at the cell lags the source by about two inverter delays).  The assertion while
# CK is low comes early in the phase, so the clear is complete before the next rising edge:
# 0.12 T after it (the ringed layout of issue 18 clears through the slave keeper to 10 % of VDD
# in 0.66 ns at ss 125 °C; at 0.15 T the next rising edge came 0.656 ns after RESET_B).
SCHEDULE = (("release", 3.5, "high", 0.25),     # after rising edge 3: the next rise sets Q
            ("assert", 8.5, "high", 0.25),      # Q is 1 after rising edges 4, 6, 8
            ("release", 12.0, "low", 0.25),
            ("assert", 15.0, "low", 0.12),      # Q is 1 after rising edges 12, 14
            ("release", 17.5, "high", 0.25))
DRIVER_DELAY = 0.075e-9


def _src_pwl(vdd):
    """PWL of RESET_B's complement (the inverter in front of the pin inverts it)."""
    pts = [(0.0, vdd)]
    for what, k, _, off in SCHEDULE:
        t0 = (k + off) * T + DRIVER_DELAY
        lo, hi = (vdd, 0.0) if what == "release" else (0.0, vdd)
        pts += [(t0, lo), (t0 + EDGE, hi)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


@pytest.fixture(scope="module")
def dut(lib_gds):
    return divbench.dut(CELL)


def _transient(d, corner, temp):
    return divbench.driven_transient(
        RUN / f"{corner}_{temp:g}C", CELL, divbench.netlist(CELL), divbench.driver(d), corner, temp,
        T, CYCLES, STEP_DIV, {"CK": "ck", "RESET_B": "rb", "Q": "q", "VDD": "vdd", "VSS": "vss"},
        {"rb": _src_pwl(divbench.CORNERS[corner][1])},
        f"{CELL}: reset and divide (tests/test_cell_msr_div2.py)")


def model_samples(ck_edges, rb_edges, samples, run_dir):
    """Q of the Verilog model sampled 1 ps before each time in `samples`, with CK and
    RESET_B switched at the given times [(t, level)] (RESET_B low at t = 0, CK low)."""
    events = [(t, "CK", v) for t, v in ck_edges] + [(t, "RESET_B", v) for t, v in rb_edges]
    return vmodel.sampled(MODEL, CELL, {"CK": 0, "RESET_B": 0}, events, samples, run_dir)[0]


@pytest.fixture(scope="module")
def runs(dut):
    return {(c, t): _transient(dut, c, t) for c, t in CORNERS}


def _edges(data):
    t, vdd = data["time"], data["_vdd"]
    ck = divbench.crossings(t, data["v(ck)"], vdd / 2)
    rb = divbench.crossings(t, data["v(rb)"], vdd / 2)
    return ck, rb


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_reset_edges_fall_in_the_intended_clock_phase(runs, corner, temp):
    data = runs[(corner, temp)]
    ck, rb = _edges(data)
    assert [d for _, d in rb] == [1 if w == "release" else -1 for w, _, _, _ in SCHEDULE]
    for (tr, _), (what, _, phase, _) in zip(rb, SCHEDULE):
        before = [(x, d) for x, d in ck if x <= tr]
        after = [x for x, _ in ck if x > tr]
        assert before and after, f"{what} at {tr:.4e} s outside the clock"
        level = "high" if before[-1][1] > 0 else "low"
        assert level == phase, f"{corner} {temp:g} C: {what} at {tr:.4e} s while CK is {level}"
        gap = min(tr - before[-1][0], after[0] - tr) / T
        assert gap >= PHASE_MARGIN, f"{corner} {temp:g} C: {what} {gap:.2f} T from a CK edge"


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_q_is_low_while_reset_is_low(runs, corner, temp):
    data = runs[(corner, temp)]
    t, q, vdd = data["time"], data["v(q)"], data["_vdd"]
    _, rb = _edges(data)
    lows = [(0.0, rb[0][0])] + [(a, b) for (a, da), (b, db) in zip(rb, rb[1:]) if da < 0]
    for k, (a, b) in enumerate(lows):
        start = a
        if k:                                    # RESET_B fell while Q was high
            half = [x for x, d in divbench.crossings(t, q, vdd / 2) if d < 0 and x >= a]
            if half:
                print(f"{corner} {temp:g} C: RESET_B falls at {a * 1e9:.3f} ns, Q at VDD/2 "
                      f"{(half[0] - a) * 1e12:.0f} ps later")
            assert half and half[0] - a <= CLEAR_WITHIN, \
                f"{corner} {temp:g} C: Q not at VDD/2 within {CLEAR_WITHIN:.2e} s of RESET_B " \
                f"falling at {a:.4e} s"
            low = [x for x, d in divbench.crossings(t, q, FULL * vdd) if d < 0 and x >= a]
            assert low and low[0] < b, f"{corner} {temp:g} C: Q never below 10 % of VDD"
            start = low[0]
        seg = [v for x, v in zip(t, q) if start <= x <= b]
        assert seg and max(seg) <= FULL * vdd, \
            f"{corner} {temp:g} C: Q reaches {max(seg) / vdd:.0%} of VDD while RESET_B is low " \
            f"({start:.4e} .. {b:.4e} s)"


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_q_follows_the_verilog_model_through_reset(runs, corner, temp):
    data = runs[(corner, temp)]
    t, q, vdd = data["time"], data["v(q)"], data["_vdd"]
    ck, rb = _edges(data)
    # before every CK edge: a model on the wrong edge differs (issue 20); a falling edge within
    # CLEAR_WITHIN after a RESET_B edge is left out (the clear's delay decides Q there, not CK)
    rises = [x for x, d in ck if d > 0 or not any(0 <= x - r < CLEAR_WITHIN for r, _ in rb)]
    spice = []
    for x in rises:
        v = divbench.interp(t, q, x)
        assert v <= FULL * vdd or v >= (1 - FULL) * vdd, \
            f"{corner} {temp:g} C: Q at {v / vdd:.0%} of VDD at the CK edge {x:.4e} s"
        spice.append(int(v > vdd / 2))
    ref = model_samples([(x, int(d > 0)) for x, d in ck], [(x, int(d > 0)) for x, d in rb],
                        rises, data["_folder"] / "model")
    assert spice == ref, f"{corner} {temp:g} C:\n  spice {spice}\n  model {ref}"
    assert sum(spice) >= 5 and spice.count(0) >= 5          # it did divide between resets


def test_extraction_matches_the_schematic(dut):
    """The extracted netlist the runs use compares equal to cdl/ (KLayout's comparer)."""
    names = divbench.schematic_names(divbench.netlist(CELL), ROOT / "cdl" / f"{CELL}.cdl", CELL)
    assert names, "extracted cideq_msr_div2 does not match cdl/cideq_msr_div2.cdl"
    assert {"A", "C", "MB", "SD", "CKB", "CKP"} <= {n.upper() for n in names.values()}


def kit_macro_area(macro: str) -> float:
    """µm² of a kit cell from its SIZE in the kit's cell LEF."""
    text = kit.path(kit.CELL_LEF).read_text()
    m = re.search(rf"^MACRO {macro}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    assert m, f"no SIZE for {macro} in the kit LEF"
    return float(m.group(1)) * float(m.group(2))


def area_within(area: float, limit: float) -> bool:
    """The area target: at most the limit, compared on the 1e-6 µm² grid (no float slack)."""
    return round(area, 6) <= round(limit, 6)


def test_area_at_most_the_kit_flip_flop(lib_gds):
    """Issue 8 target: cideq_msr_div2 no larger than the kit sg13g2_dfrbp_1 (52.6 µm²) it
    replaces as a resettable divider; prBoundary width x the template height."""
    from cideq.liberty import char
    ours = char.cell_width(lib_gds.parent / "msr_div2.gds", CELL) * char.HEIGHT
    kit_ff = kit_macro_area("sg13g2_dfrbp_1")
    print(f"{CELL} {ours:.2f} um2, sg13g2_dfrbp_1 {kit_ff:.2f} um2 ({ours / kit_ff:.0%})")
    assert abs(ours - 50.8032) < 1e-6 and abs(kit_ff - 52.6176) < 1e-3
    assert area_within(ours, kit_ff)


@pytest.mark.parametrize("area,ok", [(52.6176, True), (52.6177, False)])
def test_area_gate_limit(area, ok):
    assert area_within(area, 52.6176) is ok
