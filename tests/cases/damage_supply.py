"""Supply opens in a routed block (issue 19; shared/cases/c-vss-open), made by script on a copy
of the block's final GDS, hierarchy kept (the cells stay placed cells).

- `rail_cut_off`: every power-grid via stack on one supply rail removed (the case's damage: on
  the div16 placement the VSS rail of ROW_0 at y = 5.04 µm and its 15 via instances).  With
  keep=1 one stack stays: the rail is still joined (just inside).
- `cell_cut_off`: one placed cell's rail cut off: a segment of its rail cut at both ends (a Metal1
  gap of M1.b in private copies of the masters there and in the block's own Metal1 on the rail)
  and the via stacks over it removed (the issue's u_msr4).  On an edge rail of the core the
  segment is the cell's own; a rail between two rows is drawn by the cells of both rows, so
  there the segment grows until both its ends are cell edges in both rows, and every cell in it
  is cut off.

Each returns (path, {"rail_y": nm, "cells": [(master, (x, y) of the instance's lower left in
nm)] the damage cuts off, "removed": via instances removed}).
"""
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()


def _li(ly, name):
    return ly.find_layer(*R.layer(name))


def supply_labels(ly, top, supply):
    """[(instance, label point in top coordinates)] of every placed cell's `supply` label."""
    out = []
    li = _li(ly, "Metal1.text")
    for inst in top.each_inst():
        for s in inst.cell.shapes(li).each() if li is not None else ():
            if s.is_text() and s.text_string == supply:
                d = s.text.trans.disp
                out.append((inst, inst.trans * db.Point(d.x, d.y)))
    return out


def rails(ly, top, supply):
    """The y (nm) of every rail that carries `supply` in some placed cell, lowest first."""
    return sorted({p.y for _, p in supply_labels(ly, top, supply)})


def _vias_on(ly, top, y, half, x0=None, x1=None):
    """The power grid's via stacks on the rail at y (touching x0 ... x1 where given): every
    top-level via instance (ORFS writes each cut as a placed VIA_* cell) whose Via1 cut lies on
    the rail band, and the instances centred on the same point (the Via2, Via3 above it)."""
    v1 = _li(ly, "Via1")
    vias = [i for i in top.each_inst() if i.cell.name.startswith("VIA_")]
    stacks = set()
    for inst in vias:
        if v1 is None or inst.cell.bbox_per_layer(v1).empty():
            continue
        c, b = inst.bbox().center(), inst.bbox()
        if abs(c.y - y) <= half and (x0 is None or (b.right >= x0 and b.left <= x1)):
            stacks.add((c.x, c.y))
    return [i for i in vias if (i.bbox().center().x, i.bbox().center().y) in stacks]


def _boundary(inst):
    """The placed cell's prBoundary box in top coordinates."""
    li = _li(inst.cell.layout(), "prBoundary.boundary")
    return inst.cell.bbox_per_layer(li).transformed(inst.trans)


def _open(gds, top_name):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    assert top is not None, f"no cell {top_name} in {gds}"
    return ly, top


def rail_cut_off(gds, out: Path, top_name="div16", supply="VSS", which=0, keep=0):
    """Every via stack between the `which`-th `supply` rail (lowest first) and the straps removed
    but `keep` of them."""
    ly, top = _open(gds, top_name)
    y = rails(ly, top, supply)[which]
    half = R.nm("tall.rail_width") // 2
    vias = sorted(_vias_on(ly, top, y, half), key=lambda i: (i.bbox().center().x, i.cell.name))
    xs = sorted({i.bbox().center().x for i in vias})
    spare = set(xs[:keep])
    removed = [i for i in vias if i.bbox().center().x not in spare]
    for inst in removed:
        inst.delete()
    cells = [] if keep else sorted({(i.cell.name, (_boundary(i).left, _boundary(i).bottom))
                                    for i, p in supply_labels(ly, top, supply) if p.y == y})
    ly.write(str(out))
    return out, {"rail_y": y, "cells": cells, "removed": len(removed)}


def row_cells(ly, top, y):
    """[(instance, prBoundary box)] of every placed cell whose boundary has an edge on the rail at
    y: the cells that draw that rail (one row on an edge rail of the core, two on a rail between
    rows)."""
    out = []
    for inst in top.each_inst():
        if inst.cell.name.startswith("VIA_"):
            continue
        b = _boundary(inst)
        if not b.empty() and y in (b.bottom, b.top):
            out.append((inst, b))
    return out


