"""cideq check tall: the tall template, guard rings, tap distance and pin tracks.

One rule, one block, each named after its rule; values read from the rule
table; every finding goes into a KLayout report database (.lyrdb) with the
text of the table's row check.<rule> (Report.flag_rule).

What is checked as what (docs/template.md, "What `cideq check tall` checks"):

- a library cell checked alone (a top cell with one prBoundary box, one row
  high, placing no library cell) is not a row: it is tapless by policy
  (tall.tap_policy) for each tie kind it has no tying tie of (contacted, on
  its rail's net);
- a flat layout of rows (a top cell more than one row high, or holding more
  than one prBoundary box: cells drawn or flattened into it) is checked like a
  cell, row by row: its rows are the bands k × tall.height above the origin
  that its outline covers, each row's orientation is read from its own NWell
  (R0: NWell in the upper half, MX: in the lower half), and rails, bands and
  pin tracks are checked against that row; every prBoundary box in it must be
  on the site grid; tall.d has no tapless exemption;
- a block (a top cell placing library cells: called cells with their own
  prBoundary, e.g. the routed div16 or a lib.gds array) gets every rule on each
  placed cell once (as a cell), the placement rules on every placement (tall.a:
  every instance on the site grid of its row; tall.b: every instance in its
  row's orientation, neighbouring rows mirrored), and tall.d on the whole
  flattened block with no tapless exemption.  The block's own outline is the
  die, its rails the power grid's follow-pins, its pins on the routing layers:
  tall.a, b, e, f are not asked of them.
"""
from collections import Counter
from pathlib import Path

import klayout.db as db

from ..rules import Rules
from .base import BadInput, Layers, Report, foreign_layers, load, net_of_label
from . import hier, netlist, switch

POWER = ("VDD", "VSS")
SUPPLY_LEVEL = {"VDD": 1, "VSS": 0}
UP, FLIP = "R0", "MX"          # a row's orientation: VSS rail below (R0, MY) or VDD rail below (MX, R180)


def _um(R, name):
    return R.nm(name)


def _pts(points, r=1):
    """Tiny boxes around label points (a label on a shape's edge touches it)."""
    return db.Region([db.Box(p.x - r, p.y - r, p.x + r, p.y + r) for p in points])


def boundary_boxes(ly, cell, R: Rules):
    """Every prBoundary box of cell and of everything below it, unmerged, in cell coordinates."""
    li = ly.find_layer(*R.layer("prBoundary.boundary"))
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


def _net(L, name):
    """Metal1 of the net labelled `name` (cached on L)."""
    cache = L.__dict__.setdefault("_tall_nets", {})
    if name not in cache:
        net = net_of_label(L, name)
        cache[name] = net["Metal1"] if net else db.Region()
    return cache[name]


def _grown_inside(reg: db.Region, inside: db.Region, dist: int, step: int) -> db.Region:
    """reg grown by dist without leaving `inside`, in steps (the kit's ext_enlarge_inside, rule LU.a:
    a tie reaches through its own NWell only).  Computed by hier.grown_inside: the same region as
    `out = reg & inside; while dist > 0: out = out.sized(min(step, dist)) & inside; dist -= step`,
    grown once per distinct neighbourhood (the same tie in every placement) and stopped at a fixed
    point (tests/test_check_hier.py compares the two)."""
    return hier.grown_inside(reg, inside, dist, step)


