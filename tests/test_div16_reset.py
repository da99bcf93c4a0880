"""div16 after reset: the ÷16 output's phase is the same after every reset (issue 8).

What is compared.  u_tspc1 (the TSPC first stage, clk_div2) is never reset: it runs
through reset, and its phase against clk_in is whatever it powered up in.  The reset
fixes the three msr stages.  So:
  * relative to clk_div2 the ÷16 phase is fixed: after every release of reset_b the
    first rising edge of clk_div16 comes the same time after the clk_div2 rising edge
    that launched the release (the user's reset flop runs on clk_div2, spec.csv
    delay_clock), and clk_div16 then falls 4 clk_div2 periods later;
  * relative to clk_in it keeps the TSPC stage's freedom of 2 clk_in cycles: the
    launching clk_div2 edge follows an even or an odd clk_in rising edge, depending on
    the TSPC state; both states are simulated (ngspice .ic on u_tspc1's Q and QB) and
    each gives one parity for all its resets.
The phase is (first clk_div16 rise after the release - the launching clk_div2 rise at
the port) / the clk_div2 period; "the same" means within PHASE_TOL periods (any
different phase of the divider is a whole period or more away).

How.  The block's netlist (flow/div16/div16.v, which the flow routes as is: no
synthesis, dont_touch) of Magic-extracted cells (cideq.sim.block, pre_layout=0, ideal
wiring), at tt 1.20 V 27 °C; clk_in a PULSE at the spec's period with the spec's input
transition (0-100 % = 20-80 % / 0.6), the spec's loads on clk_div2 and clk_div16;
reset_b a PWL with the spec's input transition, low from t = 0 (the operating point
starts in reset).  It is released 1 + k clk_div2 periods after the start, at the spec's
input delay after a rising edge of u_tspc1/Q (OpenSTA's reference for an input delay
relative to the propagated clk_d2: the clock at its source pin), at the window's min,
middle and max (EPISODES), asserted again after k_assert rising edges (the msr states
then differ from one reset to the next: Q2, Q3, Q4 high or low), held low for n_low
periods.  The u_tspc1/Q edges are found first by a short run of the same deck (reset
held low).  Gear, maximum step STEP, reltol RELTOL: measured on this deck, the clk_div16
edges move by 3 ps between reltol 1e-4 and the bench's 1e-5, against a PHASE_TOL of 50 ps;
the run takes half the time.

Checks: each release at its intended input delay after a u_tspc1/Q rising edge (within
2 ps, the stimulus checks itself); q2, q3, q4 and clk_div16 low (below 10 % of VDD)
while reset_b is low, from RESET_CLEAR after it falls; one phase for every release and
both TSPC states; the launching edges' clk_in parity one per state and different
between the states.  A damaged copy (one msr stage's RESET_B tied to VDD: that stage
is not reset, its state is left from before: Q high at t = 0) must show another phase
after some reset; each of the three stages in turn, over the first DAMAGED_EPISODES
releases.

Limits are counts (episodes, cycles); one ngspice per run, one thread, one folder per
run under build/run/test/div16_reset/.  Without the kit the tests fail with `nokit`.
"""
import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cideq.sim import block, divbench

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "div16"
RUN = ROOT / "build" / "run" / "test" / "div16_reset"
CORNER, TEMP = "tt", 27.0
RELTOL = 1e-4
OPTIONS = f"method=gear maxord=2 reltol={RELTOL:g}"     # the bench's (divbench.OPTIONS) but reltol
STEP_DIV = 25                     # maximum step: the clk_in period / STEP_DIV (10 ps at 4 GHz)
START = 3                         # clk_div2 periods in reset before the first release
# (input delay in the spec's window: "min" / "mid" / "max", k_assert, n_low): reset_b is
# released at the delay after a u_tspc1/Q rising edge, asserted again half a period after
# the k_assert-th following u_tspc1/Q rising edge, held low n_low periods.  k_assert >= 6:
# clk_div16's first fall (4 periods after its rise) comes before the assertion.  The
# mix of k_assert and n_low leaves Q2 (n_low), Q3 and Q4 (k_assert) of an msr stage that
# is not reset in both states at some assertion (tests/test_div16_reset.py damaged runs).
EPISODES = (("min", 6, 1), ("max", 9, 2), ("mid", 7, 1), ("min", 10, 2))
TAIL = 1                          # clk_div2 periods after the last assertion
PHASE_TOL = 0.1                   # clk_div2 periods (50 ps at 2 GHz)
RELEASE_TOL = 2e-12               # s: a release against its intended time
RESET_CLEAR = 0.6e-9              # s after reset_b falls: the stages are cleared (cell test: <= 0.28 ns at tt)
FULL = 0.1
TSPC_STATES = (0, 1)              # u_tspc1 Q at t = 0
DAMAGED = ("u_msr2", "u_msr3", "u_msr4")
DAMAGED_EPISODES = 2              # the damaged runs: the first episodes only (CI time)
WORKERS = 2
SAVE = ("clk_in", "reset_b", "q1", "q2", "q3", "q4", "clk_div2", "clk_div16")


