"""The hierarchy of a checked layout: what `cideq check tall` runs on masters and what on the placement.

A block (a top cell placing library cells: called cells with their own prBoundary)
is checked in time linear in its placements:

- every cell-level rule once per master (tall.check_cell, called by
  tall.check_block for each master), never once per placement: a master placed
  1600 times is checked once, and once per run even when several tops place it;
- the placement rules (tall.placement: site grid and orientation of every
  placement; tall.d, the tap distance, which depends on where the cells stand)
  on the whole placement, with the placements read once (`placements`, KLayout's
  RecursiveInstanceIterator) and the geometry as KLayout Region operations: no
  Python loop over shapes × placements or shapes × labels;
- each master finding is tied to every placement of that master in the report:
  the .lyrdb cell of the master gets one reference (the placement's
  transformation into the top cell) per placement, so a marker found once on the
  master shows on every instance in KLayout's marker browser and `expand` gives
  the findings in top-cell coordinates, as a run on a flattened copy finds them.
  The report counts a master's finding once (as KLayout's deep DRC does).

Two helpers keep the flattened work linear (both give exactly the results of the
loops they replace; tests/test_check_hier.py compares them):

- PinIndex answers "which pin shapes hold this label" (rule tall.e) from a grid
  of the pins' bounding boxes instead of a scan of every pin per label;
- grown_inside grows ties inside their own Activ / NWell (rules tall.c, tall.d)
  once per distinct neighbourhood (the same tie in every placement of a cell)
  instead of over every tie of the layout, and stops at a fixed point.

STATS counts the work of the calls since it was last reset (tests measure growth by these
counts, never by time).
"""
from collections import defaultdict

import klayout.db as db
import klayout.rdb as rdb

# work counters of the last run (tests measure linear growth by these, not by time)
STATS = {"masters_checked": 0, "placements": 0, "references": 0, "labels_looked_up": 0, "pin_tests": 0,
         "pin_tests_max": 0, "groups": 0, "growths": 0}


def placements(ly: db.Layout, top: db.Cell, masters) -> dict:
    """{master name: [ICplxTrans into top, ...]}: every placement of each master anywhere below
    top (array members one by one, nested cells through their whole path)."""
    ids = {m.cell_index(): m.name for m in masters}
    out = {name: [] for name in ids.values()}
    if not ids:
        return out
    it = top.begin_instances_rec()
    it.targets = list(ids)
    while not it.at_end():
        out[ids[it.inst_cell().cell_index()]].append(it.trans() * it.inst_trans())
        it.next()
    return out


def declare_parents(rep, names):
    """Give each block top its report cell before any finding is flagged: a .lyrdb lists its cells
    in the order they were made and KLayout reads a reference only to a cell listed before it.
    (Uses the report's own cell table, so that later findings of the top go into the same cell.)"""
    for name in names:
        if name not in rep._cells:
            rep._cells[name] = rep.db.create_cell(name)


def reference_findings(rep, ly: db.Layout, top: db.Cell, placed: dict) -> int:
    """Tie every master's findings in rep to the master's placements in top: one .lyrdb cell
    reference per placement (transformation in µm).  top must have been declared first
    (declare_parents).  Returns the number of references added."""
    masters = {}
    for c in rep.db.each_cell():
        if c.name() in placed and c.num_items() and not c.name() == top.name:
            masters[c.name()] = c
    if not masters:
        return 0
    parent = rep._cells[top.name]
    n = 0
    for name, cell in sorted(masters.items()):
        for t in placed[name]:
            cell.add_reference(rdb.RdbReference(db.DCplxTrans(t, ly.dbu), parent.rdb_id()))
            n += 1
    STATS["references"] += n
    return n


def check_block(ly: db.Layout, top: db.Cell, R, rep, clk="CK", done=None, masters=None):
    """Check a block hierarchically: its masters (tall.placed_cells unless given) that are not in
    `done` (names; updated) once each and the placement rules on the whole placement, both by
    tall.check_block.  Returns (masters, {master name: [ICplxTrans into top]}); tie the master
    findings to their placements with reference_findings once the block is checked."""
    from . import tall
    masters = tall.placed_cells(ly, top, R) if masters is None else masters
    done = set() if done is None else done
    fresh = [m for m in masters if m.name not in done]
    tall.check_block(ly, top, fresh, R, rep, clk)
    STATS["masters_checked"] += len(fresh)
    done.update(m.name for m in fresh)
    placed = placements(ly, top, masters)
    STATS["placements"] += sum(len(v) for v in placed.values())
    return masters, placed


