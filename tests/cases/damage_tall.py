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


# ==================================================================== limit cases
# Every rule of `cideq check tall`, damaged just past its limit (the check must flag it) and
# changed just inside it (the check must pass it), on each side and for each kind.  A case is
# CASES[name] = (rule, make, also): make(lib_gds, out, damage) writes one GDS (damage=True: just
# past, damage=False: just inside) and returns (path, top cell); `also` names the other rules the
# damage necessarily breaks too (none for most).  Every number comes from the rule table or from
# the drawn cell; the limits are the table's, never the check's code.
from functools import partial                                   # noqa: E402

from cideq.template import tall as _tall                        # noqa: E402

T = _tall(R)
H = R.nm("tall.height")
SITE = R.nm("tall.site_width")
CASES = {}


def _case(name, rule, make, also=()):
    assert name not in CASES, name
    CASES[name] = (rule, make, frozenset(also))


def lone(lib_gds, cell, name, trans=None):
    """A flat copy of library cell `cell`, placed by `trans` (default R0 at the origin), as top cell
    `name`: (layout, top)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(ly.cell(cell).cell_index(), trans or db.Trans()))
    top.flatten(-1, True)
    for c in [c for c in ly.top_cells() if c.name != name]:
        c.prune_cell()
    return ly, top


def orient(cell_w, how):
    """The transformation placing a cell cell_w wide in orientation `how` with its boundary on
    (0, 0) .. (cell_w, H)."""
    return {"R0": db.Trans(0, 0), "MX": db.Trans(db.Trans.M0, 0, H),
            "MY": db.Trans(db.Trans.M90, cell_w, 0), "R180": db.Trans(db.Trans.R180, cell_w, H)}[how]


def width(ly, cell):
    return ly.cell(cell).bbox_per_layer(_li(ly, "prBoundary.boundary")).width()


def reg(ly, top, layer):
    return db.Region(top.shapes(_li(ly, layer)))


def put(ly, top, layer, region):
    li = _li(ly, layer)
    top.shapes(li).clear()
    top.shapes(li).insert(region)


def cut(ly, top, layers, *boxes):
    for layer in ([layers] if isinstance(layers, str) else layers):
        put(ly, top, layer, reg(ly, top, layer) - db.Region(list(boxes)))


def add(ly, top, layers, *boxes):
    for layer in ([layers] if isinstance(layers, str) else layers):
        put(ly, top, layer, reg(ly, top, layer) + db.Region(list(boxes)))


def label(ly, top, layer, text):
    """The text shape `text` on `layer` (the first one)."""
    return [s for s in top.shapes(_li(ly, layer)).each() if s.is_text() and s.text_string == text][0]


def relabel(ly, top, layer, text, new_text=None, at=None):
    """Move (to `at`), rename (to `new_text`) or, with both None, delete the label `text`."""
    s = label(ly, top, layer, text)
    p = s.text.trans.disp
    top.shapes(_li(ly, layer)).erase(s)
    if new_text is not None or at is not None:
        x, y = at if at is not None else (p.x, p.y)
        top.shapes(_li(ly, layer)).insert(db.Text(new_text or text, db.Trans(x, y)))


def pin_box(ly, top, layer, text):
    """The pin shape (layer.pin) the label `text` (layer.text) sits on."""
    p = label(ly, top, layer + ".text", text).text.trans.disp
    return [s.bbox() for s in top.shapes(_li(ly, layer + ".pin")).each()
            if s.bbox().contains(db.Point(p.x, p.y))][0]


def save(ly, top, out):
    ly.write(str(out))
    return out, top.name


def _lone_case(cell, edit, lib_gds, out, damage, how="R0"):
    """A flat copy of `cell` in orientation `how`, changed by edit(ly, top, damage)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    w = width(ly, cell)
    ly, top = lone(lib_gds, cell, f"{cell}_{'past' if damage else 'inside'}", orient(w, how))
    edit(ly, top, damage)
    return save(ly, top, out)


def lone_case(name, rule, cell, edit, how="R0", also=()):
    _case(name, rule, partial(_lone_case, cell, edit, how=how), also)


