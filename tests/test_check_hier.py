"""cideq check tall reads the hierarchy (issue 7): a block's masters are checked once each, the
placement rules on the whole placement, and the findings are those of a flat run of the same
layout.  Growth is measured by counts (checks of masters, pins tested per label), not by time."""
from collections import Counter

import klayout.db as db
import pytest

import arrays
from cideq.checks import hier, tall

# one ring cut in one divider; the left tap of rows 0 and 1 (one NWell, one tap strip) removed
DAMAGE = dict(ring_cut={(1, 2)}, tap_removed={(0, 0), (1, 0)})


def markers(lyrdb):
    """{rule: sorted [bbox in top-cell dbu]} and {rule: Region} of a report, master markers
    placed on every placement (hier.expand)."""
    boxes, regions = {}, {}
    for rule, _, poly in hier.expand(lyrdb):
        p = poly.to_itype(0.001)
        boxes.setdefault(rule, []).append(p.bbox())
        regions.setdefault(rule, db.Region()).insert(p)
    return {r: sorted(b, key=lambda b: (b.left, b.bottom, b.right, b.top)) for r, b in boxes.items()}, regions


def fresh_stats():
    for k in hier.STATS:
        hier.STATS[k] = 0


def count_master_checks(monkeypatch):
    """Count calls of tall.check_cell (the per-master rule set) by cell name."""
    calls = Counter()
    real = tall.check_cell

    def counted(ly, cell, *a, **k):
        calls[cell.name] += 1
        return real(ly, cell, *a, **k)

    monkeypatch.setattr(tall, "check_cell", counted)
    return calls


