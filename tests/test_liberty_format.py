"""Liberty writer/reader, regen comparison, OpenSTA and Verilog sync on a
synthetic library (no simulation, no kit): the checks themselves are tested."""
import copy
import tempfile
from pathlib import Path

from cideq.liberty import char, check, write


def _fake_points(cell, scale):
    pts = {}
    for i, s in enumerate(cell.slews):
        for j, c in enumerate(cell.loads):
            d = scale * (0.02 + 0.3 * s + 4.0 * c)
            pts[(i, j)] = {"cell_rise": d * 1.1, "cell_fall": d, "rise_transition": 0.01 + 6 * c,
                           "fall_transition": 0.01 + 5 * c, "rise_power": 0.002 + 0.001 * s,
                           "fall_power": 0.0015, "rise_capacitance": 0.003,
                           "fall_capacitance": 0.0029, "ck_fall_power": 0.004}
    return pts


def _fake_reset(r):
    """cideq_msr_div2's reset figures: clear arc, recovery / removal, RESET_B pulse."""
    for i, s in enumerate(char.RESET_SLEWS):
        for j, c in enumerate(r.cell.loads):
            r.clear[(i, j)] = {"cell_fall": 0.1 + 0.2 * s + 3.0 * c, "fall_transition": 0.02 + 5 * c,
                               "rise_capacitance": 0.004, "fall_capacitance": 0.0039}
        r.rpulse[i] = 0.15 + s
    for i, rs in enumerate(char.RESET_AXIS):
        for j, cs in enumerate(char.CK_AXIS):
            r.recovery[(i, j)] = -0.01 + 0.3 * rs - 0.25 * cs
            r.removal[(i, j)] = 0.03 - 0.1 * rs + 0.3 * cs


def fake_library():
    res = []
    for name, scale in (("cideq_inv_1", 1.0), ("cideq_tspc_div2", 2.0),
                        ("cideq_msr_div2", 2.5), ("cideq_tap", 0), ("cideq_fill_1", 0)):
        c = char.CELLS[name]
        r = char.Result(c, 2.4192 if c.kind != "fill" else 2.4192 / 2)
        if c.kind == "comb":
            r.points = _fake_points(c, scale)
            r.leakage = {"!A&Y": 40.0, "A&!Y": 60.0}
        elif c.kind == "div2":
            r.points = _fake_points(c, scale)
            r.leakage = {"!CK&!Q": 600.0, "!CK&Q": 650.0}
            r.pmin = {i: 0.2 + 2 * s for i, s in enumerate(c.slews)}
            r.min_period = 0.2
            r.max_slew = 1.0
            if c.reset:
                r.leakage = {"!CK&!RESET_B&!Q": 400.0, "!CK&RESET_B&!Q": 500.0,
                             "CK&RESET_B&Q": 450.0}
                r.min_period = 0.3
                _fake_reset(r)
        res.append(r)
    out_slew = char.apply_output_limit(res)
    return char.library(res, "kit-schematic", {"x": "synthetic"}, out_slew=out_slew)


def test_roundtrip_and_regen(tmp_path):
    lib = fake_library()
    p = write.write_file(lib, tmp_path / "a.lib", header=char.HEADER)
    back = write.read(p)
    assert check.regen_compare(lib, back) == []
    assert write.write(back) == write.write(lib)


def test_regen_tolerances(tmp_path):
    lib = fake_library()
    t = check.arc_table(lib, "cideq_tspc_div2", "CK->Q:cell_rise")
    i1, i2, rows = write.table(t)
    small = copy.deepcopy(lib)
    ts = check.arc_table(small, "cideq_tspc_div2", "CK->Q:cell_rise")
    rows2 = [r[:] for r in rows]
    rows2[0][0] += 0.0004                    # 0.4 ps: inside 0.5 ps
    ts.attrs = [(n, write.Complex([write.num_list(r) for r in rows2]) if n == "values" else v)
                for n, v in ts.attrs]
    assert check.regen_compare(lib, small) == []
    halved = copy.deepcopy(lib)
    th = check.arc_table(halved, "cideq_tspc_div2", "CK->Q:cell_rise")
    rows3 = [r[:] for r in rows]
    rows3[2][2] /= 2                         # the CI damage: a delay halved
    th.attrs = [(n, write.Complex([write.num_list(r) for r in rows3]) if n == "values" else v)
                for n, v in th.attrs]
    diff = check.regen_compare(lib, halved)
    assert len(diff) == 1 and "cell_rise" in diff[0], diff
    leak = copy.deepcopy(lib)
    leak.one("cell", "cideq_inv_1").attrs = [
        (n, write.Simple("70") if n == "cell_leakage_power" else v)
        for n, v in leak.one("cell", "cideq_inv_1").attrs]
    assert any("cell_leakage_power" in d for d in check.regen_compare(lib, leak))


