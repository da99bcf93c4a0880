"""shared/cases/c-vss-open (issue 19): a supply rail of the routed block cut off from the power
grid must fail the block's sign-off, though the kit's LVS (the substrate joins every ptap) and
DRC pass it.  The sign-off step is `check.py supply` (run.sh step 6b): every placed cell's VDD
and VSS label joined to the block's pin of that name by metal and vias alone.

Damaged copies of each routed block's final GDS (tests/cases/damage_supply.py), hierarchy kept:
every via stack of one rail removed (the case; VSS and VDD), the same with one stack left (just
inside: still joined), and one logic cell's rail segment cut at both ends (VSS and VDD; on a rail
between two rows the segment takes in the other row's cells up to a common cell edge)."""
import subprocess
import sys
from pathlib import Path

import pytest

import damage_supply as dmg

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-vss-open"
CHECK = ROOT / "flow" / "div16" / "check.py"
BLOCKS = {d: ROOT / "build" / "run" / "flow" / d / "results" / "ihp-sg13g2" / d / "base" / "6_final.gds"
          for d in ("div16", "all_cells")}          # every routed block (issue 22 added all_cells)
sys.path.insert(0, str(CHECK.parent))
import check  # noqa: E402  (flow/div16/check.py)


@pytest.fixture(scope="module")
def routed(div16_run, all_cells_run):
    for run in (div16_run, all_cells_run):
        assert run.returncode == 0, (run.stdout + run.stderr)[-3000:]
    for gds in BLOCKS.values():
        assert gds.is_file(), gds
    return BLOCKS


def _signoff(gds, top):
    """The block sign-off's supply step as run.sh runs it: (exit code, output)."""
    out = subprocess.run([sys.executable, str(CHECK), "supply", str(gds), top], capture_output=True,
                         text=True)
    return out.returncode, out.stdout


def _named(cells):
    return ", ".join(f"{m} at ({x / 1000:.2f}, {y / 1000:.2f})" for m, (x, y) in sorted(cells))


@pytest.mark.parametrize("top", sorted(BLOCKS))
def test_routed_block_passes(routed, top):
    rc, out = _signoff(routed[top], top)
    assert rc == 0 and "supply: 0 problem(s)" in out, out


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
@pytest.mark.parametrize("top", sorted(BLOCKS))
def test_rail_cut_off_from_the_grid_fails(routed, tmp_path, top, supply):
    """The case: every via stack between the lowest `supply` rail and the straps removed.  One
    problem, naming exactly the cells on that rail (VSS on div16: the 15 vias of ROW_0)."""
    gds, info = dmg.rail_cut_off(routed[top], tmp_path / "cut.gds", top, supply)
    assert info["removed"] and info["cells"]
    rc, out = _signoff(gds, top)
    problems = [ln for ln in out.splitlines() if ln.startswith("supply: ") and "problem(s)" not in ln]
    assert rc == 1 and len(problems) == 1, out
    assert problems[0].endswith(f"not joined to the block's {supply} pin: {_named(info['cells'])}"), out


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
@pytest.mark.parametrize("top", sorted(BLOCKS))
def test_one_stack_left_still_joins_the_rail(routed, tmp_path, top, supply):
    gds, info = dmg.rail_cut_off(routed[top], tmp_path / "cut1.gds", top, supply, keep=1)
    assert info["removed"]
    rc, out = _signoff(gds, top)
    assert rc == 0 and "supply: 0 problem(s)" in out, out


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
@pytest.mark.parametrize("top", sorted(BLOCKS))
def test_one_cell_cut_off_fails(routed, tmp_path, top, supply):
    """One logic cell's rail cut off (the issue's u_msr4 case) on whatever rail the placement
    gives it: on an edge rail of the core its own segment, on a rail between rows the shortest
    segment whose ends are cell edges in both rows (damage_supply.rail_span).  One problem,
    naming exactly the cells in the segment, the logic cell among them."""
    gds, info = dmg.cell_cut_off(routed[top], tmp_path / "cell.gds", None, top, supply)
    assert any(not m.startswith(("cideq_fill", "cideq_tap")) for m, _ in info["cells"]), info
    rc, out = _signoff(gds, top)
    problems = [ln for ln in out.splitlines() if ln.startswith("supply: ") and "problem(s)" not in ln]
    assert rc == 1 and len(problems) == 1, out
    assert problems[0].endswith(f"{len(info['cells'])} cell(s) on a metal net not joined to the "
                                f"block's {supply} pin: {_named(info['cells'])}"), out


def test_missing_pin_and_short_are_problems(tmp_path):
    """A block without a VSS pin label, and one whose VDD and VSS pins are one net."""
    import klayout.db as db
    from cideq.rules import Rules
    R = Rules()
    ly = db.Layout()
    top = ly.create_cell("blk")
    m4, t4 = ly.layer(*R.layer("Metal4")), ly.layer(*R.layer("Metal4.text"))
    top.shapes(m4).insert(db.Box(0, 0, 1000, 200))
    top.shapes(t4).insert(db.Text("VDD", db.Trans(100, 100)))
    p = tmp_path / "blk.gds"
    ly.write(str(p))
    problems, _ = check.supply_opens(p, "blk")
    assert any("no VSS pin" in x for x in problems)
    top.shapes(t4).insert(db.Text("VSS", db.Trans(900, 100)))
    ly.write(str(p))
    problems, _ = check.supply_opens(p, "blk")
    assert any("one metal net (short)" in x for x in problems)


def test_rail_span_ends_on_cell_edges_of_every_row():
    """damage_supply.rail_span: a cell alone on an edge rail keeps its own span; on a rail
    between two rows the span grows over the cells that straddle an end, on either row, until
    both ends are cell edges in both rows."""
    import klayout.db as db
    below = [(None, db.Box(0, 0, 400, 100)), (None, db.Box(400, 0, 1000, 100)),
             (None, db.Box(1000, 0, 1400, 100))]
    assert dmg.rail_span(below, 400, 1000) == (400, 1000)
    above = [(None, db.Box(0, 100, 600, 200)), (None, db.Box(600, 100, 1000, 200)),
             (None, db.Box(1000, 100, 1400, 200))]
    assert dmg.rail_span(below + above, 400, 1000) == (0, 1000)
    assert dmg.rail_span(below + above, 1000, 1400) == (1000, 1400)
    stagger = [(None, db.Box(0, 100, 200, 200)), (None, db.Box(200, 100, 1200, 200)),
               (None, db.Box(1200, 100, 1400, 200))]
    assert dmg.rail_span(below + stagger, 400, 1000) == (0, 1400)
