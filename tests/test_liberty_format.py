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