def test_arc_ok_rule():
    assert check.arc_ok(0.100, 0.104)            # 4 %
    assert not check.arc_ok(0.100, 0.110)        # 9 %
    assert check.arc_ok(0.020, 0.0215)           # 7.5 % but 1.5 ps
    assert not check.arc_ok(0.020, 0.0225)       # 2.5 ps and 11 %


def test_opensta_reads_fake_library(tmp_path):
    p = write.write_file(fake_library(), tmp_path / "fake.lib")
    ok, log = check.sta_check(p)
    assert ok, log
    assert "u_div/Q" in log, log


def test_opensta_flags_a_broken_library(tmp_path):
    text = write.write(fake_library()).replace('next_state : "IQN"', 'next_state : "NOPE"')
    p = tmp_path / "broken.lib"
    p.write_text(text)
    ok, log = check.sta_check(p)
    assert not ok, log


V_INV = """`timescale 1ns/1ps
module cideq_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.000, 0.000);
  endspecify
endmodule
"""

V_MSR = """`timescale 1ns/1ps
module cideq_msr_div2 (CK, RESET_B, Q);
  input CK;
  input RESET_B;
  output reg Q;
  initial Q = 1'b0;
  always @(posedge CK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= ~Q;
  specify
    (posedge CK => (Q +: 1'b1)) = (1.0, 2.0);
    (negedge RESET_B => (Q +: 1'b0)) = (3.0);
    $recrem(posedge RESET_B, posedge CK, 0.5, 0.5);
  endspecify
endmodule
"""

V_DIV = """`timescale 1ns/1ps
module cideq_tspc_div2 (CK, Q);
  input CK;
  output reg Q;
  initial Q = 1'b0;
  always @(posedge CK) Q <= ~Q;
  specify
    (posedge CK => (Q +: 1'b1)) = (1.0, 2.0);
  endspecify
endmodule
"""


def test_verilog_sync(tmp_path):
    lib = fake_library()
    for name, text in (("cideq_inv_1", V_INV), ("cideq_tspc_div2", V_DIV)):
        v = tmp_path / f"{name}.v"
        v.write_text(text)
        assert not check.verilog_matches(lib, v)
        assert check.sync_verilog(lib, v)
        assert check.verilog_matches(lib, v)
        assert not check.sync_verilog(lib, v)          # idempotent
        (rise, fall), = check.verilog_delays(lib, name).values()
        body = v.read_text()
        assert f"({rise:.3f}, {fall:.3f});" in body, body
        assert "module" in body and "endspecify" in body


def test_verilog_sync_clear_arc_and_recrem(tmp_path):
    """The clear arc (one table, cell_fall) is a one-delay path; recovery and removal go
    into one $recrem (negative limits allowed); a path or check without its Liberty entry,
    or a two-delay clear path, is refused."""
    lib = fake_library()
    v = tmp_path / "cideq_msr_div2.v"
    v.write_text(V_MSR)
    assert check.sync_verilog(lib, v) and check.verilog_matches(lib, v)
    body = v.read_text()
    delays = check.verilog_delays(lib, "cideq_msr_div2")
    (clear,) = delays[("RESET_B", "Q")]
    assert f"(negedge RESET_B => (Q +: 1'b0)) = ({clear:.3f});" in body, body
    rec, rem = check.verilog_checks(lib, "cideq_msr_div2")[("posedge", "RESET_B", "posedge",
                                                            "CK")]
    for value, ttype in ((rec, "recovery_rising"), (rem, "removal_rising")):
        _, _, rows = write.table(check.arc_table(lib, "cideq_msr_div2",
                                                 f"CK->RESET_B:{ttype}:rise_constraint"))
        assert value == rows[1][1], (ttype, value, rows)      # the middle of the 3 x 3
    assert f"$recrem(posedge RESET_B, posedge CK, {rec:.3f}, {rem:.3f});" in body, body
    for bad in (V_MSR.replace("= (3.0);", "= (3.0, 3.0);"),
                V_MSR.replace("    $recrem(posedge RESET_B, posedge CK, 0.5, 0.5);\n", ""),
                V_MSR.replace("posedge RESET_B, posedge CK", "posedge RESET_B, negedge CK")):
        v.write_text(bad)
        assert not check.verilog_matches(lib, v)


