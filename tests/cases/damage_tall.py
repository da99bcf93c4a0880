"""Damaged copies of library cells for `cideq check tall`, made by script from build/lib.gds.

Each function writes one GDS with one top cell and returns (path, top cell).
The intact twins are written by the same code with damage switched off, so a
test can show that the check flags the damage and nothing else.
"""
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()
GRID = R.nm("grid")


def _copy(lib_gds, cell, out, new_name):
    ly = db.Layout()
    ly.read(str(lib_gds))
    src = ly.cell(cell)
    top = ly.create_cell(new_name)
    top.copy_tree(src)
    for c in [c for c in ly.top_cells() if c.name != new_name]:
        c.prune_cell()
    return ly, top


def _li(ly, name):
    return ly.layer(*R.layer(name))


def ring_gap(lib_gds, out: Path, damage=True):
    """The TSPC with a one-grid gap cut through the top bar of its guard ring."""
    ly, top = _copy(lib_gds, "cideq_tspc_div2", out, "tspc_ring_gap" if damage else "tspc_ring_ok")
    if damage:
        act = db.Region(top.shapes(_li(ly, "Activ")))
        # the ring's top bar is the Activ that ends at the template's ring_top level
        from cideq.template import tall
        t = tall(R)
        yr0, yr1 = round(t.ring_top[0] * 1000), round(t.ring_top[1] * 1000)
        bar = [p.bbox() for p in act.each() if p.bbox().top == yr1]
        x = (bar[0].left + bar[0].right) // 2 if bar else None
        cut = db.Region(db.Box(x, yr0 - GRID, x + GRID, yr1 + GRID))
        for name in ("Activ",):
            li = _li(ly, name)
            reg = db.Region(top.shapes(li)) - cut
            top.shapes(li).clear()
            top.shapes(li).insert(reg)
    ly.write(str(out))
    return out, top.name


def tap_row(lib_gds, out: Path, damage=True):
    """A row tap | inv | fill × k | inv | tap, every Activ within reach of a tap.
    Damaged: the right tap moved out past tall.tap_distance (fill put in its way)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell("row_tap_far" if damage else "row_tap_ok")
    site, d = R.nm("tall.site_width"), R.nm("tall.tap_distance")
    bnd = _li(ly, "prBoundary.boundary")
    tap, inv, fill = (ly.cell(n) for n in ("cideq_tap", "cideq_inv_1", "cideq_fill_1"))
    seq = [tap, inv] + [fill] * (d // site) + [inv]
    if damage:
        seq += [fill] * (d // site + 1)
    seq += [tap]
    x = 0
    for c in seq:
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        x += c.bbox_per_layer(bnd).width()
    top.shapes(bnd).insert(db.Box(0, 0, x, R.nm("tall.height")))
    for c in [c for c in ly.top_cells() if c.name != top.name]:
        c.prune_cell()
    ly.write(str(out))
    return out, top.name


def pin_off_track(lib_gds, out: Path, damage=True):
    """The TSPC with its CK pin (Metal1, Metal1.pin and label) moved one grid step off its track."""
    ly, top = _copy(lib_gds, "cideq_tspc_div2", out, "tspc_pin_off" if damage else "tspc_pin_ok")
    if damage:
        pin_li, m1_li, txt_li = _li(ly, "Metal1.pin"), _li(ly, "Metal1"), _li(ly, "Metal1.text")
        ck = [s for s in top.shapes(txt_li).each() if s.is_text() and s.text_string == "CK"][0]
        pt = ck.text.trans.disp
        pins = [s for s in top.shapes(pin_li).each() if s.bbox().contains(db.Point(pt.x, pt.y))]
        for s in pins:
            b = s.bbox()
            moved = b.moved(GRID, 0)
            top.shapes(pin_li).erase(s)
            top.shapes(pin_li).insert(moved)
            m1 = db.Region(top.shapes(m1_li)) + db.Region(moved)
            top.shapes(m1_li).clear()
            top.shapes(m1_li).insert(m1.merged())
        top.shapes(txt_li).erase(ck)
        top.shapes(txt_li).insert(db.Text("CK", db.Trans(pt.x + GRID, pt.y)))
    ly.write(str(out))
    return out, top.name