# ---------------------------------------------------------------- tall.a: the outline
def _outline(side, ly, top, damage):
    """The boundary's `side` edge moved inward by one grid step (past) or kept on the grid (inside)."""
    if not damage:
        return
    b = reg(ly, top, "prBoundary.boundary").bbox()
    g = GRID
    b = {"left": db.Box(b.left + g, b.bottom, b.right, b.top), "right": db.Box(b.left, b.bottom, b.right - g, b.top),
         "bottom": db.Box(b.left, b.bottom + g, b.right, b.top), "top": db.Box(b.left, b.bottom, b.right, b.top - g)}[side]
    put(ly, top, "prBoundary.boundary", db.Region(b))


for _side in ("left", "right", "bottom", "top"):
    lone_case(f"a_outline_{_side}", "tall.a", "cideq_inv_1", partial(_outline, _side))


# ---------------------------------------------------------------- tall.a: a cell of a flat row off the grid
def _flat_row(lib_gds, out, damage, side, whole=False):
    """A flat row tap | inv | fill | tap (cells flattened, their boundaries kept); damaged: the
    inverter's boundary box one grid step to the `side` (whole: the whole inverter, all its
    shapes, before flattening)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell("flat_row_off" if damage else "flat_row_on")
    x = 0
    d = {"left": (-GRID, 0), "right": (GRID, 0), "down": (0, -GRID), "up": (0, GRID)}[side]
    for n in ("cideq_tap", "cideq_inv_1", "cideq_fill_1", "cideq_tap"):
        c = ly.cell(n)
        moved = damage and whole and n == "cideq_inv_1"
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x + (d[0] if moved else 0), d[1] if moved else 0)))
        if n == "cideq_inv_1":
            old = db.Box(x, 0, x + width(ly, n), H)
        x += width(ly, n)
    top.shapes(_li(ly, "prBoundary.boundary")).insert(db.Box(0, 0, x, H))
    top.flatten(-1, True)
    if damage and not whole:
        li = _li(ly, "prBoundary.boundary")
        s = [s for s in top.shapes(li).each() if s.bbox() == old][0]
        top.shapes(li).erase(s)
        top.shapes(li).insert(old.moved(*d))
    for c in [c for c in ly.top_cells() if c.name != top.name]:
        c.prune_cell()
    return save(ly, top, out)


for _side in ("left", "right", "down", "up"):
    _case(f"a_flat_cell_{_side}", "tall.a", partial(_flat_row, side=_side))
    # the whole cell moved: its rails, bands and pins leave theirs too
    _case(f"a_flat_cell_moved_{_side}", "tall.a", partial(_flat_row, side=_side, whole=True),
          also={"tall.b", "tall.e", "tall.f"})


# ---------------------------------------------------------------- tall.b: rails
def _rail_notch(net, edge, ly, top, damage):
    """A notch one grid step deep into the `net` rail's `edge` (top, bottom: at a spot where no
    other Metal1 continues the rail; left, right: the rail's end), Metal1 and its pin shape."""
    if not damage:
        return
    y = 0 if net == "VSS" else H
    hw = R.nm("tall.rail_width") // 2
    b = reg(ly, top, "prBoundary.boundary").bbox()
    m1 = reg(ly, top, "Metal1")
    if edge in ("left", "right"):
        x = b.left if edge == "left" else b.right - GRID
        box = db.Box(x, y - hw, x + GRID, y + hw)
    else:
        # where the rail's edge is bare: no Metal1 continues it on the far side
        far = db.Box(b.left, y + hw, b.right, y + hw + GRID) if edge == "top" else \
            db.Box(b.left, y - hw - GRID, b.right, y - hw)
        bare = db.Region(far) - m1
        x = min(p.bbox().left for p in bare.each() if p.bbox().width() >= 100)
        box = db.Box(x, y + hw - GRID, x + 100, y + hw) if edge == "top" else \
            db.Box(x, y - hw, x + 100, y - hw + GRID)
    cut(ly, top, ["Metal1", "Metal1.pin"], box)


for _net in ("VSS", "VDD"):
    for _edge in ("top", "bottom", "left", "right"):
        lone_case(f"b_rail_{_net}_{_edge}", "tall.b", "cideq_inv_1", partial(_rail_notch, _net, _edge))


def _rail_label(net, how, ly, top, damage):
    """The `net` rail's label renamed to the other supply, or deleted (past); moved along its rail
    to the rail's left end (inside)."""
    other = {"VSS": "VDD", "VDD": "VSS"}[net]
    if not damage:
        relabel(ly, top, "Metal1.text", net, at=(0, 0 if net == "VSS" else H))
    elif how == "renamed":
        relabel(ly, top, "Metal1.text", net, new_text=other)
    else:
        relabel(ly, top, "Metal1.text", net)