def test_tspc_array_is_clean_and_keeps_the_tap_policy(lib_gds, run_dir):
    """The 40 × 40 array of the benchmark: clean in check tall, taps at most GAP_MAX sites apart,
    rows alternating R0 / MX."""
    gds, top = arrays.tspc_array(40, 40, run_dir / "a40.gds", lib_gds)
    assert tall.run(gds, report=run_dir / "a40.lyrdb", quiet=True) == {}
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    bnd = ly.layer(*arrays.R.layer("prBoundary.boundary"))
    rows = {}
    for inst in t.each_inst():
        b = inst.cell.bbox_per_layer(bnd).transformed(inst.trans)
        rows.setdefault(b.bottom // arrays.H, []).append((b.left, b.right, inst.cell.name, inst.trans.is_mirror()))
    assert sorted(rows) == list(range(40))
    for r, row in rows.items():
        row.sort()
        assert sum(1 for *_, n, _m in row if n == arrays.DIV) == 40
        assert all(m == (r % 2 == 1) for *_, m in row)
        taps = [(lo, hi) for lo, hi, n, _ in row if n == arrays.TAP]
        assert taps[0][0] == 0 and taps[-1][1] == row[-1][1]
        assert all(b[0] - a[1] <= arrays.GAP_MAX * arrays.SITE for a, b in zip(taps, taps[1:]))


def test_hierarchical_and_flat_runs_find_the_same(lib_gds, run_dir):
    """Damaged 4 × 4 array: the hierarchical run (masters once, tall.d on the placement) and a run
    of a flattened copy report the same rules, counts and marker boxes in top-cell coordinates."""
    gds, top = arrays.tspc_array(4, 4, run_dir / "d.gds", lib_gds, **DAMAGE)
    flat, _ = arrays.flattened(gds, run_dir / "d_flat.gds")
    h = tall.run(gds, report=run_dir / "h.lyrdb", quiet=True)
    f = tall.run(flat, report=run_dir / "f.lyrdb", quiet=True)
    assert h == f and set(h) == {"tall.c", "tall.d"}, (h, f)
    hb, hr = markers(run_dir / "h.lyrdb")
    fb, fr = markers(run_dir / "f.lyrdb")
    assert hb == fb
    assert all((hr[r] ^ fr[r]).is_empty() for r in hr)
    # the ring finding is the master's, shown on its one placement (row 1 is MX: y mirrored)
    cells = {(rule, cell) for rule, cell, _ in hier.expand(run_dir / "h.lyrdb")}
    assert cells == {("tall.c", arrays.DIV + "_ringcut"), ("tall.d", top)}


def test_master_finding_is_shown_on_every_placement(lib_gds, run_dir):
    """The cut master placed twice: found once on the master (counted once), shown on both
    placements: the expanded markers are the flat run's."""
    gds, _ = arrays.tspc_array(4, 4, run_dir / "d2.gds", lib_gds, ring_cut={(0, 0), (3, 3)})
    flat, _ = arrays.flattened(gds, run_dir / "d2_flat.gds")
    h = tall.run(gds, report=run_dir / "h.lyrdb", quiet=True)
    f = tall.run(flat, report=run_dir / "f.lyrdb", quiet=True)
    assert set(h) == set(f) == {"tall.c"} and 2 * h["tall.c"] == f["tall.c"]
    assert markers(run_dir / "h.lyrdb")[0] == markers(run_dir / "f.lyrdb")[0]


@pytest.mark.parametrize("n", [4, 8])
def test_each_master_checked_once_whatever_the_instance_count(lib_gds, run_dir, monkeypatch, n):
    """check_cell runs once per distinct master (divider, cut divider, tap, fill), not per
    instance; every placement is still seen (for the references and the placement rules)."""
    calls = count_master_checks(monkeypatch)
    fresh_stats()
    gds, top = arrays.tspc_array(n, n, run_dir / "d.gds", lib_gds, **DAMAGE)
    tall.run(gds, report=run_dir / "h.lyrdb", quiet=True)
    assert dict(calls) == {arrays.DIV: 1, arrays.DIV + "_ringcut": 1, arrays.TAP: 1, arrays.FILL: 1}
    ly = db.Layout()
    ly.read(str(gds))
    assert hier.STATS["placements"] == len(list(ly.cell(top).each_inst())) > n * n
    assert hier.STATS["masters_checked"] == 4
    assert hier.STATS["references"] == 1            # the cut master's finding, on its one placement


def labels_of(gds):
    """The label texts (x/25) of a flat GDS's top cell."""
    ly = db.Layout()
    ly.read(str(gds))
    (t,) = ly.top_cells()
    return sum(1 for li in ly.layer_indexes() if ly.get_info(li).datatype == 25
               for s in t.shapes(li).each() if s.is_text())


def test_flat_work_grows_with_the_instances(lib_gds, run_dir):
    """A flat cell (flattened arrays of 4×4, 8×8, 16×16; ×16 instances from first to last):
    tall.e looks each label up once and tests a bounded number of pins per label (the pins tested
    grow as the labels, where a scan of every pin per label grows as labels × pins); the tie
    growths (tall.c, tall.d) are computed once per distinct neighbourhood, however many ties."""
    seen = {}
    for n in (4, 8, 16):
        gds, _ = arrays.tspc_array(n, n, run_dir / f"a{n}.gds", lib_gds)
        flat, _ = arrays.flattened(gds, run_dir / f"f{n}.gds")
        fresh_stats()
        assert tall.run(flat, report=run_dir / f"f{n}.lyrdb", quiet=True) == {}
        seen[n] = dict(hier.STATS, labels=labels_of(flat))
    for s in seen.values():
        assert s["labels_looked_up"] == s["labels"], seen
        assert s["pin_tests"] <= 6 * s["labels"], seen
    assert seen[16]["labels"] >= 14 * seen[4]["labels"], seen
    assert seen[16]["pin_tests"] <= 17 * seen[4]["pin_tests"], seen
    assert seen[16]["pin_tests_max"] <= seen[8]["pin_tests_max"] + 1, seen
    assert seen[16]["groups"] > 9 * seen[4]["groups"], seen            # ties placed: many more
    assert seen[16]["growths"] == seen[8]["growths"] == seen[4]["growths"], seen   # grown: as many


def test_grown_inside_is_the_stepwise_loop(lib_gds, run_dir):
    """hier.grown_inside (grouped, cached, stopped at a fixed point) gives the region of the plain
    stepwise loop: on the damaged array's ties and wells, and on random Manhattan shapes with
    shifted copies, near neighbours and short growths."""
    import random
    from cideq.checks.base import Layers

    def loop(reg, inside, dist, step):
        out = reg & inside
        while dist > 0:
            out = out.sized(min(step, dist)) & inside
            dist -= step
        return out

    def same(a, b):
        return (a ^ b).is_empty() and sorted(map(str, a.merged().each())) == sorted(map(str, b.merged().each()))

    R = arrays.R
    gds, _ = arrays.tspc_array(4, 4, run_dir / "d.gds", lib_gds, **DAMAGE)
    flat, _ = arrays.flattened(gds, run_dir / "d_flat.gds")
    ly = db.Layout()
    ly.read(str(flat))
    L = Layers(ly, ly.top_cells()[0], R)
    cont = L["Cont"] & L.ptap
    cases = [(cont, L.ptap, R.nm("LU.d1"), R.nm("Act.b") // 2),
             (L.ntap, L["NWell"], R.nm("tall.tap_distance"), R.nm("NW.b") // 2)]
    rnd = random.Random(3)
    for _ in range(20):
        ins, seeds = db.Region(), db.Region()
        for _ in range(60):
            x, y = rnd.randrange(0, 20000, 5), rnd.randrange(0, 20000, 5)
            w, h = rnd.randrange(50, 3000, 5), rnd.randrange(50, 600, 5)
            ins.insert(db.Box(x, y, x + w, y + h))
            if rnd.random() < 0.5:
                ins.insert(db.Box(x, y, x + h, y + w))
            if rnd.random() < 0.4:
                seeds.insert(db.Box(x + 10, y + 10, x + 40, y + 40))
        ins = ins + ins.moved(30000, 0) + ins.moved(0, 30000)
        seeds = seeds + seeds.moved(30000, 0)
        cases += [(seeds, ins, d, s) for d, s in ((1000, 105), (600, 50), (3000, 310), (95, 105))]
    for reg, inside, dist, step in cases:
        assert same(hier.grown_inside(reg, inside, dist, step), loop(reg, inside, dist, step))


def test_pin_index_lists_what_the_scan_lists():
    """hier.PinIndex.holding(pt) is the old scan [p for p in pins if p.inside(pt) or
    p.bbox().contains(pt)], order included: on edges, corners, overlaps and one long shape."""
    import random
    rnd = random.Random(7)
    reg = db.Region()
    for _ in range(300):
        x, y = rnd.randrange(0, 40000, 5), rnd.randrange(0, 40000, 5)
        reg.insert(db.Box(x, y, x + rnd.randrange(5, 3000, 5), y + rnd.randrange(5, 3000, 5)))
    reg.insert(db.Polygon([db.Point(0, 0), db.Point(5000, 0), db.Point(0, 5000)]))   # triangle
    reg.insert(db.Box(100, 0, 400, 40_000_000))                # longer than the bucket limit
    idx = hier.PinIndex(reg)
    assert idx.large
    pts = [db.Point(rnd.randrange(-100, 41000, 5), rnd.randrange(-100, 41000, 5)) for _ in range(2000)]
    for p in list(reg.each())[:100]:
        b = p.bbox()
        pts += [b.p1, b.p2, db.Point(b.left, b.center().y), db.Point(b.center().x, b.top)]
    pts += [db.Point(4000, 4000), db.Point(2500, 2500), db.Point(250, 39_999_999)]
    for pt in pts:
        want = [p for p in reg.each() if p.inside(pt) or p.bbox().contains(pt)]
        assert idx.holding(pt) == want, pt
