"""cideq check tall on a block (top cell placing library cells, as the routed div16):
clean on intact blocks, tall.d on every damaged one, the limit exact to the site."""
import klayout.rdb as rdb
import pytest

import damage_block
from cideq.checks import tall


def items(lyrdb):
    """[(category, cell, DBox of the marker)] of a report."""
    db = rdb.ReportDatabase()
    db.load(str(lyrdb))
    out = []
    for it in db.each_item():
        boxes = [v.box() if v.is_box() else v.polygon().bbox() for v in it.each_value()
                 if v.is_box() or v.is_polygon()]
        for b in boxes or [None]:
            out.append((db.category_by_id(it.category_id()).name(), db.cell_by_id(it.cell_id()).name(), b))
    return out


@pytest.mark.parametrize("case", ["tap_gap", "tap_deleted", "no_taps", "well_without_ntap"])
def test_damaged_block_is_caught_by_tall_d_only(lib_gds, run_dir, case):
    make = getattr(damage_block, case)
    ok, _ = make(lib_gds, run_dir / f"{case}_ok.gds", damage=False)
    bad, top = make(lib_gds, run_dir / f"{case}.gds", damage=True)
    assert tall.run(ok, report=run_dir / "ok.lyrdb") == 0
    assert tall.run(bad, report=run_dir / "bad.lyrdb") > 0
    found = items(run_dir / "bad.lyrdb")
    assert {(rule, cell) for rule, cell, _ in found} == {("tall.d", top)}


def test_gap_limit_is_exact_to_the_site(lib_gds, run_dir):
    """Taps GAP_MAX sites apart (edge to edge, 29.76 µm) pass; one site more (30.24 µm) with Activ
    across the middle fails: the flow's limit (flow/div16/tapcell.tcl) is the check's."""
    assert damage_block.GAP_MAX * damage_block.SITE <= 2 * damage_block.R.nm("tall.tap_distance")
    assert (damage_block.GAP_MAX + 1) * damage_block.SITE > 2 * damage_block.R.nm("tall.tap_distance")
    ok, _ = damage_block.tap_gap(lib_gds, run_dir / "ok.gds", damage=False)
    bad, _ = damage_block.tap_gap(lib_gds, run_dir / "bad.gds", damage=True)
    assert tall.run(ok, report=run_dir / "ok.lyrdb") == 0
    assert tall.run(bad, report=run_dir / "bad.lyrdb") > 0


def test_ntap_counts_in_its_own_nwell_only(lib_gds, run_dir):
    """Rows 0-1 without taps: their PMOS are flagged although row 2's ntaps are nearer than
    tall.tap_distance in a straight line (another NWell); their NMOS are not (substrate)."""
    bad, _ = damage_block.well_without_ntap(lib_gds, run_dir / "bad.gds", damage=True)
    assert tall.run(bad, report=run_dir / "bad.lyrdb") > 0
    ys = [(b.bottom, b.top) for _, _, b in items(run_dir / "bad.lyrdb")]
    h = damage_block.H / 1000
    # P+ Activ of rows 0-1 lies between the two rows' PMOS bands, around the shared VDD rail at y = H
    assert ys and all(0.4 * h <= lo and hi <= 1.6 * h for lo, hi in ys), ys


def test_block_places_cells_checked_once_each(lib_gds, run_dir, capsys):
    ok, top = damage_block.tap_deleted(lib_gds, run_dir / "ok.gds", damage=False)
    assert tall.run(ok, report=run_dir / "ok.lyrdb") == 0
    out = capsys.readouterr().out
    assert f"{top}: block of 5 placed cell(s)" in out and "0 finding(s)" in out