for _net in ("VSS", "VDD"):
    for _how in ("renamed", "deleted"):
        lone_case(f"b_label_{_net}_{_how}", "tall.b", "cideq_inv_1", partial(_rail_label, _net, _how))


# ---------------------------------------------------------------- tall.c: the guard ring
RING_CELL = "cideq_tspc_div2"


def ring_geometry(ly, top):
    """(outer box, hole box, [contact boxes on the ring]) of the cell's ptap guard ring.  The
    outer box is the hole grown by the ring width: the bottom bar runs on to the site grid
    beyond the ring (cideq.cell.CellDraw.guard_ring), which is not a bar of the ring."""
    act, psd, nw = reg(ly, top, "Activ"), reg(ly, top, "pSD"), reg(ly, top, "NWell")
    ring = [p for p in ((act & psd) - nw).merged().each() if p.holes()][0]
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    w = R.nm("tall.ring_width")
    conts = [p.bbox() for p in (reg(ly, top, "Cont") & db.Region(ring)).each()]
    return hole.enlarged(w, w), hole, sorted(conts, key=lambda b: (b.left, b.bottom))


def _bar(o, h, side):
    """The x or y extent across the ring's `side` bar: (lo, hi) from its inner to its outer edge
    as seen from the hole, and where along the bar a cut may go (a point between contacts)."""
    return {"top": (h.top, o.top), "bottom": (h.bottom, o.bottom),
            "left": (h.left, o.left), "right": (h.right, o.right)}[side]


def _across(ly, top, side, lo, hi, along, thick):
    """A box across the ring's `side` bar from lo to hi (across), `thick` long at `along`."""
    a, b = min(lo, hi), max(lo, hi)
    if side in ("top", "bottom"):
        return db.Box(along, a, along + thick, b)
    return db.Box(a, along, b, along + thick)


def _free_spot(ly, top, side, thick):
    """Where along the `side` bar a cut `thick` long touches no contact and no GatPoly."""
    o, h, conts = ring_geometry(ly, top)
    lo, hi = _bar(o, h, side)
    busy = (db.Region(conts) + reg(ly, top, "GatPoly")).sized(GRID)
    span = range(h.left + 100, h.right - 100 - thick, GRID) if side in ("top", "bottom") else \
        range(h.bottom + 100, h.top - 100 - thick, GRID)
    mid = (span.start + span.stop) // 2
    for along in sorted(span, key=lambda v: abs(v - mid)):
        if (db.Region(_across(ly, top, side, lo, hi, along, thick)) & busy).is_empty():
            return lo, hi, along
    raise ValueError(f"no free spot on the ring's {side} bar")


def ring_cut(side, where, ly, top, damage):
    """Activ cut one grid step wide across the ring's `side` bar (past); inside: the same cut
    stopping one grid step short of the bar's outer edge (where="in": a notch from the hole) or
    of its inner edge (where="out": a notch from outside)."""
    lo, hi, along = _free_spot(ly, top, side, GRID)
    s = 1 if hi > lo else -1
    if not damage:
        lo, hi = (lo, hi - s * GRID) if where == "in" else (lo + s * GRID, hi)
    cut(ly, top, "Activ", _across(ly, top, side, lo, hi, along, GRID))


def _ring_poly(side, where, ly, top, damage):
    """GatPoly Gat.a wide across the ring's `side` bar (past: the ring is cut by a transistor);
    inside: the same GatPoly one grid step short of the bar's outer (in) or inner (out) edge."""
    w = R.nm("Gat.a")
    lo, hi, along = _free_spot(ly, top, side, w)
    s = 1 if hi > lo else -1
    if not damage:
        lo, hi = (lo, hi - s * GRID) if where == "in" else (lo + s * GRID, hi)
    add(ly, top, "GatPoly", _across(ly, top, side, lo, hi, along, w))


