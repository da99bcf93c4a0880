"""The divider bench's gates on synthetic waveforms (no kit, no ngspice): each criterion of
docs/bench.md just past its limit fails and just inside passes; the driver rule, the
bisections and their confirmation, the delay, energy and droop measurements."""
import pytest

from cideq.sim import divbench as b

VDD = 1.2
T = 1e-9
EDGE = 20e-12


def square(n_cycles, period=T, edge=EDGE, vdd=VDD, pts=40):
    """CK: low for T/2, then n_cycles rising edges at T/2 + k T (linear edges)."""
    t, v = [0.0], [0.0]
    for k in range(n_cycles):
        a = period / 2 + k * period
        for x, y in ((a, 0.0), (a + edge, vdd), (a + period / 2, vdd),
                     (a + period / 2 + edge, 0.0)):
            t.append(x)
            v.append(y)
    return _dense(t, v, pts)


def _dense(t, v, pts):
    """Resample the piecewise-linear wave on `pts` points per T (plus its corners)."""
    xs = sorted(set(t) | {i * T / pts for i in range(int(t[-1] / T * pts) + 1)})
    return xs, [b.interp(t, v, x) for x in xs]


def divider_q(ck_t, n_cycles, delay=100e-12, edge=30e-12, hi=VDD, lo=0.0, period=T,
              skip=(), extra=(), start=0):
    """Q toggling `delay` after each CK rising edge; per-edge overrides:
    skip: edges with no toggle; extra: edges after which Q glitches across VDD/2 and back;
    hi/lo: (edge index, level) lists or scalars for the level a swing stops at."""
    his = dict(hi) if isinstance(hi, (list, tuple)) else {}
    los = dict(lo) if isinstance(lo, (list, tuple)) else {}
    t, v = [0.0], [start * VDD]
    level = start
    for k in range(n_cycles):
        a = period / 2 + k * period + delay
        if k in skip:
            continue
        level ^= 1
        top = his.get(k, hi if not his else VDD)
        bot = los.get(k, lo if not los else 0.0)
        t += [a, a + edge]
        v += [v[-1], top if level else bot]
        if k in extra:
            t += [a + 0.3 * period, a + 0.3 * period + edge, a + 0.4 * period,
                  a + 0.4 * period + edge]
            v += [v[-1], VDD - v[-1], VDD - v[-1], v[-1]]
    t.append(ck_t[-1])
    v.append(v[-1])
    return [b.interp(t, v, x) for x in ck_t]


REF = [k % 2 for k in range(b.NCYC + b.MAX_PHASE)]
N = b.SETTLE + b.NCYC + b.TAIL


def run(**kw):
    t, ck = square(kw.pop("cycles", N))
    q = divider_q(t, kw.pop("qcycles", N), **kw)
    return b.judge(t, ck, q, VDD, kw.get("ref", REF))


def test_a_clean_divider_divides():
    v = run()
    assert v.divides and v.divides50, v.why
    assert len(v.edges) == b.NCYC + 1


@pytest.mark.parametrize("level,ok", [(0.899, False), (0.901, True)])
def test_full_swing_rise_limit(level, ok):
    v = run(hi=[(b.SETTLE + 10, level * VDD)])
    assert v.divides is ok, v.why
    assert v.divides50


@pytest.mark.parametrize("level,ok", [(0.101, False), (0.099, True)])
def test_full_swing_fall_limit(level, ok):
    v = run(lo=[(b.SETTLE + 11, level * VDD)])
    assert v.divides is ok, v.why
    assert v.divides50


def test_a_swing_outside_the_window_does_not_count():
    v = run(hi=[(2, 0.6 * VDD)])               # during settling
    assert v.divides, v.why


def test_two_events_between_two_edges_fail_both_criteria():
    v = run(extra=(b.SETTLE + 5,))
    assert not v.divides and not v.divides50
    assert "Q events between CK rising edges" in v.why


def test_a_missed_toggle_fails_the_sequence():
    v = run(skip=(b.SETTLE + 20,))
    assert not v.divides and not v.divides50
    assert "Verilog model" in v.why


def test_the_sequence_must_equal_the_model():
    never = [0] * (b.NCYC + b.MAX_PHASE)
    t, ck = square(N)
    v = b.judge(t, ck, divider_q(t, N), VDD, never)
    assert not v.divides50


@pytest.mark.parametrize("cycles,ok", [(b.SETTLE + b.NCYC, False), (b.SETTLE + b.NCYC + 1, True)])
def test_window_needs_its_edges(cycles, ok):
    t, ck = square(cycles)
    v = b.judge(t, ck, divider_q(t, cycles), VDD, REF)
    assert v.divides is ok, v.why


def test_either_phase_passes():
    assert run(start=1).divides