def test_reset_entries_are_written():
    """cideq_msr_div2: ff clear, the clear arc (positive_unate, cell_fall and fall_transition
    only), recovery_rising and removal_rising over RESET_B x CK slews with the stated margin,
    RESET_B's low min_pulse_width, and `when` strings naming RESET_B."""
    lib = fake_library()
    cell = lib.one("cell", "cideq_msr_div2")
    assert cell.one("ff").get("clear") == '"!RESET_B"'
    clear = check.arc_group(lib, "cideq_msr_div2", "RESET_B->Q:clear:cell_fall")
    assert clear.get("timing_sense") == "positive_unate"
    assert [g.type for g in clear.groups] == ["cell_fall", "fall_transition"]
    rb = cell.one("pin", "RESET_B")
    types = [t.get("timing_type") for t in rb.find("timing")]
    assert types == ["recovery_rising", "removal_rising", "min_pulse_width"], types
    rec = check.arc_table(lib, "cideq_msr_div2", "CK->RESET_B:recovery_rising:rise_constraint")
    i1, i2, rows = write.table(rec)
    assert (tuple(i1), tuple(i2)) == (char.RESET_AXIS, char.CK_AXIS)
    want = -0.01 + 0.3 * i1[2] - 0.25 * i2[0] + char.reset_margin(i1[2], i2[0])
    assert abs(rows[2][0] - round(want, 4)) < 1e-9, (rows[2][0], want)
    mpw = check.arc_table(lib, "cideq_msr_div2", "RESET_B->RESET_B:min_pulse_width:fall_constraint")
    _, _, w = write.table(mpw)
    assert w[0] == [round(char.PERIOD_MARGIN * (0.15 + s), 4) for s in char.RESET_SLEWS]
    assert not rb.find("timing")[2].find("rise_constraint")      # a low pulse only
    whens = {g.get("when").strip('"') for g in cell.find("leakage_power")}
    assert "!CK&!RESET_B&!Q" in whens
    assert "reset_margin=" in lib.get("comment")


def test_mpw_tcl_leaves_cells_opensta_checks_itself():
    """cideq_msr_div2 has recovery / removal arcs, so OpenSTA applies its own pulse-width
    tables (and RESET_B's is no clock pin's): mpw_tcl covers only the TSPC divider."""
    lib = fake_library()
    tcl = check.mpw_tcl([write.write_file(lib, Path(tempfile.mkdtemp()) / "f.lib")])
    assert "cideq_mpw(cideq_tspc_div2)" in tcl
    assert "cideq_msr_div2" not in tcl
    assert check.sta_honours_mpw(lib.one("cell", "cideq_msr_div2"))
    assert not check.sta_honours_mpw(lib.one("cell", "cideq_tspc_div2"))


def test_constraint_axes_are_times_in_regen():
    """A constraint table's index_2 is a transition (ns: 1 % or 0.5 ps), not a load (pF:
    1 % or 1e-5): 0.3 ps on 18.6 ps passes, 2 ps on 0.174 ns does not."""
    lib = fake_library()
    for axis, bad in (("0.0189, 0.174, 0.6408", False), ("0.0186, 0.176, 0.6408", True)):
        moved = copy.deepcopy(lib)
        t = check.arc_table(moved, "cideq_msr_div2", "CK->RESET_B:removal_rising:rise_constraint")
        t.attrs = [(n, write.Complex([axis]) if n == "index_2" else v) for n, v in t.attrs]
        diff = check.regen_compare(lib, moved)
        assert (len(diff) == 1 and "index_2" in diff[0]) if bad else diff == [], (axis, diff)


def test_tolerance_edges():
    """The committed figures the bracket gates move a limit to: 0.1 ps steps at the edges of
    1 % or 0.5 ps."""
    assert check.tolerance_edges(0.1629) == (0.1645, 0.1646, 0.1613, 0.1612)
    # 0.5 ps exactly: the float difference decides, as it does in regen_compare
    assert check.tolerance_edges(0.0351) == (0.0355, 0.0356, 0.0347, 0.0346)
    assert check.tolerance_edges(-0.1675) == (-0.1659, -0.1658, -0.1691, -0.1692)