def _spec():
    import importlib.util
    m = importlib.util.spec_from_file_location("div16_spec", FLOW / "spec.py")
    mod = importlib.util.module_from_spec(m)
    m.loader.exec_module(mod)
    return mod.load(FLOW / "spec.csv")


class Bench:
    """Everything the runs take from the spec and the netlist."""

    def __init__(self):
        s = _spec()
        self.module = block.read_verilog(FLOW / "div16.v")
        clk, port, self.T = s.input_clock
        self.T *= 1e-9
        self.clk_port = port
        gen = {name: (obj.split()[-1], div) for (_, name, obj), div in s.get("generated_clock").items()}
        ins = [p for p, d in self.module.ports if d == "input" and p != port]
        assert len(ins) == 1, f"one reset input expected besides {port}: {ins}"
        self.reset = ins[0]
        dclk = s.delay_clock(self.reset)
        pin, div = gen[dclk]
        inst, pname = pin.split("/")
        self.ref_net = self.module.instance(inst).pin_map[pname]       # u_tspc1/Q -> q1
        self.T2 = self.T * div
        d = s.delays("input_delay")[self.reset]
        self.window = {"min": d["min"] * 1e-9, "max": d["max"] * 1e-9,
                       "mid": (d["min"] + d["max"]) / 2 * 1e-9}
        self.edge_clk = s.one("input_transition", clk, f"port {port}") * 1e-9 / 0.6
        self.edge_rb = s.one("input_transition", self.reset, f"port {self.reset}") * 1e-9 / 0.6
        self.loads = {obj.split()[-1]: v * 1e-12 for (_, _n, obj), v in s.get("load").items()}
        self.vdd = divbench.CORNERS[CORNER][1]
        tspc = [i for i in self.module.instances if i.cell.startswith("cideq_tspc")]
        self.msr = [i.name for i in self.module.instances if i.cell == "cideq_msr_div2"]
        assert len(tspc) == 1 and tspc[0].pin_map["Q"] == self.ref_net, tspc
        self.tspc = tspc[0].name
        self.outputs = {p for p, d in self.module.ports if d == "output"}
        assert {"clk_div2", "clk_div16"} <= self.outputs

    def ic(self, state, damaged=None, dstate=0):
        v = self.vdd
        out = {self.ref_net: v * state, block.instance_node(self.module, self.tspc, "QB"): v * (1 - state)}
        if damaged:      # the stage that is not reset: a defined state at t = 0 (Q = dstate)
            out[block.instance_node(self.module, damaged, "C")] = v * (1 - dstate)
            out[block.instance_node(self.module, damaged, "SD")] = v * dstate
        return out

    def deck(self, state, rb_pwl, tstop, damaged=None, dstate=0):
        v, T, e = self.vdd, self.T, self.edge_clk
        src = [f"Vclk {self.clk_port} 0 PULSE(0 {v:g} {T / 2:.6e} {e:.6e} {e:.6e} {T / 2 - e:.6e} {T:.6e})",
               f"Vrb {self.reset} 0 PWL({' '.join(f'{t:.6e} {x:g}' for t, x in rb_pwl)})"]
        ties = {damaged: {"RESET_B": "vdd"}} if damaged else None
        return block.deck(self.module, CORNER, TEMP, src, self.loads, tstop, T / STEP_DIV, list(SAVE),
                          ic=self.ic(state, damaged, dstate), ties=ties,
                          title=f"reset phase, u_tspc1 Q={state}" + (f", {damaged} not reset" if damaged else ""),
                          options=OPTIONS)


def rises(data, net, vdd):
    return [x for x, d in divbench.crossings(data["time"], data[f"v({net})"], vdd / 2) if d > 0]


