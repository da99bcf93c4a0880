"""cideq check tall: the tall template, guard rings, tap distance and pin tracks.

One rule, one block, each named after its rule; values read from the rule
table; every finding goes into a KLayout report database (.lyrdb).

A top cell is checked as a cell (lib.gds: every rule on its own geometry) or,
when it places library cells (child cells with their own prBoundary, e.g. the
routed div16 block), as a block: every rule on each placed cell once, and
tall.d, the only rule that depends on where the cells stand, on the whole
flattened block.  The template rules (tall.a, b, e, f) describe one cell and are
not asked of the block's own outline: its boundary is the die, its rails are
the power grid's follow-pins, its pins are on the routing layers.
"""
from pathlib import Path

import klayout.db as db

from ..rules import Rules
from .base import BadInput, Layers, Report, foreign_layers, load, net_of_label, ring_holes

POWER = ("VDD", "VSS")


def _um(R, name):
    return R.nm(name)


def check_cell(ly, cell, R: Rules, rep: Report, clk="CK"):
    L = Layers(ly, cell, R)
    name = cell.name
    H, site = _um(R, "tall.height"), _um(R, "tall.site_width")

    # Rule tall.a: the boundary is a whole number of sites wide and of rows high, at the origin
    bnd = L["prBoundary.boundary"]
    if bnd.is_empty():
        rep.flag("tall.a", "tall.a: cell has no prBoundary", name, [L["Metal1"].bbox()])
    else:
        b = bnd.bbox()
        if b.left != 0 or b.bottom != 0 or b.height() % H or b.width() % site:
            rep.flag("tall.a", f"tall.a: boundary must be n × {R('tall.site_width')} by "
                     f"m × {R('tall.height')} µm at the origin", name, [b])

    # Rule tall.b: Metal1 rails of tall.rail_width run the full width on every row edge (VSS, VDD, VSS, ...)
    if not bnd.is_empty():
        b, hw = bnd.bbox(), _um(R, "tall.rail_width") // 2
        rails = [("VSS" if (y // H) % 2 == 0 else "VDD", y) for y in range(0, b.top + 1, H)]
        for pname, y in rails:
            want = db.Region(db.Box(b.left, y - hw, b.right, y + hw))
            got = L["Metal1"] & want
            if not (want - got).is_empty():
                rep.flag("tall.b", f"tall.b: {pname} rail must cover Metal1 {R('tall.rail_width')} µm wide "
                         f"across the cell", name, (want - got))

    # Rule tall.f: NWell and the pSD band span the cell at the template's edges
    if not bnd.is_empty():
        b = bnd.bbox()
        for layer, lo, hi in (("NWell", "tall.nwell_bottom", "tall.nwell_top"),
                              ("pSD", "tall.psd_bottom", "tall.psd_top")):
            band = db.Region(db.Box(b.left, _um(R, lo), b.right, _um(R, hi)))
            miss = band - L[layer]
            # and NWell never reaches down into the NMOS half
            stray = (L[layer] & db.Region(db.Box(b.left, b.bottom, b.right, _um(R, lo)))
                     if layer == "NWell" else db.Region())
            if not miss.is_empty() or not stray.is_empty():
                rep.flag("tall.f", f"tall.f: {layer} must span the cell from {R(lo)} to {R(hi)} µm",
                         name, miss + stray)

    # Rule tall.c: every clocked NMOS gate lies inside a closed ptap ring
    net = net_of_label(L, clk)
    if net is not None:
        clocked = L.ngate.interacting(net["GatPoly"])
        inside = ring_holes(L.ptap)
        bad = clocked - clocked.inside(inside)
        if not bad.is_empty():
            rep.flag("tall.c", f"tall.c: clocked NMOS ({clk}) not inside a closed ptap guard ring",
                     name, bad)

    # Rule tall.d: N+ Activ within tall.tap_distance of a ptap, P+ Activ in NWell within it of an ntap
    # (a cell with no tie of a kind is tapless for it by policy: it is checked where it is placed)
    tap_distance(L, R, rep, name, tapless_ok=True)

    # Rule tall.e: signal pins are Metal1 bars centred on a Metal2 track holding a Via1 on a Metal1 track
    pitch1, off1 = _um(R, "LEF.Metal1.pitch"), _um(R, "tall.m1_track_offset")
    off2 = _um(R, "tall.m2_track_offset")
    end = _um(R, "V1.a") // 2 + _um(R, "V1.c1")
    side = _um(R, "V1.a") // 2 + _um(R, "V1.c")
    pins = L["Metal1.pin"]
    labels = L.texts("Metal1.text")
    for text, pt in labels:
        if text in POWER:
            continue
        shapes = [p for p in pins.each() if p.inside(pt) or p.bbox().contains(pt)]
        if not shapes:
            rep.flag("tall.e", f"tall.e: label {text} is not on a Metal1 pin shape", name,
                     [db.Box(pt.x - 10, pt.y - 10, pt.x + 10, pt.y + 10)])
            continue
        for p in shapes:
            bb = p.bbox()
            cx = (bb.left + bb.right) // 2
            on_m2 = (cx - off2) % site == 0 and bb.width() >= 2 * side
            first = off1 + -(-(bb.bottom + end - off1) // pitch1) * pitch1   # lowest track above the end cap
            tracks = [y for y in range(first, bb.top - end + 1, pitch1)]
            if not on_m2 or not tracks:
                rep.flag("tall.e", f"tall.e: pin {text} must be centred on a Metal2 track "
                         f"(x = {R('tall.m2_track_offset')} + k·{R('tall.site_width')}) and hold a Via1 "
                         f"on a Metal1 track (y = k·{R('LEF.Metal1.pitch')})", name, [bb])
    return L


def _grown_inside(reg: db.Region, inside: db.Region, dist: int, step: int) -> db.Region:
    """reg grown by dist without leaving `inside`, in steps (the kit's ext_enlarge_inside, rule LU.a:
    a tie reaches through its own NWell only)."""
    out = reg & inside
    while dist > 0:
        out = out.sized(min(step, dist)) & inside
        dist -= step
    return out


def tap_distance(L, R: Rules, rep: Report, name, tapless_ok):
    """Rule tall.d on L: every N+ Activ within tall.tap_distance of a ptap (through the substrate,
    as LU.b), every P+ Activ in NWell within it of an ntap of the same NWell (as LU.a).  With
    tapless_ok (one library cell) a cell without ties of a kind is skipped for that kind; in a block
    it is not: Activ with no tie at all is flagged."""
    d = _um(R, "tall.tap_distance")
    # steps below NW.b: growth cannot jump from one NWell to another (they are NW.b apart or merged)
    step = _um(R, "NW.b") // 2
    for kind, act, tie in (("ptap", L.nplus, L.ptap), ("ntap", L.pplus, L.ntap)):
        if act.is_empty() or (tapless_ok and tie.is_empty()):
            continue
        reach = tie.sized(d) if kind == "ptap" else _grown_inside(tie, L["NWell"], d, step)
        far = act - reach
        if not far.is_empty():
            rep.flag("tall.d", f"tall.d: Activ farther than {R('tall.tap_distance')} µm from a {kind}",
                     name, far)


def placed_cells(ly: db.Layout, top: db.Cell, R: Rules):
    """The library cells a block places: called cells with a prBoundary of their own ([] for a cell)."""
    l, d = R.layer("prBoundary.boundary")
    li = ly.find_layer(l, d)
    if li is None:
        return []
    return sorted((ly.cell(ci) for ci in top.called_cells() if not ly.cell(ci).shapes(li).is_empty()),
                  key=lambda c: c.name)


def check_block(ly, top, cells, R: Rules, rep: Report, clk="CK"):
    """Every rule on each placed cell (once per cell, reported under its name); tall.d on the whole
    flattened block with no tapless exemption (reported under the block's name)."""
    for c in cells:
        check_cell(ly, c, R, rep, clk)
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
    blocks = []
    for c in cells:
        placed = placed_cells(ly, c, R)
        if placed:
            check_block(ly, c, placed, R, rep, clk)
            blocks.append(f"{c.name}: block of {len(placed)} placed cell(s)")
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
