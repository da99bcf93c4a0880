"""div16 after reset: the ÷16 output's phase is the same after every reset (issue 8).

What is compared.  The two TSPC stages (u_tspc1: clk_div2, u_tspc2: clk_d4, the clock of
the first msr stage) are never reset: they run through reset, each in the phase it
powered up in.  The reset fixes the two msr stages (u_msr3, u_msr4).  So:
  * relative to clk_d4 (u_tspc2/Q, internal) the ÷16 phase is fixed: after every release
    of reset_b the first rising edge of clk_div16 comes the same time after the first
    rising edge of u_tspc2/Q that follows the release, and clk_div16 falls 4 clk_div2
    periods later;
  * relative to clk_div2 (the clock of the user's reset flop, spec.csv delay_clock) it
    keeps u_tspc2's freedom: the release is launched by a clk_div2 edge, and the next
    clk_d4 edge comes 1 or 2 clk_div2 periods later depending on u_tspc2's phase, so
    the first clk_div16 rise comes at one of two times one clk_div2 period apart;
  * relative to clk_in it keeps both TSPC stages' freedom (4 clk_in cycles): the
    launching clk_div2 edge follows an even or an odd clk_in rising edge, depending on
    u_tspc1's state.
All four TSPC start states are simulated (ngspice .ic on each stage's Q and QB).  A
phase is (a clk_div16 rising edge - the reference edge) / the clk_div2 period; "the
same" means within PHASE_TOL periods (any other phase of the divider is a whole clk_div2
period or more away).

How.  The block's netlist (flow/div16/div16.v, which the flow routes as is: no
synthesis, dont_touch) of Magic-extracted cells (cideq.sim.block, pre_layout=0, ideal
wiring), at tt 1.20 V 27 °C; clk_in a PULSE at the spec's period with the spec's input
transition (0-100 % = 20-80 % / 0.6), the spec's loads on clk_div2 and clk_div16;
reset_b a PWL with the spec's input transition, low from t = 0 (the operating point
starts in reset).  It is released START + ... clk_div2 periods after the start, at the
spec's input delay after a rising edge of u_tspc1/Q (OpenSTA's reference for an input
delay relative to the propagated clk_d2: the clock at its source pin), at the window's
min, middle and max (EPISODES), asserted again half a period after the k_assert-th
following u_tspc1/Q rising edge (the msr states then differ from one reset to the
next), held low for n_low periods.  The u_tspc1/Q edges are found first by a short run
of the same deck (reset held low).  Gear, maximum step the clk_in period / STEP_DIV,
reltol RELTOL: measured on this deck (start states 00 and 11), every phase below moved by
1.5-1.8 ps between reltol 1e-4 and the bench's 1e-5, against a PHASE_TOL of 50 ps.

Checks: each release at its intended input delay after a u_tspc1/Q rising edge (within
RELEASE_TOL, the stimulus checks itself); the msr outputs and clk_div16 low (below 10 %
of VDD) while reset_b is low, from RESET_CLEAR after it falls; one phase relative to
clk_d4 for every release and start state; relative to clk_div2 two phases, one period
apart, both seen; the launching edges' clk_in parity one per u_tspc1 state and different
between its states.  A damaged copy (one msr stage's RESET_B tied to VDD: that stage is
not reset, its state is left from before: Q high at t = 0) must show another phase after
some reset; each msr stage in turn, over the first DAMAGED_EPISODES releases.

Limits are counts (episodes, cycles); one ngspice per run, one thread, one folder per
run under build/run/test/div16_reset/.  Without the kit the tests fail with `nokit`.
"""
import csv
from concurrent.futures import ThreadPoolExecutor
from itertools import product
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
# the k_assert-th following u_tspc1/Q rising edge, held low n_low periods.  k_assert >= 8:
# clk_div16's first fall (4 periods after its rise, which comes at most 2 periods and the
# stages' delay after the release) comes before the assertion.  The launching edges
# alternate between the two phases of clk_d4 (START, START + 9, START + 20), and the
# n_low differ, so an msr stage that is not reset is left in either state at some release.
EPISODES = (("min", 9, 2), ("max", 8, 3), ("mid", 9, 1))
TAIL = 1                          # clk_div2 periods after the last assertion
PHASE_TOL = 0.1                   # clk_div2 periods (50 ps at 2 GHz)
RELEASE_TOL = 3e-12               # s: a release and its launching edge against the schedule
RESET_CLEAR = 0.6e-9              # s after reset_b falls: the stages are cleared (cell test: <= 0.28 ns at tt)
FULL = 0.1
DAMAGED_EPISODES = 2              # the damaged runs: the first episodes only (CI time)
WORKERS = 2


