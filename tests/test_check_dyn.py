"""cideq check dyn (issue 9): the switch-level rule, the coupling geometry, the library, the damaged
copies at the limit (tests/cases/damage_dyn.py) and the command line."""
import hashlib
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import damage_dyn
import damage_plumbing
from cideq.checks import dyn, netlist, switch
from cideq.checks.base import BadInput, Layers, load
from cideq.rules import Rules

R = Rules()
N, P, S = switch.N, switch.P, switch.Switch
SUP = {"VDD": 1, "VSS": 0}
STATIC = ("cideq_buf_1", "cideq_buf_16", "cideq_buf_4", "cideq_fill_1", "cideq_inv_1", "cideq_msr_div2",
          "cideq_tap", "cideq_tiehi", "cideq_tielo")
TSPC = ("cideq_tspc_div2", "cideq_tspc_div2_2")
DIV23 = "cideq_tspc_div23"      # two TSPC flip-flops: A1, B1, S1 and A2, B2, S2 (cdl names)


# ---------------------------------------------------------------- the switch-level rule
def tspc():
    """cdl/cideq_tspc_div2.cdl as switches."""
    return [S(P, "QB", "VDD", "n1"), S(P, "CK", "n1", "A"), S(N, "QB", "A", "VSS"),
            S(P, "CK", "VDD", "B"), S(N, "CK", "B", "n2"), S(N, "A", "n2", "VSS"),
            S(P, "B", "VDD", "QB"), S(N, "CK", "QB", "n3"), S(N, "B", "n3", "VSS"),
            S(P, "QB", "VDD", "Q"), S(N, "QB", "Q", "VSS")]


def tg_latch():
    """A transmission-gate latch held through its feedback inverter while CK is low, with a local
    inverted clock ckb (the slave of cideq_msr_div2).  Its input gate is driven inside the cell:
    a labelled net on a channel is the cell's output (an input drives gates only)."""
    return [S(N, "CK", "ckb", "VSS"), S(P, "CK", "ckb", "VDD"),
            S(N, "Din", "D", "VSS"), S(P, "Din", "D", "VDD"),         # D = !Din
            S(N, "CK", "D", "c"), S(P, "ckb", "D", "c"),              # input gate, CK high
            S(N, "c", "sd", "VSS"), S(P, "c", "sd", "VDD"),           # sd = !c
            S(N, "sd", "e", "VSS"), S(P, "sd", "e", "VDD"),           # e = !sd
            S(N, "ckb", "e", "c"), S(P, "CK", "e", "c"),              # feedback gate, CK low
            S(N, "c", "Q", "VSS"), S(P, "c", "Q", "VDD")]


def test_tspc_nodes_phases_levels_and_exposure():
    an = switch.analyse(tspc(), SUP, {"CK"}, ["CK", "Q", "VDD", "VSS"])
    assert an.dynamic == {"A": ["CK high"], "B": ["CK high"], "QB": ["CK low"]}
    # A floats in CK high only with QB = 0, which CK low turned into A = 1; B is precharged to 1
    assert an.levels == {"A": {"CK high": {1}}, "B": {"CK high": {1}}, "QB": {"CK low": {0, 1}}}
    assert an.follows == {"CK"}
    assert [n for n in an.dynamic if an.exposed(n, "CK")] == ["QB"]
    # a net that follows the clock (a buffered clock) exposes every dynamic node
    assert all(an.exposed(n, "ckb") for n in an.dynamic)


def test_latch_held_through_its_feedback_is_static():
    an = switch.analyse(tg_latch(), SUP, {"CK"}, ["CK", "Din", "Q", "VDD", "VSS"])
    assert an.dynamic == {}
    assert an.follows == {"CK", "ckb"}
    # without its feedback gate the latch node floats while CK is low, at either level
    open_loop = [s for s in tg_latch() if (s.a, s.b) != ("e", "c")]
    an = switch.analyse(open_loop, SUP, {"CK"}, ["CK", "Din", "Q", "VDD", "VSS"])
    assert an.dynamic == {"c": ["CK low"]} and an.levels["c"] == {"CK low": {0, 1}}