def test_late_q_still_divides_when_every_interval_holds_one_event():
    """CK->Q delay longer than a period: the event falls in the next interval."""
    v = run(delay=1.3 * T)
    assert v.divides, v.why


# ---------------------------------------------------------------- driver rule
@pytest.mark.parametrize("ratio,chain", [(0.5, (1, 1)), (4.0, (1, 1)), (4.01, (1, 2)),
                                         (16.0, (1, 4)), (16.01, (1, 2, 5)), (64.0, (1, 4, 16)),
                                         (64.01, (1, 2, 5, 17))])
def test_driver_chain_rule(ratio, chain):
    assert b.chain_for(ratio * 2e-15, 2e-15) == chain


# ---------------------------------------------------------------- bisections
def test_fmax_bisection_brackets_the_edge():
    edge = 5.123456e9
    lo, hi = b.bisect_fmax(lambda f: f <= edge, *b.FMAX_RANGE)
    assert lo <= edge < hi
    assert hi - lo == pytest.approx((b.FMAX_RANGE[1] - b.FMAX_RANGE[0]) / 2 ** b.STEPS)
    assert hi < lo * (1 + b.CONFIRM)          # the confirmation run lies beyond the bracket


def test_fmin_bisection_brackets_the_edge():
    edge = 1.2345e6
    lo, f = b.bisect_fmin(lambda x: x >= edge, *b.FMIN_RANGE)
    assert lo < edge <= f
    assert f / lo < 1 / (1 - b.CONFIRM)


# the CI's re-measure (tests/test_bench_report.py): a figure f reproduces within tol when
# the bench divides tol inside it and not tol past it; an edge just past either end fails
@pytest.mark.parametrize("edge_at,reproduced", [(1.01 * (1 + 1e-6), False), (1.01 * (1 - 1e-6), True),
                                                (0.99 * (1 + 1e-6), True), (0.99 * (1 - 1e-6), False)])
@pytest.mark.parametrize("figure", ["fmax", "fmin"])
def test_reproduced_within_tol_on_each_side(figure, edge_at, reproduced):
    f, tol = 3.2e9 if figure == "fmax" else 1.4e6, 0.01
    edge = f * edge_at
    if figure == "fmax":                                 # divides below its edge
        inside, past = b.reproduced(lambda x: x <= edge, f, tol)
    else:                                                # divides above it: the mirror
        edge = f * (2 - edge_at)
        inside, past = b.reproduced(lambda x: x >= edge, f, tol, divides_below=False)
    assert (inside and not past) == reproduced


def test_fmax_confirmation_refuses_a_non_monotonic_edge(monkeypatch):
    """Passes below 5 GHz and again 1 % above it: the figure is not confirmed."""
    lo, _ = b.bisect_fmax(lambda f: f <= 5e9, *b.FMAX_RANGE)

    def fake_point(d, corner, temp, f, save=(), tag=""):
        ok = f <= 5e9 or abs(f - lo * (1 + b.CONFIRM)) < 1.0
        return b.Point(f, b.Verdict(ok, ok, ""), {})
    monkeypatch.setattr(b, "point", fake_point)
    d = b.Dut("x", (), ("q",), False, "x.gds")
    r = b.fmax(d, "tt", 27)
    assert r["f"] <= 5e9 and not r["confirmed"]


def test_fmax_refuses_a_cell_that_never_or_always_divides(monkeypatch):
    d = b.Dut("x", (), ("q",), False, "x.gds")
    for ok in (False, True):
        monkeypatch.setattr(b, "point", lambda *a, ok=ok, **k: b.Point(0, b.Verdict(ok, ok, ""), {}))
        with pytest.raises(b.BenchError):
            b.fmax(d, "tt", 27)


# ---------------------------------------------------------------- measurements
def test_delays_rise_and_fall_from_the_rising_ck_edge():
    t, ck = square(N)
    q = divider_q(t, N, delay=100e-12, edge=30e-12)
    v = b.judge(t, ck, q, VDD, REF)
    rise, fall = b.delays(t, ck, q, VDD, v.edges)
    # CK crosses VDD/2 at a + EDGE/2, Q at a + delay + 15 ps
    assert rise == pytest.approx(100e-12 + 15e-12 - EDGE / 2, abs=0.5e-12)
    assert fall == pytest.approx(rise, abs=0.5e-12)


def test_energy_per_cycle_is_the_window_integral():
    t = [i * T / 10 for i in range(10 * 80 + 1)]
    data = {"time": t, "i(vdut)": [-1e-6] * len(t), "i(vclk)": [-2e-6] * len(t)}
    edges = [T / 2 + k * T for k in range(65)]
    e_dut, e_clk = b.energies(data, VDD, edges)
    assert e_dut == pytest.approx(VDD * 1e-6 * T)
    assert e_clk == pytest.approx(2 * e_dut)