def test_damaged_placed_cell_is_reported_under_its_name(lib_gds, run_dir):
    """A library cell broken inside a block is still caught by its own rule (here tall.c)."""
    import klayout.db as db
    import damage_tall
    ring, _ = damage_tall.ring_gap(lib_gds, run_dir / "ring.gds", damage=True)
    ok, top = damage_block.tap_deleted(lib_gds, run_dir / "ok.gds", damage=False)
    # swap the TSPC's geometry for the broken one, keep the block
    ly = db.Layout()
    ly.read(str(ok))
    broken = db.Layout()
    broken.read(str(ring))
    tspc = ly.cell("cideq_tspc_div2")
    src = broken.top_cells()[0]
    for li in broken.layer_indexes():
        info = broken.get_info(li)
        dst = ly.layer(info.layer, info.datatype)
        tspc.shapes(dst).clear()
        tspc.shapes(dst).insert(src.shapes(li))
    p = run_dir / "block_ring_gap.gds"
    ly.write(str(p))
    assert tall.run(p, report=run_dir / "bad.lyrdb") > 0
    assert {(r, c) for r, c, _ in items(run_dir / "bad.lyrdb")} == {("tall.c", "cideq_tspc_div2")}


# ---------------------------------------------------------------- placement and taps at their limits (issue 7)
@pytest.mark.parametrize("case", sorted(damage_block.CASES))
def test_block_rule_at_its_limit(lib_gds, run_dir, case):
    """As test_check_tall.test_rule_at_its_limit, on blocks of placed cells."""
    rule, make, also = damage_block.CASES[case]
    inside, _ = make(lib_gds, run_dir / "inside.gds", damage=False)
    past, _ = make(lib_gds, run_dir / "past.gds", damage=True)
    assert tall.run(inside, report=run_dir / "inside.lyrdb", quiet=True) == {}
    got = tall.run(past, report=run_dir / "past.lyrdb", quiet=True)
    assert rule in got and set(got) - {rule} <= also, got


def test_rows_not_mirrored_are_flagged_on_their_shared_rail(lib_gds, run_dir):
    """Two R0 rows: tall.b marks the rail they share (y = tall.height), as one rail for VDD and VSS."""
    _, make, _ = damage_block.CASES["b_rows_not_mirrored"]
    bad, top = make(lib_gds, run_dir / "bad.gds", damage=True)
    tall.run(bad, report=run_dir / "bad.lyrdb")
    rails = [b for rule, cell, b in items(run_dir / "bad.lyrdb") if rule == "tall.b"]
    h, hw = damage_block.H / 1000, damage_block.R("tall.rail_width") / 2
    assert rails and all(abs(b.bottom - (h - hw)) < 1e-6 and abs(b.top - (h + hw)) < 1e-6 for b in rails), rails


def test_tap_distance_marker_is_the_far_activ(lib_gds, run_dir):
    """Past the limit by one grid step, the marker is that last grid step of Activ."""
    for case in ("d_ptap_distance_left", "d_ntap_distance_right"):
        _, make, _ = damage_block.CASES[case]
        bad, _ = make(lib_gds, run_dir / "bad.gds", damage=True)
        tall.run(bad, report=run_dir / "bad.lyrdb")
        (b,) = [b for rule, _, b in items(run_dir / "bad.lyrdb") if rule == "tall.d"]
        assert round((b.right - b.left) * 1000) == damage_block.GRID, (case, b)


_CELLS = ["cideq_fill_1", "cideq_inv_1", "cideq_tap", "cideq_tspc_div2", "cideq_tspc_div2_2",
          "cideq_tspc_div23", "cideq_msr_div2", "cideq_buf_4",
          "cideq_buf_16"]      # with every cell of the div16 block


@pytest.mark.parametrize("flat", [False, True], ids=["block", "flat"])
def test_abutted_pairs_are_clean(lib_gds, run_dir, flat):
    """Every ordered pair of library cells abutted between taps, in rows R0 and MX, the second cell
    of each pair mirrored about its vertical axis (MY, R180): nothing is found, placed or flattened."""
    import klayout.db as db
    for a in _CELLS:
        for b in _CELLS:
            rows = [["cideq_tap", a, (b, "MY", 0, 0), "cideq_tap"],
                    ["cideq_tap", a, (b, "R180", 0, 0), "cideq_tap"]]
            p, top = damage_block.block(lib_gds, run_dir / "pair.gds", f"pair_{a}_{b}", rows)
            if flat:
                ly = db.Layout()
                ly.read(str(p))
                ly.cell(top).flatten(-1, True)
                ly.write(str(p))
            assert tall.run(p, report=run_dir / "pair.lyrdb", quiet=True) == {}, (a, b)