def test_diode_connected_and_supply_gated_devices():
    tie = [S(N, "n1", "n1", "VSS"), S(P, "n1", "VDD", "HI")]           # cideq_tiehi
    assert switch.analyse(tie, SUP, set(), ["HI", "VDD", "VSS"]).dynamic == {}
    # a leaker (gate and source on VSS) never conducts: it holds no node
    leaker = tspc()[:2] + [S(N, "VSS", "A", "VSS")] + tspc()[3:]
    an = switch.analyse(leaker, SUP, {"CK"}, ["CK", "Q", "VDD", "VSS"])
    assert an.dynamic["A"] == ["CK low", "CK high"]
    # an NMOS gated by VDD always conducts
    pulled = [S(N, "VDD", "x", "VSS"), S(N, "x", "y", "VSS"), S(P, "x", "VDD", "y")]
    assert switch.analyse(pulled, SUP, set(), ["y", "VDD", "VSS"]).dynamic == {}


def test_gate_with_nothing_driving_it_floats_at_any_level():
    cells = [S(N, "g", "y", "VSS"), S(P, "g", "VDD", "y")]               # g: its contact removed
    an = switch.analyse(cells, SUP, {"CK"}, ["y", "VDD", "VSS", "CK"])
    assert an.dynamic == {"g": ["CK low", "CK high"]}
    assert an.levels["g"] == {"CK low": {None}, "CK high": {None}} and an.exposed("g", "CK")
    # a labelled net on no channel is an input: held by its driver
    assert switch.analyse(cells, SUP, {"CK"}, ["g", "y", "VDD", "VSS", "CK"]).dynamic == {}


# ---------------------------------------------------------------- coupling geometry (table only)
def _reg(*boxes):
    return db.Region([db.Box(*b) for b in boxes]).merged()


def test_facing_edges_counted_within_the_halo_only():
    halo, grid = R.nm("PEX.sidehalo"), R.nm("grid")
    node = _reg((0, 0, 10000, 160))
    for gap, runs in ((halo - grid, 1), (halo, 0)):
        ck = _reg((0, 160 + gap, 10000, 320 + gap))
        found = dyn.beside(R, "Metal1", node, {"CK": ck}, db.Region())
        assert len(found.get("CK", [])) == runs, gap
    ck = _reg((0, 340, 10000, 500))
    (run,) = dyn.beside(R, "Metal1", node, {"CK": ck}, db.Region())["CK"]
    want = R("PEX.Metal1.sidewall") * 10.0 / (0.18 + R("PEX.Metal1.sidewall_offset")) * 1e-3
    assert run.cc == pytest.approx(want, rel=1e-12)
    assert run.shape.bbox() == db.Box(0, 160, 10000, 340)


def test_a_shape_between_shields_the_stretch_it_spans():
    node, ck = _reg((0, 0, 10000, 160)), _reg((0, 1000, 10000, 1160))
    full = dyn.beside(R, "Metal1", node, {"CK": ck}, db.Region())["CK"][0].cc
    for wall, left in (((2000, 400, 5000, 560), 7000), ((-500, 400, 10500, 560), 0),
                       ((9995, 400, 12000, 560), 9995)):
        got = dyn.beside(R, "Metal1", node, {"CK": ck}, _reg(wall)).get("CK", [])
        assert sum(r.cc for r in got) == pytest.approx(full * left / 10000, rel=1e-12), wall


def test_overlap_is_a_parallel_plate_of_adjacent_layers():
    empty = {l: db.Region() for l in netlist.CONDUCTORS}
    node = dict(empty, Metal1=_reg((0, 0, 3000, 1000)))
    ck = dict(empty, Metal2=_reg((1000, 500, 9000, 700)))
    (run,) = dyn.over(R, "Metal2", "Metal1", node, ck)
    assert run.cc == pytest.approx(R("PEX.Metal2/Metal1.overlap") * 2.0 * 0.2 * 1e-3, rel=1e-12)
    assert run.shape.bbox() == db.Box(1000, 500, 3000, 700)
    assert dyn.over(R, "Metal2", "Metal1", dict(empty, Metal2=node["Metal1"]), ck) == []