def _spec():
    import importlib.util
    m = importlib.util.spec_from_file_location("div16_spec", FLOW / "spec.py")
    mod = importlib.util.module_from_spec(m)
    m.loader.exec_module(mod)
    return mod.load(FLOW / "spec.csv")


class Bench:
    """Everything the runs take from the spec and the netlist: the TSPC stages (never reset)
    and the msr stages (RESET_B on the reset input), in chain order."""

    def __init__(self):
        s = _spec()
        self.module = m = block.read_verilog(FLOW / "div16.v")
        clk, port, self.T = s.input_clock
        self.T *= 1e-9
        self.clk_port = port
        gen = {name: (obj.split()[-1], div) for (_, name, obj), div in s.get("generated_clock").items()}
        ins = [p for p, d in m.ports if d == "input" and p != port]
        assert len(ins) == 1, f"one reset input expected besides {port}: {ins}"
        self.reset = ins[0]
        pin, div = gen[s.delay_clock(self.reset)]
        inst, pname = pin.split("/")
        self.ref_net = m.instance(inst).pin_map[pname]          # u_tspc1/Q -> q1
        self.T2 = self.T * div
        d = s.delays("input_delay")[self.reset]
        self.window = {"min": d["min"] * 1e-9, "max": d["max"] * 1e-9,
                       "mid": (d["min"] + d["max"]) / 2 * 1e-9}
        self.edge_clk = s.one("input_transition", clk, f"port {port}") * 1e-9 / 0.6
        self.edge_rb = s.one("input_transition", self.reset, f"port {self.reset}") * 1e-9 / 0.6
        self.loads = {obj.split()[-1]: v * 1e-12 for (_, _n, obj), v in s.get("load").items()}
        self.vdd = divbench.CORNERS[CORNER][1]
        self.tspc = [i.name for i in m.instances if i.cell.startswith("cideq_tspc")]
        self.msr = [i.name for i in m.instances if i.cell == "cideq_msr_div2"]
        assert self.tspc and self.msr
        assert m.instance(self.tspc[0]).pin_map["Q"] == self.ref_net, "the reset's clock is the first TSPC stage"
        assert all(m.instance(n).pin_map["RESET_B"] == self.reset for n in self.msr)
        self.msr_ck = m.instance(self.msr[0]).pin_map["CK"]        # the first reset stage's clock
        assert self.msr_ck == m.instance(self.tspc[-1]).pin_map["Q"], "msr stages follow the TSPC stages"
        self.nets = [m.instance(n).pin_map["Q"] for n in self.tspc + self.msr]
        self.states = list(product((0, 1), repeat=len(self.tspc)))     # TSPC Q at t = 0

    def ic(self, states, damaged=None, dstate=0):
        v, out = self.vdd, {}
        for name, s in zip(self.tspc, states):
            out[self.module.instance(name).pin_map["Q"]] = v * s
            out[block.instance_node(self.module, name, "QB")] = v * (1 - s)
        if damaged:      # the stage that is not reset: a defined state at t = 0 (Q = dstate)
            out[block.instance_node(self.module, damaged, "C")] = v * (1 - dstate)
            out[block.instance_node(self.module, damaged, "SD")] = v * dstate
        return out

    def deck(self, states, rb_pwl, tstop, damaged=None, dstate=0):
        v, T, e = self.vdd, self.T, self.edge_clk
        src = [f"Vclk {self.clk_port} 0 PULSE(0 {v:g} {T / 2:.6e} {e:.6e} {e:.6e} {T / 2 - e:.6e} {T:.6e})",
               f"Vrb {self.reset} 0 PWL({' '.join(f'{t:.6e} {x:g}' for t, x in rb_pwl)})"]
        ties = {damaged: {"RESET_B": "vdd"}} if damaged else None
        save = [self.clk_port, self.reset, *self.nets, "clk_div2", "clk_div16"]
        return block.deck(self.module, CORNER, TEMP, src, self.loads, tstop, T / STEP_DIV, save,
                          ic=self.ic(states, damaged, dstate), ties=ties,
                          title=f"reset phase, TSPC Q at t=0 {states}" + (f", {damaged} not reset" if damaged else ""),
                          options=OPTIONS)


def rises(data, net, vdd):
    return [x for x, d in divbench.crossings(data["time"], data[f"v({net})"], vdd / 2) if d > 0]


def falls(data, net, vdd):
    return [x for x, d in divbench.crossings(data["time"], data[f"v({net})"], vdd / 2) if d < 0]


