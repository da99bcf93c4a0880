"""Small pure geometry functions: each returns {layer name: [db.Box]} in nm.

Coordinates are given in µm and snapped to the kit grid (rule `grid`).
Layer names are the kit's (Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD,
NWell, ...).  Numbers come from a `Rules` table passed in; nothing here
knows a rule value by heart.
"""
import math

import klayout.db as db

GRID_NM = 5


def nm(v_um: float) -> int:
    """µm → nm on the 5 nm grid (refuses off-grid values instead of rounding them away)."""
    n = round(v_um * 1000)
    if n % GRID_NM:
        raise ValueError(f"{v_um} µm is off the {GRID_NM} nm grid")
    return n


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def merge(*parts):
    out = {}
    for p in parts:
        for k, v in p.items():
            out.setdefault(k, []).extend(v)
    return out


def rect(layer, x1, y1, x2, y2):
    return {layer: [box(x1, y1, x2, y2)]}


def cont_line(R, x, y0, y1, layer="Cont"):
    """Contacts centred on x, stacked between y0 and y1 (their outer edges), at the Cnt.a+Cnt.b pitch."""
    a, s = R("Cnt.a"), R("Cnt.b")
    n = max(1, int((y1 - y0 + s + 1e-9) // (a + s)))
    used = n * a + (n - 1) * s
    start = _snap(y0 + (y1 - y0 - used) / 2)
    return {layer: [box(x - a / 2, start + i * (a + s), x + a / 2, start + i * (a + s) + a) for i in range(n)]}


def cont_row(R, y, x0, x1):
    """Contacts centred on y, in a row between x0 and x1, at the Cnt.a+Cnt.b pitch."""
    a, s = R("Cnt.a"), R("Cnt.b")
    n = max(1, int((x1 - x0 + s + 1e-9) // (a + s)))
    used = n * a + (n - 1) * s
    start = _snap(x0 + (x1 - x0 - used) / 2)
    return {"Cont": [box(start + i * (a + s), y - a / 2, start + i * (a + s) + a, y + a / 2) for i in range(n)]}


def _snap(v):
    return round(v * 1000 / GRID_NM) * GRID_NM / 1000


def site_floor(v, site):
    """The site-grid line at or left of v (µm)."""
    return math.floor(round(v / site, 6)) * site


def site_ceil(v, site):
    """The site-grid line at or right of v (µm)."""
    return math.ceil(round(v / site, 6)) * site


def sd_contact(R, x, y0, y1):
    """Source/drain contact column on Activ [y0, y1] at x, with its Metal1 stripe (endcaps M1.c1)."""
    c = R("Cnt.c")
    cont = cont_line(R, x, y0 + c, y1 - c)
    ys = [b.bottom for b in cont["Cont"]] + [b.top for b in cont["Cont"]]
    e = R("M1.c1")
    m1 = box(x - R("M1.a") / 2, min(ys) / 1000 - e, x + R("M1.a") / 2, max(ys) / 1000 + e)
    return merge(cont, {"Metal1": [m1]})


def gate(R, x, y0, y1, l):
    """Vertical GatPoly line of length l centred on x from y0 to y1."""
    return rect("GatPoly", x - l / 2, y0, x + l / 2, y1)


def poly_pad(R, x, y):
    """Contacted GatPoly pad centred on (x, y): poly encloses Cont by Cnt.d, Metal1 by M1.c1 in y."""
    a, d, e = R("Cnt.a"), R("Cnt.d"), R("M1.c1")
    return {
        "GatPoly": [box(x - a / 2 - d, y - a / 2 - d, x + a / 2 + d, y + a / 2 + d)],
        "Cont": [box(x - a / 2, y - a / 2, x + a / 2, y + a / 2)],
        "Metal1": [box(x - a / 2, y - a / 2 - e, x + a / 2, y + a / 2 + e)],
    }


def pad_half(R):
    """Half height of a poly pad (cont/2 + Cnt.d)."""
    return R("Cnt.a") / 2 + R("Cnt.d")


def via1(R, x, y, m1_vertical=True, m2_vertical=True):
    """Via1 at (x, y) with Metal1 and Metal2 landings: endcap along the wire, side enclosure across it."""
    v = R("V1.a")
    c, c1 = R("V1.c"), R("V1.c1")
    m2c, m2c1 = R("M2.c"), R("M2.c1")
    h = v / 2
    m1 = box(x - h - c, y - h - c1, x + h + c, y + h + c1) if m1_vertical else box(x - h - c1, y - h - c, x + h + c1, y + h + c)
    m2 = box(x - h - m2c, y - h - m2c1, x + h + m2c, y + h + m2c1) if m2_vertical else box(x - h - m2c1, y - h - m2c, x + h + m2c1, y + h + m2c)
    return {"Via1": [box(x - h, y - h, x + h, y + h)], "Metal1": [m1], "Metal2": [m2]}


def wire(layer, points, width):
    """Rectilinear path through points (µm), square ends (half a width past each end point)."""
    w = width / 2
    out = []
    segs = list(zip(points, points[1:]))
    for i, ((x0, y0), (x1, y1)) in enumerate(segs):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {x0, y0}->{x1, y1} is not rectilinear")
        a = b = w
        if x0 == x1:
            lo, hi = (y0 - a, y1 + b) if y1 >= y0 else (y1 - b, y0 + a)
            out.append(box(x0 - w, lo, x0 + w, hi))
        else:
            lo, hi = (x0 - a, x1 + b) if x1 >= x0 else (x1 - b, x0 + a)
            out.append(box(lo, y0 - w, hi, y0 + w))
    return {layer: out}


def ring(layer, x0, y0, x1, y1, w):
    """Closed rectangular ring whose outer edge is (x0, y0, x1, y1), width w."""
    return {layer: [box(x0, y0, x1, y0 + w), box(x0, y1 - w, x1, y1),
                    box(x0, y0, x0 + w, y1), box(x1 - w, y0, x1, y1)]}


def grow(shapes, layer, by, into):
    """Boxes of `layer` grown by `by` µm, put on layer `into` (e.g. pSD over a ptap)."""
    d = nm(by)
    return {into: [b.enlarged(d, d) for b in shapes.get(layer, [])]}


def label(layer, x, y, text):
    return {"_text:" + layer: [(text, nm(x), nm(y))]}