# ---------------------------------------------------------------- the library
def _results(gds, cell=None, tmp=None):
    out = []
    n = dyn.run(gds, cell, tmp / f"{cell or 'lib'}.dyn.lyrdb", quiet=True, results=out)
    return n, {r.name: r for r in out}


def test_library_clean_static_cells_without_dynamic_nodes(lib_gds, run_dir):
    n, res = _results(lib_gds, tmp=run_dir)
    assert n == {} and set(res) == set(STATIC) | set(TSPC) | {DIV23}
    for cell in STATIC:
        assert res[cell].dynamic == {} and dyn.summary(res[cell]) == f"{cell}: no dynamic node"
    for cell in TSPC:
        r = res[cell]
        named = {r.name_of(k): v for k, v in r.dynamic.items()}
        assert named == {"A": ["CK high"], "B": ["CK high"], "QB": ["CK low"]}, cell
        assert [r.name_of(c.node) for c in r.couplings] == ["QB"]
        assert all(c.ratio < R("dyn.ratio_limit") for c in r.couplings)
    r = res[DIV23]
    assert {r.name_of(k): v for k, v in r.dynamic.items()} == {
        n: ["CK high"] for n in ("A1", "B1", "A2", "B2")} | {"S1": ["CK low"], "S2": ["CK low"]}
    assert all(c.ratio < R("dyn.ratio_limit") for c in r.couplings)
    for cell in STATIC + TSPC + (DIV23,):           # every cell of lib.gds checked one by one
        assert _results(lib_gds, cell, run_dir)[0] == {}, cell