def falls(data, net, vdd):
    return [x for x, d in divbench.crossings(data["time"], data[f"v({net})"], vdd / 2) if d < 0]


def schedule(b, ref_rises, episodes=EPISODES):
    """reset_b PWL and the intended releases [(time, window point, launching edge)]:
    from the u_tspc1/Q rising edges of the pre-run (periodic), extended."""
    # edge n: the n-th u_tspc1/Q rising edge, counted from the first of the pre-run, placed
    # from its last (settled) edge
    last = len(ref_rises) - 1
    grid = lambda n: ref_rises[-1] + (n - last) * b.T2
    v, e = b.vdd, b.edge_rb
    pwl, rel, n = [(0.0, 0.0)], [], START
    for where, k, n_low in episodes:
        launch = grid(n)
        tr = launch + b.window[where]              # 50 % of the release edge
        pwl += [(tr - e / 2, 0.0), (tr + e / 2, v)]
        rel.append((tr, where, launch))
        ta = grid(n + k) + b.T2 / 2
        pwl += [(ta - e / 2, v), (ta + e / 2, 0.0)]
        n += k + n_low
    return pwl, rel, grid(n) + TAIL * b.T2


def pre_run(b, state):
    """u_tspc1/Q rising edges with reset_b held low (START periods)."""
    tstop = (START + 1) * b.T2
    d = block.run(RUN / f"pre_q{state}", b.deck(state, [(0.0, 0.0)], tstop))
    r = rises(d, b.ref_net, b.vdd)
    assert len(r) >= 2, f"u_tspc1 does not divide in the pre-run (Q={state} at t = 0)"
    return r


def episodes(b, data, rel):
    """[(window point, release time, launch clk_div2 edge, phase in clk_div2 periods, first fall
    after the first rise in periods or None, clk_in index of the launching edge)]"""
    vdd = b.vdd
    r16, f16 = rises(data, "clk_div16", vdd), falls(data, "clk_div16", vdd)
    r2 = rises(data, "clk_div2", vdd)
    rref = rises(data, b.ref_net, vdd)
    rin = rises(data, b.clk_port, vdd)
    rb = divbench.crossings(data["time"], data[f"v({b.reset})"], vdd / 2)
    ups = [x for x, d in rb if d > 0]
    downs = [x for x, d in rb if d < 0]
    out = []
    for i, (tr, where, launch) in enumerate(rel):
        end = downs[i] if i < len(downs) else data["time"][-1]
        up = min(ups, key=lambda x: abs(x - tr))
        assert abs(up - tr) <= RELEASE_TOL, f"release {i} at {up:.4e} s, intended {tr:.4e} s"
        lref = min(rref, key=lambda x: abs(x - launch))
        assert abs(lref - launch) <= RELEASE_TOL + 1e-12 * 3, \
            f"release {i}: u_tspc1/Q rises at {lref:.4e} s, the schedule expected {launch:.4e} s"
        l2 = [x for x in r2 if x > lref][0]                # the launching edge at the clk_div2 port
        first = [x for x in r16 if up < x < end]
        if not first:
            out.append((where, up, l2, None, None, None))
            continue
        fall = [x for x in f16 if first[0] < x < end]
        cin = [k for k, x in enumerate(rin) if x < lref][-1]
        out.append((where, up, l2, (first[0] - l2) / b.T2, (fall[0] - first[0]) / b.T2 if fall else None, cin))
    return out


def low_in_reset(b, data):
    """[problem] when a stage output or clk_div16 is not low while reset_b is low."""
    vdd, t = b.vdd, data["time"]
    rb = divbench.crossings(t, data[f"v({b.reset})"], vdd / 2)
    lows = [(0.0, rb[0][0])] + [(a, c) for (a, da), (c, _dc) in zip(rb, rb[1:]) if da < 0]
    bad = []
    for k, (a, c) in enumerate(lows):
        a = a + (RESET_CLEAR if k else 0.0)
        for net in ("q2", "q3", "q4", "clk_div16"):
            seg = [x for tt, x in zip(t, data[f"v({net})"]) if a <= tt <= c]
            if seg and max(seg) > FULL * vdd:
                bad.append(f"{net} at {max(seg) / vdd:.0%} of VDD while {b.reset} is low ({a:.4e} .. {c:.4e} s)")
    return bad


