"""shared/cases/c-block-all (issue 22): a second routed block, all_cells, places every row cell
that has Liberty views: the div16 chain (same instance and net names) plus one cideq_inv_1, one
cideq_buf_1 and one tie cell of each kind.  The block flow (flow/div16/run.sh with CIDEQ_DESIGN
and CIDEQ_NETLIST; its scripts are div16's, not copies) places and routes it; its merged GDS
passes the kit DRC (full deck, no density) and LVS, `cideq check tall` and the supply check;
OpenSTA times it at every corner of spec.csv, and its violations are exactly the
"all_cells STA" rows of issue 22 in tests/unmet.csv.  The netlist the flow reads is the case's
committed copy, tests/fixtures/c-block-all/all_cells.v.  The tie cells the flow would place are
ours (config.mk), so no kit cell can enter the block."""
import csv
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

import damage_div16_spec as damage
from block_runs import ROW_ONLY, assert_block_passes, load_module, tt_spec

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-block-all"
NETLIST = CASE / "all_cells.v"
FLOW = ROOT / "flow" / "div16"
SPEC = FLOW / "spec.csv"
UNMET = ROOT / "tests" / "unmet.csv"
RUN = ROOT / "build" / "run" / "flow" / "all_cells"
STA_DIR = RUN / "sta"
DEF = RUN / "results" / "ihp-sg13g2" / "all_cells" / "base" / "6_final.def"
TYP_LIB = ROOT / "lib" / "cideq_tall_typ_1p20V_27C.lib"
LEF = ROOT / "lef" / "cideq_tall.lef"


spec = load_module("div16_spec_all", FLOW / "spec.py")
check = load_module("div16_check_all", FLOW / "check.py")


def _netlist():
    from cideq.sim import block
    return block.read_verilog(NETLIST)


def _liberty_cells(lib):
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(lib).read_text(), re.M))


def _lef_cells():
    return set(re.findall(r"^MACRO (\w+)", LEF.read_text(), re.M))


# ---------------------------------------------------------------- the case and its netlist

def test_netlist_places_every_row_cell_with_liberty():
    """Every cell of the Liberty files except the tap and the filler (which the flow places)
    is in all_cells.v; the one LEF cell without Liberty, cideq_tspc_div23, is in no routed block."""
    cells = {i.cell for i in _netlist().instances}
    for lib in sorted((ROOT / "lib").glob("cideq_tall_*.lib")):
        assert cells == _liberty_cells(lib) - set(ROW_ONLY), lib.name
    assert _lef_cells() - _liberty_cells(TYP_LIB) == {"cideq_tspc_div23"}
    assert "cideq_tspc_div23" not in cells


def test_netlist_keeps_the_div16_chain():
    """The div16 instances with their names, cells and nets; u_inv on q2, u_buf1 after it to
    y_aux, the ties to their ports."""
    from cideq.sim import block
    m, d16 = _netlist(), block.read_verilog(FLOW / "div16.v")
    assert m.name == "all_cells"
    assert m.ports == d16.ports + (("y_aux", "output"), ("tie_hi", "output"), ("tie_lo", "output"))
    for i in d16.instances:
        assert m.instance(i.name) == i, i.name
    assert m.instance("u_inv").cell == "cideq_inv_1" and m.instance("u_inv").pin_map["A"] == "q2"
    assert m.instance("u_buf1").cell == "cideq_buf_1"
    assert m.instance("u_buf1").pin_map == {"A": m.instance("u_inv").pin_map["Y"], "Y": "y_aux"}
    assert m.instance("u_hi").pin_map == {"HI": "tie_hi"} and m.instance("u_hi").cell == "cideq_tiehi"
    assert m.instance("u_lo").pin_map == {"LO": "tie_lo"} and m.instance("u_lo").cell == "cideq_tielo"
    assert len(m.instances) == len(d16.instances) + 4


def test_spec_says_how_every_port_is_timed():
    """spec.csv has an input_delay / output_delay row (a value, or none and why) for every port
    of both blocks; y_aux, tie_hi and tie_lo are all_cells' own."""
    s = spec.load(SPEC)
    for netlist in (FLOW / "div16.v", NETLIST):
        for port, direction in spec.netlist_ports(netlist):
            assert port in s.delays(f"{direction}_delay"), (netlist.name, port)
    for port in ("y_aux", "tie_hi", "tie_lo"):
        assert s.delays("output_delay")[port] == "none"
        assert not s.get("load", port)      # no receiver is specified: no load (spec.csv says why)


# ---------------------------------------------------------------- config.mk: only our cells