def rail_span(cells, x0, x1):
    """The smallest x range holding [x0, x1] whose two ends are cell edges in every row that draws
    the rail: [x0, x1] grown over every cell that straddles an end until none does.  Cut there,
    the rail segment cuts off whole cells only."""
    lo, hi = x0, x1
    while True:
        grown = (min([lo] + [b.left for _, b in cells if b.left < lo < b.right]),
                 max([hi] + [b.right for _, b in cells if b.left < hi < b.right]))
        if grown == (lo, hi):
            return lo, hi
        lo, hi = grown


def _cut_master(ly, inst, boxes, m1):
    """Give `inst` a private copy of its master with `boxes` (top coordinates) cleared from its
    Metal1; returns the copy's name."""
    src = inst.cell
    copy = ly.cell(ly.add_cell(ly.unique_cell_name(f"{src.name}_cut")))
    copy.copy_shapes(src)
    for i in src.each_inst():
        copy.insert(i.cell_inst_array)
    back = inst.trans.inverted()
    reg = db.Region(copy.shapes(m1)) - db.Region([b.transformed(back) for b in boxes])
    copy.shapes(m1).clear()
    copy.shapes(m1).insert(reg)
    inst.cell_index = copy.cell_index()
    return copy.name


def _ends(y, lo, hi):
    """The two Metal1 gaps (M1.b wide, the rail's width) that cut the rail at y at lo and hi,
    inside the span."""
    gap, half = R.nm("M1.b"), R.nm("tall.rail_width") // 2
    return [db.Box(lo, y - half, lo + gap, y + half), db.Box(hi - gap, y - half, hi, y + half)]


def cell_cut_off(gds, out: Path, master=None, top_name="div16", supply="VSS"):
    """One placed logic cell's `supply` rail cut off: the rail is cut (a Metal1 gap of M1.b) at
    both ends of the span that holds the cell and whose ends are cell edges in every row that
    draws the rail (`rail_span`: the cell alone on an edge rail of the core; on a rail between
    two rows the cells of the other row that straddle an end, and so on), in the block's own
    Metal1 and in private copies of the masters at the span's ends; the via stacks over the span
    are removed.  Of the placed logic cells (of `master`, where given) whose span's ends no via
    stack covers and whose rail keeps a via stack on either side of the span, the one with the
    shortest span, then the one nearest the middle of the block.  The cells cut off are every
    cell in the span with a `supply` label on that rail."""
    ly, top = _open(gds, top_name)
    mid = top.bbox_per_layer(_li(ly, "prBoundary.boundary")).center().x
    half = R.nm("tall.rail_width") // 2
    m1 = _li(ly, "Metal1")
    choices = []
    for inst, p in supply_labels(ly, top, supply):
        if inst.cell.name.startswith(("cideq_fill", "cideq_tap")) or \
                (master is not None and inst.cell.name != master):
            continue
        b = _boundary(inst)
        row = [rb for _, rb in row_cells(ly, top, p.y)]
        lo, hi = rail_span(row_cells(ly, top, p.y), b.left, b.right)
        vias = [v.bbox() for v in _vias_on(ly, top, p.y, half)]
        if any(v.overlaps(e) for v in vias for e in _ends(p.y, lo, hi)):
            continue                      # a via stack's Metal1 would bridge a cut
        if any(rb.right <= lo for rb in row) and not any(v.right < lo for v in vias) or \
                any(rb.left >= hi for rb in row) and not any(v.left > hi for v in vias):
            continue                      # the rail beside the span would lose its grid too
        choices.append(((hi - lo, abs(b.center().x - mid), b.left), p.y, lo, hi))
    assert choices, f"no placed {master or 'logic cell'} with a {supply} label and a rail span " \
        "whose ends no via stack covers"
    _, y, lo, hi = min(choices)
    ends = _ends(y, lo, hi)
    # the masters at the span's ends, one per row and end, cut in private copies
    for inst, b in row_cells(ly, top, y):
        at = [e for e in ends if b.left <= e.left and e.right <= b.right]
        if at:
            _cut_master(ly, inst, at, m1)
    # the block's own Metal1 on the rail, cut at the same places
    reg = db.Region(top.shapes(m1)) - db.Region(ends)
    top.shapes(m1).clear()
    top.shapes(m1).insert(reg)
    removed = _vias_on(ly, top, y, half, lo, hi)
    for v in removed:
        v.delete()
    cells = sorted({(i.cell.name, (_boundary(i).left, _boundary(i).bottom))
                    for i, p in supply_labels(ly, top, supply)
                    if p.y == y and lo <= _boundary(i).left and _boundary(i).right <= hi})
    ly.write(str(out))
    return out, {"rail_y": y, "cells": cells, "removed": len(removed), "span": (lo, hi)}