def one_run(b, state, damaged=None, dstate=0):
    pwl, rel, tstop = schedule(b, b._pre[state], EPISODES[:DAMAGED_EPISODES] if damaged else EPISODES)
    name = f"q{state}" + (f"_{damaged}_Q{dstate}" if damaged else "")
    data = block.run(RUN / name, b.deck(state, pwl, tstop, damaged, dstate))
    return {"eps": episodes(b, data, rel), "low": low_in_reset(b, data), "folder": data["_folder"]}


@pytest.fixture(scope="module")
def bench(lib_gds):
    b = Bench()
    b._pre = {}
    for i in b.module.instances:          # extract every cell once, before the runs start in threads
        block.cell_netlist(i.cell)
    return b


@pytest.fixture(scope="module")
def runs(bench):
    jobs = [(s, None, 0) for s in TSPC_STATES]
    # the damaged stages start with Q high: if not reset, a stage holds it (tests below)
    jobs += [(TSPC_STATES[0], d, 1) for d in DAMAGED]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        pre = list(ex.map(lambda s: (s, pre_run(bench, s)), TSPC_STATES))
        bench._pre.update(dict(pre))
        res = list(ex.map(lambda j: (j, one_run(bench, *j)), jobs))
    out = dict(res)
    table = RUN / "phases.csv"
    with open(table, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["tspc_q0", "damaged", "release", "window", "release_ns", "launch_clk_div2_ns",
                    "phase_T2", "fall_after_T2", "clk_in_edge"])
        for (s, d, _ds), r in out.items():
            for k, (where, up, l2, ph, fa, cin) in enumerate(r["eps"]):
                w.writerow([s, d or "", k, where, f"{up * 1e9:.4f}", f"{l2 * 1e9:.4f}",
                            "" if ph is None else f"{ph:.4f}", "" if fa is None else f"{fa:.4f}",
                            "" if cin is None else cin])
    print(table.read_text())
    return out


@pytest.mark.parametrize("state", TSPC_STATES)
def test_stages_low_while_reset_is_low(runs, state):
    r = runs[(state, None, 0)]
    assert r["low"] == [], "\n".join(r["low"])


def test_one_phase_after_every_reset(runs, bench):
    """Every release of both TSPC states: clk_div16 rises the same time after the launching
    clk_div2 edge (in clk_div2 periods) and falls 4 periods later."""
    phases, lines = [], []
    for s in TSPC_STATES:
        for where, up, l2, ph, fa, cin in runs[(s, None, 0)]["eps"]:
            lines.append(f"u_tspc1 Q0={s} release {where} at {up * 1e9:.3f} ns: phase {ph} T2, fall after {fa} T2")
            assert ph is not None, "\n".join(lines) + "\nno clk_div16 rise after a release"
            assert fa is not None and abs(fa - 4) <= PHASE_TOL, "\n".join(lines)
            phases.append(ph)
    assert len(phases) == len(TSPC_STATES) * len(EPISODES)
    assert max(phases) - min(phases) <= PHASE_TOL, "\n".join(lines)
    print("\n".join(lines))


def test_releases_span_the_window_and_both_clk_in_parities(runs, bench):
    """The releases use the window's min, middle and max; each TSPC state launches them
    from one clk_in parity, and the two states from different parities (the 2-cycle
    freedom relative to clk_in that the reset does not remove)."""
    assert {e[0] for e in EPISODES} == {"min", "mid", "max"}
    par = {}
    for s in TSPC_STATES:
        ps = {cin % 2 for *_x, cin in runs[(s, None, 0)]["eps"]}
        assert len(ps) == 1, f"u_tspc1 Q0={s}: launching edges on both clk_in parities {ps}"
        par[s] = ps.pop()
    assert par[0] != par[1], par


@pytest.mark.parametrize("damaged", DAMAGED)
def test_damaged_reset_changes_the_phase(runs, bench, damaged):
    """One msr stage with RESET_B tied high, its Q high at t = 0 (left from before the
    reset): some release shows another phase (or no clk_div16 rise at all)."""
    ref = [e[3] for e in runs[(TSPC_STATES[0], None, 0)]["eps"]]
    got = [e[3] for e in runs[(TSPC_STATES[0], damaged, 1)]["eps"]]
    differs = [k for k, (a, g) in enumerate(zip(ref, got)) if g is None or abs(g - a) > PHASE_TOL]
    assert differs, f"{damaged} not reset: phases {got} equal the intact {ref}"