def test_clock_limits_are_written():
    """min_period, min_pulse_width (high = low, 5 slews), CK max_transition and the
    outputs' max_capacitance come from the limit results, not from the table ends."""
    lib = fake_library()
    ck = lib.one("cell", "cideq_tspc_div2").one("pin", "CK")
    assert float(ck.get("min_period")) == 0.2
    assert float(ck.get("max_transition")) == round(1.0 / char.SLEW_MARGIN, 4)
    mpw = [t for t in ck.find("timing") if t.get("timing_type") == "min_pulse_width"][0]
    for key in ("rise_constraint", "fall_constraint"):
        i1, _, rows = write.table(mpw.one(key))
        assert len(i1) == 5
        assert rows[0] == [round(char.PERIOD_MARGIN * (0.2 + 2 * s) / 2, 4) for s in i1]
    limit = float(lib.get("comment").split("output_slew_limit=")[1].split("ns")[0])
    # the slew at which min_pulse_width reaches min_period: 1.1 (0.2 + 2 s) / 2 = 0.2
    assert abs(limit - (0.2 / char.PERIOD_MARGIN * 2 - 0.2) / 2) < 2e-4, limit
    for cell, pin in (("cideq_tspc_div2", "Q"), ("cideq_inv_1", "Y")):
        c = float(lib.one("cell", cell).one("pin", pin).get("max_capacitance"))
        assert 0.001 < c < 0.18, (cell, c)


# ---- the bracket confirmation (char.Confirm) against the searches, scripted judges ----

def _fake_nl():
    return char.Netlist(Path("fake.spice"), "fake", [], corner=char.TT)


def _candidates(fig, r, lo_k, hi_k):
    """Committed figures around the search's figure F = fig(r): F, its neighbours' figures,
    and on the 0.1 ps grid the last one within tolerance of F and the first past it, each
    side (check.tolerance_edges)."""
    f = fig(r)
    out = {f} | {fig(k) for k in range(max(lo_k, r - 3), min(hi_k, r + 3) + 1)}
    return sorted(out | set(check.tolerance_edges(f)))


def _some(k, n):
    """The grid points whose brackets are checked (each is costly in Python): every 16th,
    and the three at each end."""
    return k % 16 == 5 or k <= 2 or k >= n - 2


def _check_brackets(make_search, r, counter, most_runs):
    """Every candidate committed figure: the bracket holds exactly when the search's figure
    is within tolerance of it, with at most `most_runs` judge runs (and then locates r);
    with the fallback to the full search, the verdict is the same."""
    s0 = make_search()
    for c in _candidates(s0.figure, r, s0.rmin, s0.rmax):
        s = make_search()
        counter[0] = 0
        b = char.bracket(s, c, check.within, fallback=False)
        want = check.within(c, s.figure(r))
        assert b.held == b.ok == want, (s.name, r, c, str(b))
        assert counter[0] <= most_runs, (s.name, r, c, counter[0], str(b))
        if b.held:
            assert s.locate(*s.band(c, check.within)) == r, (s.name, r, c)
        elif b.band is not None:
            b = char.bracket(s, c, check.within)
            assert not b.held and b.ok == want and b.searched == s.figure(r), (s.name, r, c, str(b))


def test_brackets_equal_the_geometric_searches(monkeypatch):
    """search_min_period and search_reset_pulse with a judge that passes from grid point t
    on: they return grid point max(1, t) as Grid.point computes it (every t), and the
    bracket of a committed figure holds exactly when that result's figure is within the
    regeneration tolerance of it, in at most 2 runs (the t of _some; committed figures of
    _candidates: the tolerance's edges on the 0.1 ps grid); CK slews 18.6 ps and 0.64 ns,
    RESET_B slews 18.6 ps and 1.263 ns."""
    nl, calls = _fake_nl(), [0]

    def judge(t_x):
        def f(x):
            calls[0] += 1
            return x >= t_x
        return f

    for slew in (char.CK_SLEWS[0], char.CK_SLEWS[-1]):
        g = char.Grid(*char.period_bounds(slew), char.LIMIT_STEPS, True)
        for t in range(0, g.n + 1):
            f = judge(g.point(t))
            monkeypatch.setattr(char, "divides", lambda nl, x, s, folder, f=f: f(x))
            r = max(1, t)
            assert char.search_min_period(nl, slew, Path("x")) == g.point(r) * 1e9, (slew, t)
            if _some(t, g.n):
                _check_brackets(lambda: char.period_search(nl, slew, Path("x")), r, calls, 2)
    for slew in (char.RESET_SLEWS[0], char.RESET_SLEWS[-1]):
        g = char.Grid(*char.reset_pulse_bounds(slew), char.RESET_STEPS, True)
        for t in range(1, g.n + 1):
            f = judge(g.point(t))
            monkeypatch.setattr(char, "pulse_clears", lambda nl, x, s, folder, f=f: f(x))
            assert char.search_reset_pulse(nl, slew, Path("x")) == g.point(t) * 1e9, (slew, t)
            if _some(t, g.n):
                _check_brackets(lambda: char.reset_pulse_search(nl, slew, Path("x")), t, calls, 2)


