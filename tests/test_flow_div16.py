"""flow/div16/check.py: the pass/fail readers of the div16 block run."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("div16_check", ROOT / "flow" / "div16" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

DEF = """VERSION 5.8 ;
DESIGN div16 ;
COMPONENTS 4 ;
    - TAP_0_0 cideq_tap + FIRM ( 2400 5040 ) N ;
    - u_div1 cideq_tspc_div2 + PLACED ( 4320 10080 ) FS ;
    - FILLER_0_1 cideq_fill_1 + SOURCE DIST + PLACED ( 3360 5040 ) N ;
    - u_inv cideq_inv_1 + PLACED ( 4320 10080 ) FS ;
END COMPONENTS
"""


def test_masters_pass(tmp_path, capsys):
    (tmp_path / "a.def").write_text(DEF)
    assert check.cmd_masters(tmp_path / "a.def") == 0
    assert "cideq_fill_1=1 cideq_inv_1=1 cideq_tap=1 cideq_tspc_div2=1" in capsys.readouterr().out


def test_masters_kit_cell_fails(tmp_path, capsys):
    (tmp_path / "a.def").write_text(DEF.replace("    - u_inv", "    - clkbuf_0 sg13g2_buf_1 + PLACED ( 0 0 ) N ;\n    - u_inv"))
    assert check.cmd_masters(tmp_path / "a.def") == 1
    assert "sg13g2_buf_1" in capsys.readouterr().out


def test_route_drc(tmp_path):
    rpt = tmp_path / "r.rpt"
    rpt.write_text("")
    assert check.cmd_route_drc(rpt) == 0
    rpt.write_text("violation type: Short\n\tsrcs: a b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert check.cmd_route_drc(rpt) == 1
    assert check.cmd_route_drc(tmp_path / "missing.rpt") == 1


def test_lvs_reads_the_log_not_the_exit_code(tmp_path):
    log = tmp_path / "lvs.log"
    log.write_text("INFO : Congratulations! Netlists match.\n| Outcome | Comparison mode: PASS (netlists match). |\n")
    assert check.cmd_lvs(log) == 0
    log.write_text("ERROR : Netlists don't match\n| Outcome | Comparison mode: FAIL (netlists do not match). |\n")
    assert check.cmd_lvs(log) == 1


def test_floorplan_on_grid(tmp_path, capsys):
    lef = tmp_path / "c.lef"
    lef.write_text("".join(f"MACRO {n}\n  SIZE {w:.3f} BY 5.040 ;\nEND {n}\n" for n, w in
                           [("cideq_inv_1", 1.44), ("cideq_tspc_div2", 3.84), ("cideq_tspc_div2_2", 8.16),
                            ("cideq_msr_div2", 10.08), ("cideq_buf_4", 4.32), ("cideq_buf_16", 11.52),
                            ("cideq_tap", 0.96)]))
    assert check.cmd_floorplan(lef, ROOT / "flow" / "div16" / "div16.v") == 0
    vals = dict(kv.split("=") for kv in capsys.readouterr().out.split())
    for k in ("CIDEQ_CORE_X", "CIDEQ_CORE_X2"):
        assert round(float(vals[k]) * 100) % 48 == 0
    for k in ("CIDEQ_CORE_Y", "CIDEQ_CORE_Y2"):
        assert round(float(vals[k]) * 100) % 504 == 0


def test_floorplan_unknown_cell(tmp_path):
    lef = tmp_path / "c.lef"
    lef.write_text("MACRO cideq_inv_1\n  SIZE 1.440 BY 5.040 ;\nEND cideq_inv_1\n")
    assert check.cmd_floorplan(lef, ROOT / "flow" / "div16" / "div16.v") == 1


def test_netlist_shape():
    """div16.v as issue 8 has it: clk_in -> cideq_buf_4 -> two TSPC stages -> two msr stages
    (each RESET_B on the reset_b port); clk_div2 (first TSPC output) and clk_div16 through
    cideq_buf_16."""
    from cideq.sim import block
    m = block.read_verilog(ROOT / "flow" / "div16" / "div16.v")
    assert m.ports == (("clk_in", "input"), ("reset_b", "input"), ("clk_div2", "output"), ("clk_div16", "output"))
    cells = [(i.name, i.cell) for i in m.instances]
    assert cells == [("u_inbuf", "cideq_buf_4"), ("u_tspc1", "cideq_tspc_div2_2"), ("u_tspc2", "cideq_tspc_div2"),
                     ("u_msr3", "cideq_msr_div2"), ("u_msr4", "cideq_msr_div2"), ("u_outbuf2", "cideq_buf_16"),
                     ("u_outbuf16", "cideq_buf_16")], cells
    stages = ("u_tspc1", "u_tspc2", "u_msr3", "u_msr4")
    chain = ["ck0"] + [m.instance(n).pin_map["Q"] for n in stages]
    for n, ck in zip(stages, chain):
        assert m.instance(n).pin_map["CK"] == ck, n
    assert all(m.instance(n).pin_map["RESET_B"] == "reset_b" for n in ("u_msr3", "u_msr4"))
    assert m.instance("u_outbuf2").pin_map == {"A": chain[1], "Y": "clk_div2"}
    assert m.instance("u_outbuf16").pin_map == {"A": chain[4], "Y": "clk_div16"}


def test_div16_block_routes_and_passes_kit_drc_and_lvs(div16_run):
    """The block itself: ORFS on CideqTallSite, then the kit DRC and LVS of its merged GDS,
    check tall, the supplies by metal, STA at every corner (block_runs.assert_block_passes)."""
    from block_runs import assert_block_passes
    assert_block_passes(div16_run, "div16", ROOT / "flow" / "div16" / "div16.v")