def schedule(b, ref_rises, episodes=EPISODES):
    """reset_b PWL, the intended releases [(time, window point, launching edge)] and the stop
    time, from the u_tspc1/Q rising edges of the pre-run (periodic, extended)."""
    # edge n: the n-th u_tspc1/Q rising edge counted from the first of the pre-run, placed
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


def pre_run(b, states):
    """u_tspc1/Q rising edges with reset_b held low (START periods)."""
    d = block.run(RUN / ("pre_q" + "".join(map(str, states))), b.deck(states, [(0.0, 0.0)], (START + 1) * b.T2))
    r = rises(d, b.ref_net, b.vdd)
    assert len(r) >= 2, f"{b.tspc[0]} does not divide in the pre-run (TSPC Q at t = 0: {states})"
    return r


def episodes(b, data, rel):
    """One dict per release: the window point, the release (s), the launching clk_div2 edge at
    the port, the phases of the first clk_div16 rise after the release relative to it and to
    the first rise of the first msr stage's clock after the release (clk_div2 periods), the
    first fall after that rise (periods after it), the clk_in index of the launching edge."""
    vdd = b.vdd
    r16, f16 = rises(data, "clk_div16", vdd), falls(data, "clk_div16", vdd)
    r2, rref, rck = rises(data, "clk_div2", vdd), rises(data, b.ref_net, vdd), rises(data, b.msr_ck, vdd)
    rin = rises(data, b.clk_port, vdd)
    rb = divbench.crossings(data["time"], data[f"v({b.reset})"], vdd / 2)
    ups, downs = [x for x, d in rb if d > 0], [x for x, d in rb if d < 0]
    out = []
    for i, (tr, where, launch) in enumerate(rel):
        end = downs[i] if i < len(downs) else data["time"][-1]
        up = min(ups, key=lambda x: abs(x - tr))
        assert abs(up - tr) <= RELEASE_TOL, f"release {i} at {up:.4e} s, intended {tr:.4e} s"
        lref = min(rref, key=lambda x: abs(x - launch))
        assert abs(lref - launch) <= RELEASE_TOL, \
            f"release {i}: {b.ref_net} rises at {lref:.4e} s, the schedule expected {launch:.4e} s"
        e = {"where": where, "release": up, "launch": [x for x in r2 if x > lref][0],
             "clk_in": [k for k, x in enumerate(rin) if x < lref][-1], "div2": None, "fixed": None, "fall": None}
        first = [x for x in r16 if up < x < end]
        if first:
            ck = [x for x in rck if x > up][0]
            fall = [x for x in f16 if first[0] < x < end]
            e.update(div2=(first[0] - e["launch"]) / b.T2, fixed=(first[0] - ck) / b.T2,
                     fall=(fall[0] - first[0]) / b.T2 if fall else None)
        out.append(e)
    return out


def low_in_reset(b, data):
    """[problem] when an msr output or clk_div16 is not low while reset_b is low."""
    vdd, t = b.vdd, data["time"]
    rb = divbench.crossings(t, data[f"v({b.reset})"], vdd / 2)
    lows = [(0.0, rb[0][0])] + [(a, c) for (a, da), (c, _dc) in zip(rb, rb[1:]) if da < 0]
    bad = []
    for k, (a, c) in enumerate(lows):
        a = a + (RESET_CLEAR if k else 0.0)
        for net in [b.module.instance(n).pin_map["Q"] for n in b.msr] + ["clk_div16"]:
            seg = [x for tt, x in zip(t, data[f"v({net})"]) if a <= tt <= c]
            if seg and max(seg) > FULL * vdd:
                bad.append(f"{net} at {max(seg) / vdd:.0%} of VDD while {b.reset} is low ({a:.4e} .. {c:.4e} s)")
    return bad


def one_run(b, states, damaged=None, dstate=0):
    pwl, rel, tstop = schedule(b, b.pre[states], EPISODES[:DAMAGED_EPISODES] if damaged else EPISODES)
    name = "q" + "".join(map(str, states)) + (f"_{damaged}_Q{dstate}" if damaged else "")
    data = block.run(RUN / name, b.deck(states, pwl, tstop, damaged, dstate))
    return {"eps": episodes(b, data, rel), "low": low_in_reset(b, data), "folder": data["_folder"]}


@pytest.fixture(scope="module")
def bench(lib_gds):
    b = Bench()
    for i in b.module.instances:          # extract every cell once, before the runs start in threads
        block.cell_netlist(i.cell)
    return b