def test_kit_cells_static_but_for_tristate_outputs(kit_root):
    """The kit's own cells, drawn by others, each with its clock: every flip-flop, latch and mux has
    no dynamic node (pass-gate data pins are inputs; an inverted select is not free against its
    select); a tristate output floats while disabled, at either level."""
    ly = load(kit_root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", R)
    clocks = {"sg13g2_dfrbp_1": "CLK", "sg13g2_sdfbbp_1": "CLK", "sg13g2_dlhq_1": "GATE",
              "sg13g2_dllrq_1": "GATE_N", "sg13g2_mux2_1": "CK", "sg13g2_mux4_1": "CK"}
    for cell, clk in clocks.items():
        assert dyn.analyse_cell(ly, ly.cell(cell), R, clk).dynamic == {}, cell
    res = dyn.analyse_cell(ly, ly.cell("sg13g2_ebufn_2"), R, "TE_B")
    assert {res.name_of(n): p for n, p in res.dynamic.items()} == {"Z": ["TE_B high"]}
    with pytest.raises(BadInput, match="sg13g2_ebufn_2: dynamic node.s. Z but no net labelled CK"):
        dyn.analyse_cell(ly, ly.cell("sg13g2_ebufn_2"), R, "CK")


def test_unexposed_node_above_the_ratio_is_no_finding(lib_gds, run_dir):
    """A of cideq_tspc_div2 runs beside CK past the limit's ratio, but the rising edge only pushes it
    past VDD, where CK low left it: no finding.  (The limit's bench: its push is bled back.)"""
    ly = load(lib_gds, R)
    cell = ly.cell("cideq_tspc_div2")
    res = dyn.analyse_cell(ly, cell, R, every_node=True)
    ex = netlist.extract(ly, cell, R)
    a = next(k for k, v in ex.names.items() if v == "A")
    (cp,) = dyn.couplings(ex, Layers(ly, cell, R), R, a, ["CK"])
    cp.c_node = res.c_par[a] + res.c_dev[a]
    assert cp.ratio > R("dyn.ratio_limit"), cp.ratio
    assert not res.analysis.exposed(a, "CK")
    assert dyn.run(lib_gds, "cideq_tspc_div2", run_dir / "a.lyrdb", quiet=True) == {}


def test_limit_is_the_bench_s(lib_gds, run_dir):
    """dyn.ratio_limit confirmed by its bench (bench/dyn_limit.py) by a bracket: at the limit no
    dynamic node of the library moves by more than dyn.fraction of VDD at ss 125 °C; one step of
    the row's last decimal more, one does (the limit is rounded down, not loosened)."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import dyn_limit as bench
    limit, vdd = R("dyn.ratio_limit"), bench.divbench.CORNERS[bench.CORNER][1]
    level, step = R("dyn.fraction") * vdd, 10 ** -len(R.text("dyn.ratio_limit").split(".")[1])
    ly = load(lib_gds, R)
    beyond = []
    for cell in TSPC:
        res = dyn.analyse_cell(ly, ly.cell(cell), R, run_dir=run_dir / cell, every_node=True)
        for node in res.dynamic:
            at, past = bench.measure(res, node, [limit, limit + step], run_dir, vdd, "bracket")
            assert at <= level, (cell, res.name_of(node), at)
            beyond.append(past)
    assert max(beyond) > level, beyond


# ---------------------------------------------------------------- damaged copies at the limit
def items(lyrdb):
    r = rdb.ReportDatabase()
    r.load(str(lyrdb))
    out = []
    for it in r.each_item():
        vals = list(it.each_value())
        shapes = [v.polygon() if v.is_polygon() else v.box() for v in vals if v.is_polygon() or v.is_box()]
        out.append((r.category_by_id(it.category_id()).name(), r.cell_by_id(it.cell_id()).name(),
                    [v.string() for v in vals if v.is_string()], shapes))
    return out


@pytest.mark.parametrize("case", damage_dyn.CASES)
def test_clock_run_at_the_limit(lib_gds, run_dir, case):
    """The longest CK run the check passes is clean; one grid step longer is one dyn.a finding
    whose marker covers the run and whose text names CK, QB and the ratio against the limit."""
    inside = damage_dyn.limit_run(lib_gds, run_dir, case)
    ok, _ = damage_dyn.tspc_with_run(lib_gds, run_dir / "inside.gds", case, inside)
    bad, top = damage_dyn.tspc_with_run(lib_gds, run_dir / "past.gds", case, inside + damage_dyn.GRID)
    assert dyn.run(ok, report=run_dir / "inside.lyrdb", quiet=True) == {}
    assert dyn.run(bad, report=run_dir / "past.lyrdb", quiet=True) == {"dyn.a": 1}
    ((rule, cell, notes, shapes),) = items(run_dir / "past.lyrdb")
    assert (rule, cell) == ("dyn.a", top)
    assert notes[0].startswith("CK / QB: Cc / C(node) = ") and f"> {R.text('dyn.ratio_limit')}" in notes[0]
    covered = db.Region([db.Polygon(s.to_itype(0.001)) if isinstance(s, db.DPolygon) else
                         db.Box(s.to_itype(0.001)) for s in shapes])
    gap = db.Region(damage_dyn.run_gap(case, inside + damage_dyn.GRID))
    assert (gap - covered).is_empty(), case
    assert damage_dyn.ratio(ok)[0] <= R("dyn.ratio_limit") < damage_dyn.ratio(bad)[0]


@pytest.mark.parametrize("case,layer", [("beside_above", "Metal1"), ("over", "Metal2/Metal1"),
                                        ("under", "Metal2/Metal1")])
def test_a_longer_run_adds_the_table_s_capacitance(lib_gds, run_dir, case, layer):
    """Cc grows with CK's run exactly as the table's model says (sidewall c / (s + offset) per µm,
    overlap c × 1 µm per µm); C(node) grows by about as much in Magic's extraction."""
    def coupling(run):
        p, _ = damage_dyn.tspc_with_run(lib_gds, run_dir / f"{run}.gds", case, run)
        r, res = damage_dyn.ratio(p)
        (c,) = [c for c in res.couplings if res.name_of(c.node) == "QB"]
        return c, res.c_par[c.node]
    (c1, p1), (c2, p2) = coupling(4000), coupling(6000)
    if layer == "Metal1":
        per_um = R("PEX.Metal1.sidewall") / (R("M1.b") + R("PEX.Metal1.sidewall_offset")) * 1e-3
    else:
        per_um = R(f"PEX.{layer}.overlap") * 1.0 * 1e-3
    assert c2.cc - c1.cc == pytest.approx(2.0 * per_um, rel=1e-9)
    assert p2 - p1 == pytest.approx(2.0 * per_um, rel=0.5)        # Magic: coupling and fringe


# ---------------------------------------------------------------- command line
def cideq(*argv):
    return subprocess.run([sys.executable, "-m", "cideq.cli", *map(str, argv)], capture_output=True,
                          text=True)


def digest(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_exit_codes_report_beside_the_gds(lib_gds, run_dir):
    gds = damage_plumbing.gds_named(lib_gds, run_dir / "lib.gds")
    before = digest(gds)
    out = cideq("check", "dyn", gds)
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert (run_dir / "lib.dyn.lyrdb").is_file() and items(run_dir / "lib.dyn.lyrdb") == []
    assert "cideq_tspc_div2: dynamic nodes A (CK high, floats at 1: not exposed to CK)" in out.stdout
    assert "cideq_msr_div2: no dynamic node" in out.stdout
    inside = damage_dyn.limit_run(lib_gds, run_dir, "beside_above")
    bad, _ = damage_dyn.tspc_with_run(lib_gds, run_dir / "bad.gds", "beside_above", inside + damage_dyn.GRID)
    out = cideq("check", "dyn", bad, "--clk", "CK", "--report", run_dir / "sub" / "bad.lyrdb")
    assert out.returncode == 1 and out.stderr == "" and "dyn.a: 1" in out.stdout, out.stdout + out.stderr
    assert digest(gds) == before


def test_bad_input_exits_2_with_one_line(lib_gds, run_dir):
    gds = damage_plumbing.gds_named(lib_gds, run_dir / "in.gds")
    foreign = damage_plumbing.foreign(lib_gds, run_dir / "foreign.gds", [(250, 0)])
    (run_dir / "plain").write_text("x\n")
    cases = [(["check", "dyn", run_dir / "missing.gds"], "no such GDS"),
             (["check", "dyn", gds, "--cell", "no_such_cell"], "no cell named no_such_cell"),
             (["check", "dyn", foreign], "250/0 (not a layer of sg13g2.lyp)"),
             (["check", "dyn", gds, "--report", gds], "must end in .lyrdb"),
             (["check", "dyn", gds, "--report", run_dir / "plain" / "r.lyrdb"], "is not a folder"),
             (["check", "dyn", gds, "--clk", "CLK", "--report", run_dir / "r.lyrdb"],
              "cideq_tspc_div2: dynamic node(s) A, B, QB but no net labelled CLK")]
    before = {p: digest(p) for p in (gds, foreign)}
    for argv, says in cases:
        out = cideq(*argv)
        lines = out.stderr.splitlines()
        assert out.returncode == 2 and len(lines) == 1 and says in lines[0], (argv, out.stderr)
    assert {p: digest(p) for p in (gds, foreign)} == before
    assert not (run_dir / "r.lyrdb").exists()


def test_no_kit_is_reported(monkeypatch, lib_gds, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    out = subprocess.run([sys.executable, "-m", "cideq.cli", "check", "dyn", str(lib_gds), "--report",
                          str(tmp_path / "r.lyrdb")], capture_output=True, text=True)
    assert out.returncode == 2 and out.stderr.startswith("cideq: nokit"), out.stderr


def test_clock_named_by_clk(lib_gds, run_dir):
    """The TSPC with its clock labelled CLK: refused without --clk CLK (bad input), clean with it."""
    ly = load(lib_gds, R)
    cell = ly.cell("cideq_tspc_div2")
    for c in [c for c in ly.top_cells() if c.name != cell.name]:
        c.prune_cell()
    li = ly.find_layer(*R.layer("Metal1.text"))
    for s in list(cell.shapes(li).each()):
        if s.is_text() and s.text_string == "CK":
            s.text_string = "CLK"
    p = run_dir / "clk.gds"
    ly.write(str(p))
    with pytest.raises(BadInput, match="no net labelled CK: name its clock net with --clk"):
        dyn.run(p, report=run_dir / "a.lyrdb", quiet=True)
    assert dyn.run(p, report=run_dir / "b.lyrdb", quiet=True, clk="CLK") == {}