def test_droop_names_the_drifting_node():
    t, ck = square(N)
    import math
    held = [VDD] * len(t)
    # 'qb' leaks down by 0.3 VDD during every low CK phase, 'a' by 0.05 VDD, 'n3' holds
    def leaky(frac):
        out = []
        for x in t:
            ph = (x - T / 2) % T
            out.append(VDD * (1 - frac * max(0.0, ph - T / 2) / (T / 2)) if x > T / 2 else VDD)
        return out
    data = {"time": t, "v(ck)": ck, "v(xdut.qb)": leaky(0.3), "v(xdut.a)": leaky(0.05),
            "v(xdut.n3)": held}
    d = b.droop(data, VDD, ["a", "qb", "n3"])
    assert [n for _, n in d] == ["qb", "a", "n3"]
    assert d[0][0] == pytest.approx(0.3 * 0.9, rel=0.05) and d[2][0] == 0
    assert not math.isnan(d[1][0])


def test_fmin_must_divide_from_both_starts(monkeypatch):
    """Low start divides down to 10 kHz, high start only down to 20 kHz: fmin is 20 kHz,
    bracketed within the bisection's resolution, and the droop comes from a failing run."""
    edge = {"low": 10e3, "high": 20e3}
    seen = []

    def fake_point(d, corner, temp, f, save=(), tag="", start="low", step_div=b.STEP_DIV):
        seen.append(start)
        ok = f >= edge[start]
        t, ck = square(N)
        return b.Point(f, b.Verdict(ok, ok, ""), {"time": t, "v(ck)": ck})
    monkeypatch.setattr(b, "point", fake_point)
    monkeypatch.setattr(b, "netlist", lambda cell: None)
    monkeypatch.setattr(b, "gate_nets", lambda spice, cell: [])
    d = b.Dut("x", (), ("q",), True, "x.gds")
    r = b.fmin(d, "ff", 125)
    assert r["below"] < 20e3 <= r["f"] < 20e3 / (1 - 0.003)
    assert set(seen) == {"low", "high"}
    assert len(seen) == b.FMIN_RUNS


def test_raw_reader(tmp_path):
    """ngspice's ASCII raw file: a point is its index, then one value per vector."""
    raw = tmp_path / "out.raw"
    raw.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
                   "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(ck)\tvoltage\n"
                   "\t2\ti(vdut)\tcurrent\nValues:\n 0\t0.0\n\t1.0\n\t-2.0\n"
                   " 1\t1e-9\n\t1.5\n\t-2.5\n")
    d = b.read_raw(raw)
    assert {k: list(v) for k, v in d.items()} == {"time": [0.0, 1e-9], "v(ck)": [1.0, 1.5],
                                                   "i(vdut)": [-2.0, -2.5]}
    raw.write_text(raw.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(b.BenchError, match="short"):
        b.read_raw(raw)


# ---------------------------------------------------------------- the clock edge (issue 20)
RISE_REF = [(k % 2, k % 2) for k in range(b.NCYC + b.MAX_PHASE)]          # Q moves after rising k
FALL_REF = [(1 - k % 2, k % 2) for k in range(b.NCYC + b.MAX_PHASE)]      # Q moves after falling k


def _edge_levels(delay):
    t, ck = square(N)
    q = divider_q(t, N, delay=delay)
    v = b.judge(t, ck, q, VDD, REF)
    return b.edge_levels(t, ck, q, VDD, v.edges)


@pytest.mark.parametrize("delay,rising", [(100e-12, True), (T / 2 - 10e-12, True),
                                          (T / 2, False), (T / 2 + 100e-12, False)])
def test_edge_levels_tell_the_clock_edges_apart(delay, rising):
    """Q toggling `delay` after each rising CK edge (VDD/2 at delay + 15 ps): up to 5 ps before
    the falling edge's VDD/2 crossing (T/2 + 10 ps) it matches a rising-edge model only; from
    5 ps after it (the silicon of a falling-edge model), a falling-edge model only.  Sampled before rising edges
    alone, both would alternate and both models would match."""
    got = _edge_levels(delay)
    assert b.matches(got, RISE_REF) == rising
    assert b.matches(got, FALL_REF) == (not rising)
    assert b.matches([r for _, r in got], [r for _, r in RISE_REF])    # the old, blind comparison


def test_edge_levels_need_one_falling_edge_per_interval():
    t, ck = square(N)
    q = divider_q(t, N)
    v = b.judge(t, ck, q, VDD, REF)
    assert b.edge_levels(t, [VDD] * len(t), q, VDD, v.edges) is None