def contacted_ties(L, R: Rules, kind):
    """The part of the ptap (ntap) Activ that ties: within LU.d1 (LU.d) of a Cont under Metal1 of
    the VSS (VDD) net, measured along the tie's own Activ.  An uncontacted tie, or one contacted to
    another net, ties nothing."""
    tie, net, lim = ((L.ptap, "VSS", "LU.d1") if kind == "ptap" else (L.ntap, "VDD", "LU.d"))
    cont = L["Cont"] & tie & _net(L, net)
    if cont.is_empty():
        return db.Region()
    # steps below Act.b: growth cannot jump from one tie to another
    return _grown_inside(cont, tie, _um(R, lim), _um(R, "Act.b") // 2)


def _rows(L, b, H):
    """[(y0, orientation)] of the rows of outline b: rows are k × H above the origin (where tall.a
    wants the outline), those the outline covers (to the nearest row edge, at least one); each
    row's orientation (UP / FLIP) is read from where its NWell is, a row without NWell mirrors its
    neighbour (the first one: UP)."""
    k0 = round(b.bottom / H)
    n = max(1, round(b.top / H) - k0)
    out = []
    for k in range(k0, k0 + n):
        y0 = k * H
        up = (L["NWell"] & db.Region(db.Box(b.left, y0 + H // 2, b.right, y0 + H))).area()
        lo = (L["NWell"] & db.Region(db.Box(b.left, y0, b.right, y0 + H // 2))).area()
        out.append(UP if up > lo else FLIP if lo > up else None)
    other = {UP: FLIP, FLIP: UP}
    for order, j in ((range(1, n), -1), (range(n - 2, -1, -1), 1)):
        for k in order:
            if out[k] is None and out[k + j] is not None:
                out[k] = other[out[k + j]]
    return [((k0 + i) * H, o or UP) for i, o in enumerate(out)]


def check_cell(ly, cell, R: Rules, rep: Report, clk="CK"):
    """Every rule on one top cell: a library cell, or a flat layout of rows (module docstring)."""
    L = Layers(ly, cell, R)
    name = cell.name
    H, site = _um(R, "tall.height"), _um(R, "tall.site_width")
    boxes = boundary_boxes(ly, cell, R)
    # a library cell checked alone (tapless by policy): at most one prBoundary box, one row high
    lone = len(boxes) <= 1 and all(x.height() <= H for x in boxes)

    # Rule tall.a: the outline is a whole number of sites wide and of rows high, at the origin, and
    # every cell boundary inside it (a flat layout's cells) is on that site grid
    bnd = L["prBoundary.boundary"]
    b, rows = None, [(0, UP)]
    if bnd.is_empty():
        rep.flag_rule("tall.a", name, [L["Metal1"].bbox()], note="no prBoundary")
    else:
        b = bnd.bbox()
        if b.left != 0 or b.bottom != 0 or b.height() % H or b.width() % site or not b.height():
            rep.flag_rule("tall.a", name, [b], note="outline")
        off = [x for x in boxes if x != b and (x.left % site or x.right % site or x.bottom % H or x.top % H)]
        if off:
            rep.flag_rule("tall.a", name, off, note="cell off the site grid")
        rows = _rows(L, b, H)
        rails(L, R, rep, name, b, rows)
        bands(L, R, rep, name, b, rows)

    # Rule tall.c: every clocked NMOS gate lies inside a closed, contacted ptap ring
    guard_rings(L, R, rep, name, clk)

    # Rule tall.d: N+ Activ within tall.tap_distance of a ptap, P+ Activ in NWell within it of an ntap
    # (a lone cell with no contacted tie of a kind is tapless for it by policy: checked where placed)
    tap_distance(L, R, rep, name, tapless_ok=lone)

    # Rule tall.e: labels on their pin shapes; signal pins on their tracks (Metal1 and Metal2)
    pins(L, R, rep, name, b, rows)
    return L


def rails(L, R: Rules, rep: Report, name, b, rows):
    """Rule tall.b on outline b: a Metal1 rail tall.rail_width wide across the whole outline on
    every row edge, carrying the label of one supply only: the one both rows beside it put there
    (VSS below an R0 row, VDD below an MX row).  Two rows that put different supplies on their
    shared rail are not mirrored."""
    H, hw = _um(R, "tall.height"), _um(R, "tall.rail_width") // 2
    ys = [y for y, _ in rows] + [rows[-1][0] + H]
    # only the Metal1 on a rail band and the labels on it can matter below: picked once, so that
    # each row's booleans see the rails, not the whole layout (same results, time linear in rows)
    m1 = L["Metal1"].interacting(db.Region([db.Box(b.left, y - hw, b.right, y + hw) for y in ys]))
    labels = {n: _pts([p for t, p in L.texts("Metal1.text") if t == n]).interacting(m1) for n in POWER}
    for k in range(len(rows) + 1):
        y = rows[k][0] if k < len(rows) else rows[-1][0] + H
        band = db.Region(db.Box(b.left, y - hw, b.right, y + hw))
        want = set()
        if k < len(rows):
            want.add("VSS" if rows[k][1] == UP else "VDD")
        if k > 0:
            want.add("VDD" if rows[k - 1][1] == UP else "VSS")
        gap = band - m1
        if not gap.is_empty():
            rep.flag_rule("tall.b", name, gap, note=f"{'/'.join(sorted(want))} rail not covered")
        rail = m1.interacting(band)
        has = {n for n in POWER if not rail.interacting(labels[n]).is_empty()}
        if len(want) > 1:
            rep.flag_rule("tall.b", name, band, note="rows not mirrored: one rail for VDD and VSS")
        elif has != want:
            rep.flag_rule("tall.b", name, band,
                          note=f"{'+'.join(sorted(has)) or 'no supply label'} on the {min(want)} rail")


def bands(L, R: Rules, rep: Report, name, b, rows):
    """Rule tall.f on outline b: in every row, NWell and pSD span the outline's width between the
    template's levels measured from the row's VSS edge, and NWell stays out of the NMOS half."""
    H = _um(R, "tall.height")
    for y0, o in rows:

        def span(lo, hi):
            return (y0 + lo, y0 + hi) if o == UP else (y0 + H - hi, y0 + H - lo)
        for layer, lo, hi in (("NWell", "tall.nwell_bottom", "tall.nwell_top"),
                              ("pSD", "tall.psd_bottom", "tall.psd_top")):
            y_lo, y_hi = span(_um(R, lo), _um(R, hi))
            miss = db.Region(db.Box(b.left, y_lo, b.right, y_hi)) - L[layer]
            if layer == "NWell":
                s_lo, s_hi = span(0, _um(R, lo))
                miss += L[layer] & db.Region(db.Box(b.left, s_lo, b.right, s_hi))
            if not miss.is_empty():
                rep.flag_rule("tall.f", name, miss, note=layer)


def has_ring(L, R: Rules):
    """Any ptap loop, however broken (one grid closes it; corner touches, GatPoly and missing
    contacts do not matter): the template's mark of clocked NMOS."""
    ring = L.ptap.sized(_um(R, "grid"))
    return not ring.merged().with_holes(1, None, False).is_empty()


def ring_insides(L, R: Rules):
    """The inside of every closed, tied ptap ring.  Closed: ptap Activ without GatPoly over it,
    merged edge to edge only (a corner-only touch is an opening, min_coherence).  Tied: every part
    of the ring within LU.d1 of a Cont under VSS Metal1 (contacted_ties), so that a ring without
    contacts, or with a side out of their reach, guards nothing."""
    ring = L.ptap - L["GatPoly"]
    ring.min_coherence = True
    closed = ring.merged().with_holes(1, None, False)
    if closed.is_empty():
        return db.Region()
    untied = closed - contacted_ties(L, R, "ptap")
    return closed.not_interacting(untied).holes()


def clock_phases(L, R: Rules, clk):
    """{name: GatPoly} of the clock nets and of every net that follows them: a net the two clock
    phases force to opposite levels (switch level, cideq.checks.switch.settle, the rule by which
    `cideq check dyn` finds its aggressors).  A buffered or inverted clock made inside the cell
    (cideq_msr_div2's ckb and ckp) switches its NMOS on every clock edge like the clock itself.
    Nets are kept apart by their extracted identity (a flat layout labels many nets CK or Q) and
    named from the cell's schematic (cdl/) where it matches the layout."""
    ex = netlist.extract(L.ly, L.cell, R)
    key = lambda n: f"#{n.cluster_id}"          # the switch analysis names nets by strings
    nets = {key(n): n for n in ex.nets()}
    level = {i: SUPPLY_LEVEL.get(netlist.base_name(n.name)) for i, n in nets.items() if n.name}
    supplies = {i: v for i, v in level.items() if v is not None}
    clocks = {i for i, n in nets.items() if n.name and netlist.base_name(n.name) == clk}
    sws = ex.switches(key=key)
    lo = switch.settle(sws, dict(supplies, **{i: 0 for i in clocks}))
    hi = switch.settle(sws, dict(supplies, **{i: 1 for i in clocks}))
    follow = sorted(clocks | {i for i in lo if i in hi and lo[i] != hi[i]})
    out = {}
    for i in follow:
        name = ex.display(nets[i].expanded_name())
        out[name] = out.get(name, db.Region()) + ex.net_shapes(nets[i], "GatPoly")
    return out


def guard_rings(L, R: Rules, rep: Report, name, clk):
    """Rule tall.c: every NMOS gate of the clock net (label clk) or of a net that follows it
    (clock_phases) inside a closed, tied ptap ring; one finding per NMOS gate outside, its marker
    the gate, its note the gate's net.
    A layout with a ptap ring but no label clk is bad input, never a silent skip."""
    net = net_of_label(L, clk)
    if net is None:
        if has_ring(L, R):
            raise BadInput(f"{name}: has a ptap guard ring (clocked NMOS) but no label {clk}: "
                           f"name its clock net with --clk")
        return
    inside = None
    for n, poly in clock_phases(L, R, clk).items():
        clocked = L.ngate.interacting(poly)
        if clocked.is_empty():
            continue
        inside = ring_insides(L, R) if inside is None else inside
        bad = clocked - clocked.inside(inside)
        if not bad.is_empty():
            base = netlist.base_name(n)
            rep.flag_rule("tall.c", name, bad, note=clk if base == clk else f"{n} (follows {clk})")


def pins(L, R: Rules, rep: Report, name, b, rows):
    """Rule tall.e: every Metal1 (Metal2) label on a Metal1.pin (Metal2.pin) shape, every pin shape
    on drawn metal of its layer, and every signal pin a bar centred on a Metal2 track that holds a
    Via1 on a Metal1 track of its row (Metal1: V1.c beside, V1.c1 at the ends; Metal2: M2.c, M2.c1)."""
    H, site = _um(R, "tall.height"), _um(R, "tall.site_width")
    pitch1, off1, off2 = _um(R, "LEF.Metal1.pitch"), _um(R, "tall.m1_track_offset"), _um(R, "tall.m2_track_offset")
    half = _um(R, "V1.a") // 2
    for layer, side, end in (("Metal1", half + _um(R, "V1.c"), half + _um(R, "V1.c1")),
                             ("Metal2", half + _um(R, "M2.c"), half + _um(R, "M2.c1"))):
        pin_shapes = L[f"{layer}.pin"]
        labels = L.texts(f"{layer}.text")
        if pin_shapes.is_empty() and not labels:
            continue
        loose = pin_shapes - L[layer]
        if not loose.is_empty():
            rep.flag_rule("tall.e", name, loose, note=f"{layer} pin shape off {layer}")
        index = hier.PinIndex(pin_shapes)   # no scan of every pin per label (hier.py)
        for text, pt in labels:
            shapes = index.holding(pt)      # the pins whose box holds pt, in pins' order
            if not shapes:
                rep.flag_rule("tall.e", name, [db.Box(pt.x - 10, pt.y - 10, pt.x + 10, pt.y + 10)],
                              note=f"label {text} not on a {layer} pin shape")
                continue
            if text in POWER:
                continue
            for p in shapes:
                bb = p.bbox()
                cx, cy = (bb.left + bb.right) // 2, (bb.top + bb.bottom) // 2
                on_m2 = (cx - off2) % site == 0 and bb.width() >= 2 * side
                y0, o = next((r for r in rows if r[0] <= cy < r[0] + H), rows[0 if cy < rows[0][0] else -1])
                phase = y0 + (off1 if o == UP else H - off1)
                first = phase + -(-(bb.bottom + end - phase) // pitch1) * pitch1   # lowest track above the end cap
                if not on_m2 or first > bb.top - end:
                    rep.flag_rule("tall.e", name, [bb], note=f"{layer} pin {text} off its tracks")


def tap_distance(L, R: Rules, rep: Report, name, tapless_ok):
    """Rule tall.d on L: every N+ Activ within tall.tap_distance of a ptap (through the substrate,
    as LU.b), every P+ Activ in NWell within it of an ntap of the same NWell (as LU.a).  A tie counts
    only where it ties (contacted_ties: contacted, on its rail's net).  With tapless_ok (a lone
    library cell) a cell without such a tie of a kind is skipped for that kind; in a row, an array
    or a block it is not: Activ with no tie of its kind in reach is flagged."""
    d = _um(R, "tall.tap_distance")
    # steps below NW.b: growth cannot jump from one NWell to another (they are NW.b apart or merged)
    step = _um(R, "NW.b") // 2
    for kind, act in (("ptap", L.nplus), ("ntap", L.pplus)):
        if act.is_empty():
            continue
        tie = contacted_ties(L, R, kind)
        if tapless_ok and tie.is_empty():
            continue
        reach = tie.sized(d) if kind == "ptap" else _grown_inside(tie, L["NWell"], d, step)
        far = act - reach
        if not far.is_empty():
            rep.flag_rule("tall.d", name, far, note=kind)


def placed_cells(ly: db.Layout, top: db.Cell, R: Rules):
    """The library cells a block places: called cells with a prBoundary of their own ([] for a cell)."""
    l, d = R.layer("prBoundary.boundary")
    li = ly.find_layer(l, d)
    if li is None:
        return []
    return sorted((ly.cell(ci) for ci in top.called_cells() if not ly.cell(ci).shapes(li).is_empty()),
                  key=lambda c: c.name)


def _orientation(t: db.ICplxTrans):
    """UP (R0, MY), FLIP (MX, R180) or None (rotated by 90°, magnified, off-angle)."""
    if t.is_mag() or not t.is_ortho() or t.angle % 180:
        return None
    return UP if (t.angle == 0) != t.is_mirror() else FLIP


def _flag_by_master(rep, rule, top, items, what):
    """One flag per master: the boxes of its placements in `items` [(box, orientation, master)]."""
    by = {}
    for box, _, m in items:
        by.setdefault(m, []).append(box)
    for m in sorted(by):
        rep.flag_rule(rule, top.name, by[m], note=f"{m} {what}")


def placement(ly, top, masters, R: Rules, rep: Report):
    """Rules tall.a and tall.b on the placement of a block: every placed cell on the site grid of
    its row (the grid's phase is the one most cells share), upright or flipped (no 90° rotation, no
    magnification); every one-row cell in its row's orientation (the one most of the row's cells
    have), neighbouring rows mirrored (else their shared rail carries VDD and VSS).  Markers: the
    placed cells' boundaries, and the shared rail; notes name the master."""
    H, site = _um(R, "tall.height"), _um(R, "tall.site_width")
    hw = _um(R, "tall.rail_width") // 2
    li = ly.find_layer(*R.layer("prBoundary.boundary"))
    placed = hier.placements(ly, top, masters)
    found, bad = [], []                     # (box, orientation, master name)
    for m in masters:
        outline = m.bbox_per_layer(li)
        for t in placed.get(m.name, []):
            item = (outline.transformed(t), _orientation(t), m.name)
            (found if item[1] else bad).append(item)
    px = Counter(x.left % site for x, _, _ in found).most_common(1)
    py = Counter(x.bottom % H for x, _, _ in found).most_common(1)
    px, py = (px[0][0] if px else 0), (py[0][0] if py else 0)
    rows = {}
    for item in found:
        box = item[0]
        if box.left % site != px or box.bottom % H != py or box.width() % site or box.height() % H:
            bad.append(item)
        elif box.height() == H:
            rows.setdefault((box.bottom - py) // H, []).append(item)
    _flag_by_master(rep, "tall.a", top, bad, "off the site grid of its row")
    other = {UP: FLIP, FLIP: UP}
    row_o = {}
    for k in sorted(rows):
        votes = Counter(o for _, o, _ in rows[k]).most_common()
        if len(votes) > 1 and votes[0][1] == votes[1][1]:
            row_o[k] = other[row_o[k - 1]] if k - 1 in row_o else UP
        else:
            row_o[k] = votes[0][0]
        _flag_by_master(rep, "tall.b", top, [it for it in rows[k] if it[1] != row_o[k]],
                        f"not in its row's orientation ({'R0/MY' if row_o[k] == UP else 'MX/R180'})")
    for k in sorted(rows):
        if k + 1 in row_o and row_o[k] == row_o[k + 1]:
            below = db.Region([db.Box(x.left, x.top - hw, x.right, x.top + hw) for x, _, _ in rows[k]])
            above = db.Region([db.Box(x.left, x.bottom - hw, x.right, x.bottom + hw) for x, _, _ in rows[k + 1]])
            shared = below & above
            if not shared.is_empty():
                rep.flag_rule("tall.b", top.name, shared, note="rows not mirrored: one rail for VDD and VSS")


def check_block(ly, top, cells, R: Rules, rep: Report, clk="CK"):
    """Every rule on each of `cells` (placed masters, once each, reported under their names); the
    placement rules (tall.a, tall.b) on every placement of every placed master; tall.d on the whole
    flattened block with no tapless exemption (reported under the block's name)."""
    for c in cells:
        check_cell(ly, c, R, rep, clk)
    placement(ly, top, placed_cells(ly, top, R), R, rep)
    L = Layers(ly, top, R)
    tap_distance(L, R, rep, top.name, tapless_ok=False)
    return L

def run(gds: Path, cell_name=None, report: Path = None, clk="CK", quiet=False):
    """Check every top cell of gds (or one); write the report; return the number of findings
    (with quiet=True: {rule: count}, printing nothing)."""
    R = Rules()
    ly = load(gds)
    foreign = foreign_layers(ly, R)
    if foreign:
        raise BadInput(f"{gds}: layers not in the kit layer table: {foreign}")
    cells = [ly.cell(cell_name)] if cell_name else list(ly.top_cells())
    if cell_name and cells[0] is None:
        raise BadInput(f"{gds}: no cell named {cell_name}")
    if not cells:
        raise BadInput(f"{gds}: no top cell")
    rep = Report("cideq check tall", gds, ly)
    blocks, done = [], set()
    tops = [(c, placed_cells(ly, c, R)) for c in cells]
    hier.declare_parents(rep, [c.name for c, placed in tops if placed])
    for c, placed in tops:
        if placed:
            # each master once (even when several tops place it), the placement rules on the
            # whole placement, master findings tied to every placement (cideq/checks/hier.py)
            _, where = hier.check_block(ly, c, R, rep, clk, done, placed)
            hier.reference_findings(rep, ly, c, where)
            n = sum(len(v) for v in where.values())
            blocks.append(f"{c.name}: block of {len(placed)} placed cell(s) in {n} placement(s)")
        else:
            check_cell(ly, c, R, rep, clk)
    path = Path(report) if report else Path(gds).with_suffix(".tall.lyrdb")
    rep.save(path)
    if quiet:
        return dict(rep.counts)
    for rule, n in sorted(rep.counts.items()):
        if n:
            print(f"{rule}: {n}")
    kinds = f" ({'; '.join(blocks)})" if blocks else ""
    print(f"cideq check tall: {len(cells)} cell(s){kinds}, {rep.total()} finding(s), report {path}")
    return rep.total()
