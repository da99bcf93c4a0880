"""Cell LEF from the library GDS, and a check of a LEF against the GDS.

`write_lef` reads every top-level cell of the library GDS and writes one LEF
with the site and one MACRO per cell:

* SIZE from the prBoundary (189/4) bounding box, ORIGIN 0 0, SYMMETRY X Y.
* PINs from the pin shapes (Metal1.pin, Metal2.pin), each named by the text
  label (Metal1.text, Metal2.text) that lies on it, with all the Metal1 and
  Metal2 of their net (through Via1) as the PORT.  VDD / VSS are
  POWER / GROUND INOUT with SHAPE ABUTMENT; signal pins take their direction
  from the Liberty (or a table given as argument).
* Signal pins carry ANTENNAGATEAREA (gates contacted from the pin's net) and
  ANTENNADIFFAREA (source/drain contacted from it), OXIDE1, as the kit's LEF.
* OBS: Metal1 (Metal2) of no pin's net, plus every Via1, merged and cut
  into rectangles.

Every number has three decimals and everything is sorted, so the committed
LEF can be regenerated and compared byte for byte.

`lef_pin_check` reads a LEF back and lists every pin rectangle that does not
lie on GDS metal of the pin's net (a damaged or stale LEF).
"""
import re
from pathlib import Path

import klayout.db as db

from .rules import Rules

SITE_NAME = None          # None: the rule row tall.site_name (CideqTallSite)
POWER = {"VDD": "POWER", "VSS": "GROUND"}
# (routing layer name in the tech LEF, rule-table layer prefix)
PIN_LAYERS = [("Metal1", "Metal1"), ("Metal2", "Metal2")]


class LefError(ValueError):
    pass


# ---------------------------------------------------------------- helpers
def _um(v, dbu):
    return f"{v * dbu:.3f}"


def default_class(cell_name):
    """LEF CLASS of a cell by its name: *_tap* well taps, *_fill* spacers, *_tiehi/*_tielo ties."""
    if re.search(r"(^|_)tap($|_)", cell_name):
        return "CORE WELLTAP"
    if re.search(r"(^|_)fill($|_)", cell_name):
        return "CORE SPACER"
    if re.search(r"(^|_)tiehi$", cell_name):
        return "CORE TIEHIGH"
    if re.search(r"(^|_)tielo$", cell_name):
        return "CORE TIELOW"
    return "CORE"


def read_liberty_pins(lib_path):
    """{cell: {pin: (direction, is_clock)}} from a Liberty file (pin groups only)."""
    text = Path(lib_path).read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    tok = re.compile(r"(\w+)\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{|\}|(\w+)\s*:\s*\"?([^;\"]*)\"?\s*;")
    stack, out = [], {}
    for m in tok.finditer(text):
        if m.group(1):
            stack.append((m.group(1), m.group(2).strip()))
            if m.group(1) == "pin" and len(stack) >= 2 and stack[-2][0] == "cell":
                out.setdefault(stack[-2][1], {})[m.group(2).strip()] = ["", False]
        elif m.group(0) == "}":
            if stack:
                stack.pop()
        elif stack and stack[-1][0] == "pin" and len(stack) >= 2 and stack[-2][0] == "cell":
            entry = out[stack[-2][1]][stack[-1][1]]
            key, val = m.group(3), m.group(4).strip()
            if key == "direction":
                entry[0] = val
            elif key == "clock" and val == "true":
                entry[1] = True
    return {c: {p: (d, ck) for p, (d, ck) in pins.items()} for c, pins in out.items()}