def expand(report) -> list:
    """[(rule, cell, DPolygon in top-cell µm)] of a report (a .lyrdb path or ReportDatabase):
    a marker of a cell with references once per reference, transformed into the top cell;
    a marker of a cell without references (a top cell, a library cell) as it is."""
    if not isinstance(report, rdb.ReportDatabase):
        path, report = str(report), rdb.ReportDatabase()
        report.load(path)
    out = []
    for it in report.each_item():
        cell = report.cell_by_id(it.cell_id())
        rule = report.category_by_id(it.category_id()).name()
        refs = [r.trans for r in cell.each_reference()] or [db.DCplxTrans()]
        for v in it.each_value():
            if v.is_polygon():
                shape = v.polygon()
            elif v.is_box():
                shape = db.DPolygon(v.box())
            else:
                continue
            for t in refs:
                out.append((rule, cell.name(), t * shape))
    return out


class PinIndex:
    """The shapes of a Region on a grid of their bounding boxes: `holding(pt)` lists, in the
    Region's own order, every shape whose bounding box contains pt (edges included), i.e. what
    `[p for p in region.each() if p.inside(pt) or p.bbox().contains(pt)]` lists (a point inside
    a polygon or on its edge is inside its bounding box), without scanning every shape."""

    MAX_BUCKETS = 4096        # a shape covering more grid squares is kept on a short list

    def __init__(self, region: db.Region, grid=None):
        self.shapes = list(region.each())
        self.boxes = [p.bbox() for p in self.shapes]
        if grid is None:
            # about one average pin per grid square, at least 1 µm at dbu 1 nm
            big = max((max(b.width(), b.height()) for b in self.boxes), default=1)
            grid = max(1000, min(big, 4000))
        self.g = grid
        self.buckets = defaultdict(list)
        self.large = []
        g = self.g
        for i, b in enumerate(self.boxes):
            xs, ys = range(b.left // g, b.right // g + 1), range(b.bottom // g, b.top // g + 1)
            if len(xs) * len(ys) > self.MAX_BUCKETS:
                self.large.append(i)
                continue
            for gx in xs:
                for gy in ys:
                    self.buckets[(gx, gy)].append(i)

    def cand(self, pt: db.Point) -> list:
        """Indices of the shapes that may hold pt (a superset), ascending."""
        cand = self.buckets.get((pt.x // self.g, pt.y // self.g), [])
        return sorted(cand + self.large) if self.large else cand

    def holding(self, pt: db.Point) -> list:
        cand = self.cand(pt)
        STATS["labels_looked_up"] += 1
        STATS["pin_tests"] += len(cand)
        STATS["pin_tests_max"] = max(STATS["pin_tests_max"], len(cand))
        return [self.shapes[i] for i in cand if self.boxes[i].contains(pt)]


def _grown_loop(out: db.Region, inside: db.Region, dist: int, step: int) -> db.Region:
    """The stepwise growth itself (out already inside `inside`), stopped early at a fixed point:
    a step that adds nothing adds nothing ever after (out ⊆ step(out) ⊆ inside, and a smaller
    last step adds no more than a full one), so the result is the full loop's."""
    while dist > 0:
        new = out.sized(min(step, dist)) & inside
        dist -= step
        if new.area() == out.area():        # new ⊇ out: equal areas, equal regions
            return new
        out = new
    return out


def grown_inside(reg: db.Region, inside: db.Region, dist: int, step: int) -> db.Region:
    """reg & inside grown by dist in steps of `step` without leaving `inside`: the same region as

        out = reg & inside
        while dist > 0: out = out.sized(min(step, dist)) & inside; dist -= step

    computed once per distinct neighbourhood instead of over the whole layout: the polygons of
    `inside` are grouped so that no step can reach from one group into another (polygons less
    than 2 × step apart share a group: Manhattan sizing by s ≤ step reaches s·√2 at most), and a
    group's growth depends only on its own polygons and seeds, so groups equal up to a shift
    (the same tie in every placement of a cell) are grown once and the result shifted."""
    out = reg & inside
    if dist <= 0 or step <= 0 or out.is_empty():
        return _grown_loop(out, inside, dist, step) if step > 0 else out
    groups = list(inside.sized(2 * step).merged().each())
    index = PinIndex(db.Region(groups), grid=max(1000, 4 * step))

    def group_of(poly):
        pt = next(poly.each_point_hull())
        for i in index.cand(pt):
            if groups[i].inside(pt):
                return i
        raise AssertionError(f"grown_inside: {poly} in no group")   # inside ⊆ its sized groups

    members, seeds = defaultdict(list), defaultdict(list)
    for p in inside.merged().each():
        members[group_of(p)].append(p)
    for p in out.each():
        seeds[group_of(p)].append(p)
    cache, polys = {}, []
    for g, ss in seeds.items():
        v = groups[g].bbox().p1 - db.Point(0, 0)
        key = (tuple(sorted(str(p.moved(-v)) for p in members[g])),
               tuple(sorted(str(p.moved(-v)) for p in ss)))
        if key not in cache:
            ins = db.Region([p.moved(-v) for p in members[g]])
            cache[key] = list(_grown_loop(db.Region([p.moved(-v) for p in ss]) & ins, ins, dist, step).each())
            STATS["growths"] += 1
        polys.extend(p.moved(v) for p in cache[key])
    STATS["groups"] += len(seeds)
    return db.Region(polys).merged()
