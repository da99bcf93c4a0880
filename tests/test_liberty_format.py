"""Liberty writer/reader, regen comparison, OpenSTA and Verilog sync on a
synthetic library (no simulation, no kit): the checks themselves are tested."""
import copy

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


def fake_library():
    res = []
    for name, scale in (("cideq_inv_1", 1.0), ("cideq_tspc_div2", 2.0),
                        ("cideq_tap", 0), ("cideq_fill_1", 0)):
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
