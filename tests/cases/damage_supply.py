"""Supply opens in a routed block (issue 19; shared/cases/c-vss-open), made by script on a copy
of the block's final GDS, hierarchy kept (the cells stay placed cells).

- `rail_cut_off`: every power-grid via stack on one supply rail removed (the case's damage: on
  the div16 placement the VSS rail of ROW_0 at y = 5.04 µm and its 15 via instances).  With
  keep=1 one stack stays: the rail is still joined (just inside).
- `cell_cut_off`: one placed cell's rail segment cut at both of its ends (a Metal1 gap of M1.b
  in a private copy of its master and in the block's own Metal1 on the rail) and the via stacks
  over it removed: that cell alone is cut off (the issue's u_msr4).  Only on an edge rail of the
  core: a rail between two rows is drawn by the cells of both rows.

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
    """The power grid's via stacks on the rail at y (between x0 and x1 where given): every
    top-level via instance (ORFS writes each cut as a placed VIA_* cell) whose Via1 cut lies on
    the rail band, and the instances centred on the same point (the Via2, Via3 above it)."""
    v1 = _li(ly, "Via1")
    vias = [i for i in top.each_inst() if i.cell.name.startswith("VIA_")]
    stacks = set()
    for inst in vias:
        if v1 is None or inst.cell.bbox_per_layer(v1).empty():
            continue
        c = inst.bbox().center()
        if abs(c.y - y) <= half and (x0 is None or x0 <= c.x <= x1):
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


def edge_rails(ly, top):
    """The y of the lowest and the highest rail of the core: rails no second row draws on (a rail
    between two rows is drawn by the cells of both, so one cell's cut leaves it whole)."""
    ys = rails(ly, top, "VDD") + rails(ly, top, "VSS")
    return {min(ys), max(ys)}


def cell_cut_off(gds, out: Path, master=None, top_name="div16", supply="VSS"):
    """The placed logic cell (of `master`, where given) nearest the middle of the block whose
    `supply` rail is an edge rail (so that the rail on either side keeps its own vias) gets a private copy of its master with that rail cut at both ends; the block's
    own Metal1 on the rail is cut at the same places and the via stacks over the cell removed."""
    ly, top = _open(gds, top_name)
    edge = edge_rails(ly, top)
    mid = top.bbox_per_layer(_li(ly, "prBoundary.boundary")).center().x
    placed = sorted(((i, p) for i, p in supply_labels(ly, top, supply)
                     if p.y in edge and (master is None or i.cell.name == master)
                     and not i.cell.name.startswith(("cideq_fill", "cideq_tap"))),
                    key=lambda ip: (abs(_boundary(ip[0]).center().x - mid), _boundary(ip[0]).left))
    assert placed, f"no placed {master or 'logic cell'} with its {supply} rail on an edge rail"
    master = placed[0][0].cell.name
    inst, p = placed[0]
    gap, half = R.nm("M1.b"), R.nm("tall.rail_width") // 2
    bb = _boundary(inst)
    m1 = _li(ly, "Metal1")
    # the private master: its rail band cut at both ends (cell coordinates)
    src = inst.cell
    copy = ly.cell(ly.add_cell(f"{master}_cut"))
    copy.copy_shapes(src)
    local = inst.trans.inverted() * p
    cb = src.bbox_per_layer(_li(ly, "prBoundary.boundary"))
    band = db.Region([db.Box(cb.left, local.y - half, cb.left + gap, local.y + half),
                      db.Box(cb.right - gap, local.y - half, cb.right, local.y + half)])
    reg = db.Region(copy.shapes(m1)) - band
    copy.shapes(m1).clear()
    copy.shapes(m1).insert(reg)
    inst.cell_index = copy.cell_index()
    # the block's own Metal1 on the rail, cut at the same places
    cuts = db.Region([db.Box(bb.left, p.y - half, bb.left + gap, p.y + half),
                      db.Box(bb.right - gap, p.y - half, bb.right, p.y + half)])
    reg = db.Region(top.shapes(m1)) - cuts
    top.shapes(m1).clear()
    top.shapes(m1).insert(reg)
    removed = _vias_on(ly, top, p.y, half, bb.left, bb.right)
    for v in removed:
        v.delete()
    ly.write(str(out))
    return out, {"rail_y": p.y, "cells": [(copy.name, (bb.left, bb.bottom))], "removed": len(removed)}