def _ring_corner(corner, ly, top, damage):
    """The ring's `corner` (e.g. "top-left") square of Activ removed, so that its two bars touch
    at one point only (past); inside: a one-grid square at the inner corner kept, so that the bars
    touch edge to edge over one grid step."""
    o, h, _ = ring_geometry(ly, top)
    v, u = corner.split("-")
    xs = (o.left, h.left) if u == "left" else (h.right, o.right)
    ys = (h.top, o.top) if v == "top" else (o.bottom, h.bottom)
    square = db.Region(db.Box(xs[0], ys[0], xs[1], ys[1]))
    if not damage:
        ix = h.left if u == "left" else h.right
        iy = h.top if v == "top" else h.bottom
        keep = db.Box(ix - GRID if u == "left" else ix, iy if v == "top" else iy - GRID,
                      ix if u == "left" else ix + GRID, iy + GRID if v == "top" else iy)
        square -= db.Region(keep)
    put(ly, top, "Activ", reg(ly, top, "Activ") - square)


def _ring_contacts(ly, top, damage):
    """Every contact of the ring removed (past: the ring ties nothing); inside: all but the one
    nearest the middle of the ring removed."""
    o, _, conts = ring_geometry(ly, top)
    gone = conts if damage else [c for c in conts if c != min(conts, key=lambda c: abs(c.center().x - o.center().x))]
    cut(ly, top, "Cont", *gone)


def _ring_reach(side, ly, top, damage):
    """One contact kept on the ring, at the end of its bottom bar away from `side`, and the bottom
    bar continued by a straight ptap (Activ under pSD) past the ring's `side` end: the tail ends
    LU.d1 from the contact (inside) or one grid step farther (past), measured along the Activ."""
    o, h, conts = ring_geometry(ly, top)
    keep = conts[0] if side == "right" else conts[-1]
    cut(ly, top, "Cont", *[c for c in conts if c != keep])
    reach = R.nm("LU.d1") + (GRID if damage else 0)
    c1 = R.nm("pSD.c1")
    if side == "right":
        tail = db.Box(o.right, o.bottom, keep.right + reach, h.bottom)
    else:
        tail = db.Box(keep.left - reach, o.bottom, o.left, h.bottom)
    add(ly, top, "Activ", tail)
    add(ly, top, "pSD", tail.enlarged(c1, c1))


for _side in ("top", "bottom", "left", "right"):
    for _where in ("in", "out"):
        lone_case(f"c_gap_{_side}_{_where}", "tall.c", RING_CELL, partial(ring_cut, _side, _where))
        lone_case(f"c_poly_{_side}_{_where}", "tall.c", RING_CELL, partial(_ring_poly, _side, _where))
for _corner in ("top-left", "top-right", "bottom-left", "bottom-right"):
    lone_case(f"c_corner_{_corner}", "tall.c", RING_CELL, partial(_ring_corner, _corner))
lone_case("c_contacts", "tall.c", RING_CELL, _ring_contacts)
for _side in ("left", "right"):
    lone_case(f"c_reach_{_side}", "tall.c", RING_CELL, partial(_ring_reach, _side))


# ---------------------------------------------------------------- tall.e: pins
PIN_CELL, PIN = "cideq_inv_1", "A"


def with_m2_pin(ly, top):
    """Give the inverter's A pin a Metal2 pin too: a Metal2 bar on A's Metal2 track holding a Via1
    on the Metal1 track of A's label, as short and as narrow as the Via1 allows (V1.a with M2.c1
    at its ends, M2.c beside it), with its Metal2.pin shape and an A label on Metal2.text."""
    p = label(ly, top, "Metal1.text", PIN).text.trans.disp
    half = R.nm("V1.a") // 2
    cut_box = db.Box(p.x - half, p.y - half, p.x + half, p.y + half)
    bar = cut_box.enlarged(R.nm("M2.c"), R.nm("M2.c1"))
    add(ly, top, "Via1", cut_box)
    add(ly, top, ["Metal2", "Metal2.pin"], bar)
    top.shapes(_li(ly, "Metal2.text")).insert(db.Text(PIN, db.Trans(p.x, p.y)))


def _pin_base(layer, ly, top):
    if layer == "Metal2":
        with_m2_pin(ly, top)


def _pin_shift(layer, side, ly, top, damage):
    """The pin (metal, pin shape and label) one grid step off its Metal2 track to the `side`
    (past); on its track (inside)."""
    _pin_base(layer, ly, top)
    if not damage:
        return
    dx = GRID if side == "right" else -GRID
    b = pin_box(ly, top, layer, PIN)
    cut(ly, top, [layer, f"{layer}.pin"], b)
    add(ly, top, [layer, f"{layer}.pin"], b.moved(dx, 0))
    p = label(ly, top, f"{layer}.text", PIN).text.trans.disp
    relabel(ly, top, f"{layer}.text", PIN, at=(p.x + dx, p.y))