def _region(cell, layout, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _labels(cell, layout, ld):
    li = layout.find_layer(*ld)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return sorted(out, key=lambda x: (x[0], x[1].x, x[1].y))


def _rects(region):
    """Merged region as a sorted list of rectangles (horizontal slabs)."""
    boxes = []
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not tr.is_box():
                raise LefError(f"non-rectangular shape {tr} cannot be written as RECT")
            boxes.append(tr.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _cell_pins(cell, layout, rules):
    """{pin name: {lef layer: [Box]}}: the labelled pin shapes and all the metal of their net.

    A pin is found by its pin shape (Metal1.pin / Metal2.pin) and the label on
    it; its PORT is every Metal1 and Metal2 shape connected to that shape
    through Via1, as in the kit's LEF: same-net metal is access, not obstruction.
    """
    seeds = {}
    for lef_layer, prefix in PIN_LAYERS:
        shapes = _region(cell, layout, rules.layer(prefix + ".pin")).merged()
        labels = _labels(cell, layout, rules.layer(prefix + ".text"))
        used = set()
        for poly in shapes.each():
            names = sorted({n for n, p in labels if poly.inside(p) or _on_edge(poly, p)})
            if not names:
                raise LefError(f"{cell.name}: {prefix}.pin shape at {poly.bbox()} has no label on {prefix}.text")
            if len(names) > 1:
                raise LefError(f"{cell.name}: {prefix}.pin shape at {poly.bbox()} has labels {names}")
            used.add(names[0])
            seeds.setdefault(names[0], {}).setdefault(lef_layer, db.Region()).insert(poly)
        for n, p in labels:
            if n not in used:
                raise LefError(f"{cell.name}: label {n} at {p} on {prefix}.text lies on no {prefix}.pin shape")
    metal = {l: _region(cell, layout, rules.layer(prefix)).merged() for l, prefix in PIN_LAYERS}
    via = _region(cell, layout, rules.layer("Via1")).merged()
    pins, owner = {}, {}
    for name, by_layer in seeds.items():
        net = _net_metal(metal, via, by_layer)
        for l, reg in net.items():
            for other, oreg in owner.get(l, []):
                if not (oreg & reg).is_empty():
                    raise LefError(f"{cell.name}: pins {other} and {name} share {l} metal (a short)")
            owner.setdefault(l, []).append((name, reg))
        pins[name] = {l: _rects(r) for l, r in net.items() if not r.is_empty()}
    return pins


def _net_metal(metal, via, seeds):
    """Metal1/Metal2 connected to the seed shapes through Via1 (bounded flood)."""
    net = {l: metal[l].interacting(seeds.get(l, db.Region())) + seeds.get(l, db.Region())
           for l in metal}
    for _ in range(64):
        cuts = via.interacting(net["Metal1"]).interacting(net["Metal2"]) + \
            via.interacting(net["Metal1"]) + via.interacting(net["Metal2"])
        grown = {l: (net[l] + metal[l].interacting(cuts)).merged() for l in metal}
        if all(grown[l].area() == net[l].merged().area() for l in metal):
            break
        net = grown
    return {l: r.merged() for l, r in net.items()}


def _antenna(cell, layout, rules, pins):
    """{pin: (gate area, diffusion area)} in µm² seen from the pin's Metal1.

    Gate: GatPoly over Activ of every gate whose poly has a Cont under the
    pin's Metal1.  Diffusion: Activ (off the gates) under a Cont under it.
    """
    reg = lambda name: _region(cell, layout, rules.layer(name)).merged()
    act, poly, cont = reg("Activ"), reg("GatPoly"), reg("Cont")
    sd = act - poly
    dbu2 = layout.dbu ** 2
    out = {}
    for name, by_layer in pins.items():
        m1 = db.Region(by_layer.get("Metal1", []))
        cuts = cont.interacting(m1)
        gates = poly.interacting(cuts & poly) & act
        diff = sd.interacting(cuts - poly)
        out[name] = (gates.area() * dbu2, diff.area() * dbu2)
    return out


def _on_edge(poly, p):
    return any(e.contains(p) for e in poly.each_edge())


def _obs(cell, layout, rules, pins):
    """Metal not in any pin's net, and every Via1, as rectangles."""
    obs = []
    for lef_layer, prefix in PIN_LAYERS:
        taken = db.Region()
        for by_layer in pins.values():
            for b in by_layer.get(lef_layer, []):
                taken.insert(b)
        metal = _region(cell, layout, rules.layer(prefix)) - taken
        if not metal.is_empty():
            obs.append((lef_layer, _rects(metal)))
        if prefix == "Metal1":
            via = _region(cell, layout, rules.layer("Via1"))
            if not via.is_empty():
                obs.append(("Via1", _rects(via)))
    return obs


def _boundary(cell, layout, rules):
    bnd = _region(cell, layout, rules.layer("prBoundary.boundary"))
    if bnd.is_empty():
        raise LefError(f"{cell.name}: no prBoundary {rules.layer('prBoundary.boundary')} shape")
    return bnd.bbox()


# ---------------------------------------------------------------- writer
def generator_pins(cells_dir):
    """{cell: {pin: 'INPUT'|'OUTPUT'|'INOUT'}} from the PINS table of every generator under
    cells_dir (cells/<name>/<name>.py), supplies left out."""
    from .draw import cell_modules
    return {m.CELL: {p: d.upper() for p, d in m.PINS.items() if p not in POWER}
            for m in cell_modules(cells_dir) if hasattr(m, "PINS")}


def lef_text(lib_gds, site=SITE_NAME, liberty=None, directions=None, classes=None, rules=None,
             site_size=None, uncharacterized=None):
    """The LEF text for every top cell of lib_gds.

    directions: {cell: {pin: 'INPUT'|'OUTPUT'|'INOUT'}} overrides the Liberty.
    uncharacterized: the same table (generator_pins) for the cells the Liberty does not have
    at all (a new cell before its characterization: every pin USE SIGNAL); a cell the
    Liberty has takes every pin from it.
    classes: {cell: 'CORE WELLTAP'|...} overrides default_class().
    site_size: (width, height) in um instead of the rule rows tall.site_width / tall.height.
    """
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(lib_gds))
    dbu = layout.dbu
    lib_pins = read_liberty_pins(liberty) if liberty else {}
    directions = directions or {}
    classes = classes or {}
    sw, sh = site_size or (rules("tall.site_width"), rules("tall.height"))
    site = site or rules.text("tall.site_name")

    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {sw:.3f} BY {sh:.3f} ;",
           f"END {site}", ""]
    for cell in sorted(layout.top_cells(), key=lambda c: c.name):
        name = cell.name
        box = _boundary(cell, layout, rules)
        if box.left != 0 or box.bottom != 0:
            raise LefError(f"{name}: prBoundary starts at {box.p1}, not at the origin")
        if abs(box.height() * dbu - sh) > 1e-6:
            raise LefError(f"{name}: height {box.height() * dbu:.3f} is not the site height {sh:.3f}")
        if round(box.width() * dbu * 1000) % round(sw * 1000):
            raise LefError(f"{name}: width {box.width() * dbu:.3f} is not a multiple of the site width {sw:.3f}")
        pins = _cell_pins(cell, layout, rules)
        antenna = _antenna(cell, layout, rules, pins)
        out += [f"MACRO {name}", f"  CLASS {classes.get(name, default_class(name))} ;", "  ORIGIN 0 0 ;",
                f"  FOREIGN {name} 0 0 ;", f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;",
                "  SYMMETRY X Y ;", f"  SITE {site} ;"]
        for pin in sorted(pins):
            out.append(f"  PIN {pin}")
            if pin in POWER:
                out += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
            else:
                d = directions.get(name, {}).get(pin)
                if d is None and name not in lib_pins:
                    d = (uncharacterized or {}).get(name, {}).get(pin)
                clock = False
                if d is None:
                    if pin not in lib_pins.get(name, {}):
                        raise LefError(f"{name}: no direction for pin {pin} (not in the Liberty nor the table)")
                    d, clock = lib_pins[name][pin]
                d = d.upper()
                if d not in ("INPUT", "OUTPUT", "INOUT"):
                    raise LefError(f"{name}: pin {pin} has direction {d!r}")
                out += [f"    DIRECTION {d} ;", f"    USE {'CLOCK' if clock else 'SIGNAL'} ;"]
                gate, diff = antenna[pin]
                if diff:
                    out.append(f"    ANTENNADIFFAREA {diff:.4f} LAYER Metal1 ;")
                if gate:
                    out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
            out.append("    PORT")
            for lef_layer, _ in PIN_LAYERS:
                if lef_layer in pins[pin]:
                    out.append(f"      LAYER {lef_layer} ;")
                    out += [f"        RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
                            for b in pins[pin][lef_layer]]
            out += ["    END", f"  END {pin}"]
        obs = _obs(cell, layout, rules, pins)
        if obs:
            out.append("  OBS")
            for lef_layer, boxes in obs:
                out.append(f"    LAYER {lef_layer} ;")
                out += [f"      RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
                        for b in boxes]
            out.append("  END")
        out += [f"END {name}", ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def write_lef(lib_gds, out_lef, site=SITE_NAME, liberty=None, directions=None, classes=None,
              site_size=None, uncharacterized=None):
    """Write the cell LEF of every top cell in lib_gds; returns the path."""
    text = lef_text(lib_gds, site, liberty=liberty, directions=directions, classes=classes,
                    site_size=site_size, uncharacterized=uncharacterized)
    out = Path(out_lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


CELLS_DIR = Path(__file__).resolve().parents[1] / "cells"


def write_library_lef(lib_gds, out_lef, liberty, cells_dir=CELLS_DIR):
    """The library's LEF (lef/cideq_tall.lef): pin directions from the Liberty, and for a
    cell the Liberty does not have yet from its generator's PINS (generator_pins)."""
    return write_lef(lib_gds, out_lef, liberty=liberty, uncharacterized=generator_pins(cells_dir))


# ---------------------------------------------------------------- reading a LEF back
def read_lef(lef):
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]}, 'obs': [(layer, rect)]}}."""
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in Path(lef).read_text().splitlines():
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": []})
        elif macro is None:
            continue
        elif w[0] == "SIZE" and pin is None:
            macro["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            pin = w[1]
            macro["pins"].setdefault(pin, [])
        elif w[0] == "OBS":
            in_obs = True
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin is not None and not in_obs:
            macro["pins"][pin].append((layer, tuple(float(v) for v in w[1:5])))
        elif w[0] == "RECT" and in_obs:
            macro["obs"].append((layer, tuple(float(v) for v in w[1:5])))
        elif w[0] == "END" and len(w) == 2 and pin is not None and w[1] == pin:
            pin = None
        elif w[0] == "END" and len(w) == 1 and in_obs:
            in_obs = False
        elif w[0] == "END" and len(w) == 2 and w[1] in macros and macros[w[1]] is macro:
            macro, pin, in_obs = None, None, False
    return macros


def lef_pin_check(lib_gds, lef, rules=None):
    """Problems (strings) between a cell LEF and the library GDS; [] when they agree.

    Every LEF pin rectangle must lie on a GDS pin shape carrying the same label
    on the same layer; every GDS pin must be in the LEF; every GDS cell must be
    a MACRO of the same size.
    """
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(lib_gds))
    dbu = layout.dbu
    macros = read_lef(lef)
    problems = []
    for cell in sorted(layout.top_cells(), key=lambda c: c.name):
        name = cell.name
        if name not in macros:
            problems.append(f"{name}: cell not in the LEF")
            continue
        m = macros[name]
        box = _boundary(cell, layout, rules)
        size = (round(box.width() * dbu, 3), round(box.height() * dbu, 3))
        if m["size"] is None or tuple(round(v, 3) for v in m["size"]) != size:
            problems.append(f"{name}: LEF SIZE {m['size']} but prBoundary {size}")
        try:
            gds_pins = _cell_pins(cell, layout, rules)
        except LefError as e:
            problems.append(str(e))
            continue
        for pin in sorted(set(gds_pins) - set(m["pins"])):
            problems.append(f"{name}: GDS pin {pin} not in the LEF")
        for pin in sorted(m["pins"]):
            if pin not in gds_pins:
                problems.append(f"{name}: LEF pin {pin} has no pin shape labelled {pin} in the GDS")
                continue
            if not m["pins"][pin]:
                problems.append(f"{name}: LEF pin {pin} has no RECT")
            for layer, (x1, y1, x2, y2) in m["pins"][pin]:
                shapes = db.Region()
                for b in gds_pins[pin].get(layer, []):
                    shapes.insert(b)
                r = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                if shapes.is_empty() or not (r - shapes).is_empty():
                    problems.append(f"{name}: LEF pin {pin} RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} on {layer} "
                                    f"is not on a GDS pin shape labelled {pin}")
    for name in sorted(set(macros) - {c.name for c in layout.top_cells()}):
        problems.append(f"{name}: MACRO has no cell in the GDS")
    return problems


# ---------------------------------------------------------------- pin access
def _box_nm(rect):
    return db.Box(*(round(v * 1000) for v in rect))


def pin_access(lef, rules=None):
    """On-grid access points of every signal pin of a cell LEF.

    {macro: {pin: [(x, y, how)]}} in um.  A point is a crossing of a Metal1
    track (y = tall.m1_track_offset + k * LEF.Metal1.pitch) and a Metal2 track
    (x = tall.m2_track_offset + k * tall.site_width) inside the pin's Metal1,
    where a Via1 (V1.a) fits: its Metal1 pad (V1.c / V1.c1 in either
    orientation) is on the pin or keeps M1.b from every other Metal1 of the
    cell (OBS and other pins), its Metal2 pad (M2.c / M2.c1) keeps Mn.b from
    every Metal2 that is not the pin's, and the cut keeps V1.b from OBS cuts
    (how = "via1").  A Metal2 track that runs over a Metal2 pin shape is a
    point too (how = "m2").  What the router sees is the LEF, so this reads it.
    """
    rules = rules or Rules()
    nm = rules.nm
    p1, p2 = nm("LEF.Metal1.pitch"), nm("tall.site_width")
    o1, o2 = nm("tall.m1_track_offset"), nm("tall.m2_track_offset")
    half = nm("V1.a") // 2
    m1_pads = [(nm("V1.c"), nm("V1.c1")), (nm("V1.c1"), nm("V1.c"))]
    m2_pads = [(nm("M2.c"), nm("M2.c1")), (nm("M2.c1"), nm("M2.c"))]
    m1_space, m2_space, v1_space = nm("M1.b"), nm("Mn.b"), nm("V1.b")
    m2_half_w = nm("Mn.a") // 2
    out = {}
    for name, m in sorted(read_lef(lef).items()):
        w, h = (round(v * 1000) for v in m["size"])
        layer_of = lambda rects, layer: db.Region([_box_nm(r) for l, r in rects if l == layer])
        obs = {l: layer_of(m["obs"], l) for l in ("Metal1", "Metal2", "Via1")}
        res = {}
        for pin in sorted(m["pins"]):
            if pin in POWER:
                continue
            own1, own2 = layer_of(m["pins"][pin], "Metal1"), layer_of(m["pins"][pin], "Metal2")
            others = [r for p, rr in m["pins"].items() if p != pin for r in rr]
            block1 = obs["Metal1"] + layer_of(others, "Metal1")
            block2 = obs["Metal2"] + layer_of(others, "Metal2")
            points = []
            for x in range(o2, w + 1, p2):
                for y in range(o1, h + 1, p1):
                    if not own1.interacting(db.Region(db.Box(x, y, x, y).enlarged(1, 1))).is_empty() and \
                            _via_fits(x, y, half, own1, own2, block1, block2, obs["Via1"], m1_pads, m2_pads,
                                      m1_space, m2_space, v1_space):
                        points.append((x / 1000, y / 1000, "via1"))
                if not own2.is_empty():
                    track = db.Region(db.Box(x - m2_half_w, 0, x + m2_half_w, h))
                    for b in (own2 & track).each():
                        if b.bbox().width() >= 2 * m2_half_w:
                            points.append((x / 1000, b.bbox().center().y / 1000, "m2"))
            res[pin] = points
        out[name] = res
    return out


def _via_fits(x, y, half, own1, own2, block1, block2, cuts, m1_pads, m2_pads, s1, s2, sv):
    cut = db.Box(x - half, y - half, x + half, y + half)
    if not (db.Region(cut.enlarged(sv - 1, sv - 1)) & cuts).is_empty():
        return False
    ok1 = any(_clear(db.Region(cut.enlarged(ex, ey)) - own1, block1, s1) for ex, ey in m1_pads)
    ok2 = any(_clear(db.Region(cut.enlarged(ex, ey)) - own2, block2, s2) for ex, ey in m2_pads)
    return ok1 and ok2


def _clear(extra, block, space):
    """The pad's part off the pin neither overlaps nor comes closer than `space` (Euclidean) to block."""
    return (extra & block).is_empty() and extra.separation_check(block, space).is_empty()


def pin_access_problems(lef, rules=None):
    """One line per signal pin of the LEF without an on-grid access point."""
    return [f"{macro}: pin {pin} has no on-grid access point (Metal1 x Metal2 track crossing with a clean Via1, "
            f"or Metal2 track over a Metal2 pin)"
            for macro, pins in pin_access(lef, rules).items() for pin, pts in pins.items() if not pts]