@pytest.fixture(scope="module")
def runs(bench):
    b = bench
    jobs = [(s, None, 0) for s in b.states]
    # each msr stage not reset in turn, starting with Q high (left from before the reset)
    jobs += [(b.states[0], d, 1) for d in b.msr]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        b.pre = dict(ex.map(lambda s: (s, pre_run(b, s)), b.states))
        out = dict(ex.map(lambda j: (j, one_run(b, *j)), jobs))
    table = RUN / "phases.csv"
    with open(table, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["tspc_q_t0", "not_reset", "release", "window", "release_ns", "launch_clk_div2_ns",
                    "phase_vs_launch_clk_div2", f"phase_vs_{b.msr_ck}", "fall_after", "clk_in_edge"])
        for (s, d, _ds), r in out.items():
            for k, e in enumerate(r["eps"]):
                f2 = lambda x: "" if x is None else f"{x:.4f}"
                w.writerow(["".join(map(str, s)), d or "", k, e["where"], f"{e['release'] * 1e9:.4f}",
                            f"{e['launch'] * 1e9:.4f}", f2(e["div2"]), f2(e["fixed"]), f2(e["fall"]), e["clk_in"]])
    print(table.read_text())
    return out


def _intact(runs, b):
    return [(s, e) for s in b.states for e in runs[(s, None, 0)]["eps"]]


@pytest.mark.parametrize("k", range(4))
def test_msr_stages_low_while_reset_is_low(runs, bench, k):
    r = runs[(bench.states[k], None, 0)]
    assert r["low"] == [], "\n".join(r["low"])


def test_one_phase_relative_to_the_first_reset_stage_clock(runs, bench):
    """Every release from every TSPC start state: clk_div16 rises the same time after the first
    rise of clk_d4 (the first msr stage's CK) that follows the release, and falls 4 clk_div2
    periods later."""
    eps = _intact(runs, bench)
    lines = [f"TSPC Q at t=0 {s} release {e['where']} at {e['release'] * 1e9:.3f} ns: {e['fixed']} T2 after "
             f"{bench.msr_ck}, {e['div2']} T2 after the launching clk_div2 edge, fall {e['fall']} T2 later"
             for s, e in eps]
    assert all(e["fixed"] is not None for _, e in eps), "\n".join(lines) + "\nno clk_div16 rise after a release"
    assert all(e["fall"] is not None and abs(e["fall"] - 4) <= PHASE_TOL for _, e in eps), "\n".join(lines)
    ph = [e["fixed"] for _, e in eps]
    assert len(ph) == len(bench.states) * len(EPISODES)
    assert max(ph) - min(ph) <= PHASE_TOL, "\n".join(lines)
    print("\n".join(lines))


def test_clk_div2_keeps_the_second_tspc_stage_freedom(runs, bench):
    """Relative to the launching clk_div2 edge, the first clk_div16 rise comes at one of
    2 ** (TSPC stages - 1) times, whole clk_div2 periods apart, and every one of them is seen."""
    ph = sorted(e["div2"] for _, e in _intact(runs, bench))
    groups = [[ph[0]]]
    for x in ph[1:]:
        (groups[-1].append(x) if x - groups[-1][0] <= PHASE_TOL else groups.append([x]))
    centres = [g[0] for g in groups]
    assert len(groups) == 2 ** (len(bench.tspc) - 1), ph
    assert all(abs((c - centres[0]) - round(c - centres[0])) <= PHASE_TOL for c in centres), centres


def test_releases_span_the_window_and_both_clk_in_parities(runs, bench):
    """The releases use the window's min, middle and max; each u_tspc1 start state launches
    them from one clk_in parity, its two states from different parities."""
    assert {e[0] for e in EPISODES} == {"min", "mid", "max"}
    par = {}
    for s, e in _intact(runs, bench):
        par.setdefault(s[0], set()).add(e["clk_in"] % 2)
    assert all(len(p) == 1 for p in par.values()) and par[0] != par[1], par


@pytest.mark.parametrize("k", range(2))
def test_damaged_reset_changes_the_phase(runs, bench, k):
    """One msr stage with RESET_B tied high, its Q high at t = 0 (left from before the
    reset): some release shows another phase (or no clk_div16 rise at all)."""
    damaged = bench.msr[k]
    ref = [e["fixed"] for e in runs[(bench.states[0], None, 0)]["eps"]]
    got = [e["fixed"] for e in runs[(bench.states[0], damaged, 1)]["eps"]]
    assert len(got) == DAMAGED_EPISODES
    differs = [i for i, (a, g) in enumerate(zip(ref, got)) if g is None or abs(g - a) > PHASE_TOL]
    assert differs, f"{damaged} not reset: phases {got} equal the intact {ref}"