def _orfs_var(name, design="all_cells"):
    """The value ORFS's make gives a variable with config.mk over the platform's config.mk."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    out = subprocess.run(
        ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"print-{name}"],
        capture_output=True, text=True, cwd=ROOT,
        env=dict(os.environ, CIDEQ_FLOW_DIR=str(FLOW), CIDEQ_PLATFORM=f"{flow_home}/platforms/ihp-sg13g2",
                 CIDEQ_DESIGN=design, CIDEQ_NETLIST=str(NETLIST), WORK_HOME="/tmp/cideq_orfs_print"))
    m = re.search(rf"^{name}: (.*)$", out.stdout, re.M)
    assert m, out.stdout + out.stderr
    return m.group(1).split()


@pytest.mark.parametrize("name, want", [
    ("TIEHI_CELL_AND_PORT", ["cideq_tiehi", "HI"]),
    ("TIELO_CELL_AND_PORT", ["cideq_tielo", "LO"]),
    ("MIN_BUF_CELL_AND_PORTS", ["cideq_buf_1", "A", "Y"]),
    ("ABC_DRIVER_CELL", ["cideq_buf_4"]),
    ("FILL_CELLS", ["cideq_fill_1"]),
])
def test_flow_names_only_our_cells(name, want):
    """The platform sets the kit's cells with a plain `=`: config.mk overrides them, and each
    named cell and pin is in our LEF and Liberty."""
    assert _orfs_var(name) == want
    cell, pins = want[0], want[1:]
    assert cell in _lef_cells() and cell in _liberty_cells(TYP_LIB)
    lib = TYP_LIB.read_text().split(f"cell ({cell})", 1)[1].split("\n  cell (", 1)[0]
    for pin in pins:
        assert f"pin ({pin})" in lib, (cell, pin)


def test_flow_reads_the_design_and_netlist():
    assert _orfs_var("DESIGN_NAME") == ["all_cells"]
    assert _orfs_var("VERILOG_FILES") == _orfs_var("SYNTH_NETLIST_FILES") == [str(NETLIST)]
    assert _orfs_var("DESIGN_NAME", "div16") == ["div16"]


# ---------------------------------------------------------------- check.py: the design's own rows

def test_sta_rows_are_the_designs_own(run_dir):
    """A violation of all_cells is met by an "all_cells STA" row of issue 22 only: not by the
    same row under issue 6, nor by div16's row of the same check."""
    s = tt_spec(spec, run_dir)                    # writes run_dir/spec_tt.csv
    d = damage.synthetic_sta(run_dir / "sta", slew_slack=-0.02)
    lines, violations, misses = check.sta_findings(d, s, "all_cells")
    fig = "all_cells STA tt max_slew clk_div2"
    assert set(violations) == {fig} and not misses
    row = ("max slew <= 0.075 ns", "0.095 ns (slack -0.020 ns)")
    for rows_, rc in [([(fig, *row, "22")], 0), ([(fig, *row, "6")], 1),
                      ([("div16 STA tt max_slew clk_div2", *row, "22")], 1),
                      ([("div16 STA tt max_slew clk_div2", *row, "6")], 1)]:
        unmet = damage.unmet_copy(run_dir / "unmet.csv", rows_)
        assert check.cmd_sta(d, run_dir / "spec_tt.csv", unmet, "all_cells") == rc, rows_
    assert check.cmd_sta(d, run_dir / "spec_tt.csv", unmet, "no_such_block") == 2


# ---------------------------------------------------------------- the routed block (one run)

def test_all_cells_block_routes_and_passes_kit_drc_and_lvs(all_cells_run):
    """The block itself: ORFS on CideqTallSite, then the kit DRC and LVS of its merged GDS,
    check tall, the supplies by metal, STA at every corner; no kit tie cell among its cells."""
    assert_block_passes(all_cells_run, "all_cells", NETLIST)


@pytest.fixture(scope="module")
def routed(all_cells_run):
    """The session's all_cells run; its routing and STA step must have finished."""
    log = all_cells_run.stdout + all_cells_run.stderr
    assert DEF.is_file(), "no routed block:\n" + log[-3000:]
    assert all((STA_DIR / c / "done").exists() for c in spec.load(SPEC).corners), \
        "the STA step did not run:\n" + log[-3000:]
    return all_cells_run


def test_routed_instances_are_the_netlists(routed):
    """By name: every instance of all_cells.v, and besides them only the flow's taps and fill."""
    comp = DEF.read_text().split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    placed = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comp, re.M))
    want = {i.name: i.cell for i in _netlist().instances}
    assert {n: c for n, c in placed.items() if n in want} == want
    extra = Counter(c for n, c in placed.items() if n not in want)
    assert set(extra) <= set(ROW_ONLY), extra


def test_used_equals_spec(routed):
    problems, info = spec.check_used(spec.load(SPEC), STA_DIR, NETLIST)
    assert problems == [], "\n".join(info + problems)


@pytest.mark.parametrize("port", ["y_aux", "tie_hi", "tie_lo"])
def test_spec_without_a_port_row_fails(routed, run_dir, port):
    """A spec that says nothing of one of all_cells' own outputs fails against the run."""
    bad = run_dir / "spec.csv"
    bad.write_text("".join(r for r in SPEC.read_text().splitlines(True)
                           if not r.startswith(f"output_delay,{port},")))
    problems, _ = spec.check_used(spec.load(bad), STA_DIR, NETLIST)
    assert problems and all(f"output {port} has no output_delay row" in p for p in problems), problems


def test_sta_violations_are_the_unmet_rows(routed):
    """Every STA violation of the run is an "all_cells STA" row of issue 22 in tests/unmet.csv
    (with its slack), every such row a violation, and every check ran."""
    s = spec.load(SPEC)
    lines, violations, misses = check.sta_findings(STA_DIR, s, "all_cells")
    rows = check.sta_unmet(UNMET, "all_cells")
    assert misses == [], "\n".join(lines + misses)
    assert check.sta_unmet_problems(violations, rows, design="all_cells") == []
    with open(UNMET, newline="") as f:
        for r in csv.DictReader(f):
            if r["figure"].startswith("all_cells STA "):
                assert r["issue"] == "22", r