def _pin_via(layer, end, ly, top, damage):
    """The pin shape cut back at its `end` (top, bottom) to exactly the Via1 on the label's Metal1
    track with its end enclosure (V1.c1 on Metal1, M2.c1 on Metal2: inside) or one grid step
    shorter (past).  Only the pin shape: the drawn metal stays."""
    _pin_base(layer, ly, top)
    b = pin_box(ly, top, layer, PIN)
    y = label(ly, top, f"{layer}.text", PIN).text.trans.disp.y
    e = R.nm("V1.a") // 2 + R.nm("V1.c1" if layer == "Metal1" else "M2.c1")
    lo, hi = y - e, y + e
    if damage:
        lo, hi = (lo + GRID, hi) if end == "bottom" else (lo, hi - GRID)
    put(ly, top, f"{layer}.pin", reg(ly, top, f"{layer}.pin") - db.Region(b)
        + db.Region(db.Box(b.left, max(lo, b.bottom), b.right, min(hi, b.top))))


def _pin_width(layer, side, ly, top, damage):
    """The pin shape as wide as a Via1 with its side enclosure (V1.c / M2.c) each side (inside) or
    one grid step narrower on its `side` (past).  Only the pin shape: the drawn metal stays."""
    _pin_base(layer, ly, top)
    b = pin_box(ly, top, layer, PIN)
    x = (b.left + b.right) // 2
    s = R.nm("V1.a") // 2 + R.nm("V1.c" if layer == "Metal1" else "M2.c")
    lo, hi = x - s, x + s
    if damage:
        lo, hi = (lo + GRID, hi) if side == "left" else (lo, hi - GRID)
    put(ly, top, f"{layer}.pin", reg(ly, top, f"{layer}.pin") - db.Region(b)
        + db.Region(db.Box(lo, b.bottom, hi, b.top)))


def _pin_label(layer, side, ly, top, damage):
    """The pin's label moved to the pin shape's `side` edge (inside) or one grid step beyond it
    (past)."""
    _pin_base(layer, ly, top)
    b = pin_box(ly, top, layer, PIN)
    p = label(ly, top, f"{layer}.text", PIN).text.trans.disp
    g = GRID if damage else 0
    at = {"left": (b.left - g, p.y), "right": (b.right + g, p.y),
          "bottom": (p.x, b.bottom - g), "top": (p.x, b.top + g)}[side]
    relabel(ly, top, f"{layer}.text", PIN, at=at)


def _pin_metal(layer, side, ly, top, damage):
    """The pin shape one grid step beyond the drawn metal at its `side` (past); flush (inside)."""
    _pin_base(layer, ly, top)
    if not damage:
        return
    b = pin_box(ly, top, layer, PIN)
    g = GRID
    grown = {"left": db.Box(b.left - g, b.bottom, b.right, b.top), "right": db.Box(b.left, b.bottom, b.right + g, b.top),
             "bottom": db.Box(b.left, b.bottom - g, b.right, b.top), "top": db.Box(b.left, b.bottom, b.right, b.top + g)}[side]
    put(ly, top, f"{layer}.pin", reg(ly, top, f"{layer}.pin") - db.Region(b) + db.Region(grown))


for _layer in ("Metal1", "Metal2"):
    for _side in ("left", "right"):
        lone_case(f"e_{_layer}_track_{_side}", "tall.e", PIN_CELL, partial(_pin_shift, _layer, _side))
        lone_case(f"e_{_layer}_width_{_side}", "tall.e", PIN_CELL, partial(_pin_width, _layer, _side))
    for _end in ("bottom", "top"):
        lone_case(f"e_{_layer}_via_{_end}", "tall.e", PIN_CELL, partial(_pin_via, _layer, _end))
    for _side in ("left", "right", "bottom", "top"):
        lone_case(f"e_{_layer}_label_{_side}", "tall.e", PIN_CELL, partial(_pin_label, _layer, _side))
        lone_case(f"e_{_layer}_metal_{_side}", "tall.e", PIN_CELL, partial(_pin_metal, _layer, _side))