def test_brackets_equal_the_slew_search(monkeypatch):
    """search_max_slew with a judge that passes up to grid point t returns point t (the
    far end when it passes there; every t), and its bracket holds exactly when that figure
    is within tolerance, in at most 2 runs (the t of _some)."""
    nl, calls = _fake_nl(), [0]
    g = char.Grid(*char.slew_bounds(char.SLOW_PERIOD), char.LIMIT_STEPS, False)
    for t in range(0, g.n + 1):
        def divides(nl, period, slew, folder, t_x=g.point(t)):
            calls[0] += 1
            return slew <= t_x
        monkeypatch.setattr(char, "divides", divides)
        assert char.search_max_slew(nl, char.SLOW_PERIOD, Path("x")) == g.point(t), t
        if _some(t, g.n):
            _check_brackets(lambda: char.slew_search(nl, char.SLOW_PERIOD, Path("x")), t, calls, 2)


def test_brackets_equal_the_release_search(monkeypatch):
    """search_release with a release that holds Q up to grid point h and toggles it from
    point t > h on (a late or partial toggle between): it returns recovery = point t,
    removal = -point h (every h with a few t, every t with a few h), and each bracket holds
    exactly when that figure is within tolerance, in at most 2 runs besides the reference
    (the early release; h and t of _some); at the smallest and the largest slews."""
    nl, calls = _fake_nl(), [0]
    vdd = nl.corner.vdd
    for rs, cs in ((char.RESET_AXIS[0], char.CK_AXIS[0]), (char.RESET_AXIS[-1], char.CK_AXIS[-1])):
        g = char.Grid(-char._release_span(rs, cs), char._release_span(rs, cs),
                      char.RESET_STEPS, False)
        n = g.n
        pairs = {(h, t) for h in range(0, n) for t in {h + 1, h + 2, h + 7, n} if t <= n}
        pairs |= {(h, t) for t in range(1, n + 1) for h in {0, t - 1, t - 3, t // 2} if 0 <= h < t}
        for h, t in sorted(pairs):
            def release_run(nl, x, rb, ck, folder, xh=g.point(h), xt=g.point(t)):
                calls[0] += 1
                if x >= xt:
                    return char.Release(20e-12, vdd)
                return char.Release(None, 0.0 if x <= xh else 0.5 * vdd)
            monkeypatch.setattr(char, "release_run", release_run)
            rec, rem = char.search_release(nl, rs, cs, Path("x"))
            assert (rec, rem) == (g.point(t) * 1e9, -g.point(h) * 1e9), (rs, cs, h, t)
            if _some(t, n) and _some(h, n):
                _check_brackets(lambda: char.release_searches(nl, rs, cs, Path("x"))[0], t,
                                calls, 3)
                _check_brackets(lambda: char.release_searches(nl, rs, cs, Path("x"))[1], h,
                                calls, 3)


def test_a_non_monotone_judge_falls_back_to_the_search(monkeypatch):
    """As seen at tt for cideq_tspc_div2_2's CK slew (10 ns period): the judge passes up to
    grid point 151, fails at 152, passes again at 153 and fails from 154 on.  The search
    returns 151 (its path runs 152); the bracket of that figure needs a failure at 153 and
    does not hold, so the search itself runs and confirms it; a committed figure 0.1 ps
    past the tolerance still fails, and one inside, whose bracket holds, passes."""
    nl = _fake_nl()
    g = char.Grid(*char.slew_bounds(char.SLOW_PERIOD), char.LIMIT_STEPS, False)
    passing = {k for k in range(0, 152)} | {153}

    def divides(nl, period, slew, folder):
        k = min(range(g.n + 1), key=lambda m: abs(g.point(m) - slew))
        assert g.point(k) == slew
        return k in passing
    monkeypatch.setattr(char, "divides", divides)
    assert char.search_max_slew(nl, char.SLOW_PERIOD, Path("x")) == g.point(151)
    s = char.slew_search(nl, char.SLOW_PERIOD, Path("x"))
    fig = s.figure(151)
    b = char.bracket(s, fig, check.within)
    assert not b.held and b.ok and b.searched == fig, str(b)
    up_in, up_past, down_in, down_past = check.tolerance_edges(fig)
    for c, ok in ((up_past, False), (down_past, False), (down_in, True)):
        b = char.bracket(s, c, check.within)
        assert b.ok == ok, (c, str(b))
    b = char.bracket(s, up_in, check.within)
    assert b.ok, str(b)