# ---------------------------------------------------------------- tall.f: NWell and pSD bands
BAND_CELL = "cideq_inv_1"


def _band(layer, edge, ly, top, damage, local=None, w=None):
    """The `layer` band's `edge` moved one grid step into the band (past) or one grid step out of it
    (inside: more NWell above the band, more pSD, is no finding) -- except the NWell's bottom edge,
    whose inside twin is exact: NWell one grid step below it reaches into the NMOS half, which is
    a finding too (case f_NWell_bottom_low).  left / right: the band ends one grid step inside the
    cell's edge (past) or exactly on it (inside).  `local` places the cell's coordinates (a row)."""
    local = local or db.Trans()
    w = w or reg(ly, top, "prBoundary.boundary").bbox().width()
    lo, hi = {"NWell": (R.nm("tall.nwell_bottom"), R.nm("tall.nwell_top")),
              "pSD": (R.nm("tall.psd_bottom"), R.nm("tall.psd_top"))}[layer]
    g, big = GRID, 10 * SITE
    if edge == "bottom":
        box, grow = db.Box(-big, lo, w + big, lo + g), None
        if not damage:
            box, grow = None, (db.Box(0, lo - g, w, lo) if layer == "pSD" else None)
    elif edge == "bottom_low":
        box, grow = None, (db.Box(0, lo - g, w, lo) if damage else None)
    elif edge == "top":
        box, grow = (db.Box(-big, hi - g, w + big, max(hi, H)), None) if damage else (None, db.Box(0, hi, w, hi + g))
    else:
        x = 0 if edge == "left" else w
        s = -1 if edge == "left" else 1
        keep = -g if damage else 0          # the band ends g inside the edge, or on it
        box = db.Box(min(x + s * keep, x + s * big), lo, max(x + s * keep, x + s * big), hi)
        grow = None
    if box is not None:
        cut(ly, top, layer, box.transformed(local))
    if grow is not None:
        add(ly, top, layer, grow.transformed(local))


for _layer in ("NWell", "pSD"):
    for _edge in ("bottom", "top", "left", "right"):
        lone_case(f"f_{_layer}_{_edge}", "tall.f", BAND_CELL, partial(_band, _layer, _edge))
lone_case("f_NWell_bottom_low", "tall.f", BAND_CELL, partial(_band, "NWell", "bottom_low"))


def _two_rows(edit, lib_gds, out, damage, band_first=False):
    """A flat two-row array tap | band cell (band_first: band cell | tap), R0 in row 0 and
    MX-flipped in row 1 (the rows share the VDD rail and their NWell), so that the band cell's
    edge is the array's right (left) end; edit(ly, top, damage, local, w) changes row 1's band
    cell in its own coordinates (local: its placement, w: its width)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell("two_rows_past" if damage else "two_rows_inside")
    tw, w = width(ly, "cideq_tap"), width(ly, BAND_CELL)
    seq = (BAND_CELL, "cideq_tap") if band_first else ("cideq_tap", BAND_CELL)
    for r, t in enumerate((db.Trans(), db.Trans(db.Trans.M0, 0, 2 * H))):
        x = 0
        for n in seq:
            top.insert(db.CellInstArray(ly.cell(n).cell_index(), db.Trans(x, 0) * t))
            x += width(ly, n)
    top.shapes(_li(ly, "prBoundary.boundary")).insert(db.Box(0, 0, x, 2 * H))
    top.flatten(-1, True)
    for c in [c for c in ly.top_cells() if c.name != top.name]:
        c.prune_cell()
    edit(ly, top, damage, local=db.Trans(0 if band_first else tw, 0) * db.Trans(db.Trans.M0, 0, 2 * H), w=w)
    return save(ly, top, out)


# in row 1 (MX) the NWell's top edge lies under row 0's NWell (they share the well): not a side
for _layer, _edges in (("NWell", ("bottom", "left", "right")), ("pSD", ("bottom", "top", "left", "right"))):
    for _edge in _edges:
        _case(f"f_MX_{_layer}_{_edge}", "tall.f",
              partial(_two_rows, partial(_band, _layer, _edge), band_first=_edge == "left"))
_case("f_MX_NWell_bottom_low", "tall.f", partial(_two_rows, partial(_band, "NWell", "bottom_low")))


def width_of(lib_gds, cell):
    """The width of library cell `cell` (dbu)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    return width(ly, cell)
