"""Cell LEF from the library GDS, and a check of a LEF against the GDS.

`write_lef` reads every top-level cell of the library GDS and writes one LEF
with the site and one MACRO per cell:

* SIZE from the prBoundary (189/4) bounding box, ORIGIN 0 0, SYMMETRY X Y.
* PINs from the pin shapes (Metal1.pin, Metal2.pin), each named by the text
  label (Metal1.text, Metal2.text) that lies on it.  VDD / VSS are
  POWER / GROUND INOUT with SHAPE ABUTMENT; signal pins take their direction
  from the Liberty (or a table given as argument).
* OBS: Metal1 (Metal2) not covered by pin shapes, plus every Via1, merged
  and cut into rectangles.

Every number has three decimals and everything is sorted, so the committed
LEF can be regenerated and compared byte for byte.

`lef_pin_check` reads a LEF back and lists every pin rectangle that does not
lie on a GDS pin shape of the same name (a damaged or stale LEF).
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from .rules import Rules, RuleError

SITE_NAME = "CideqTallSite"
POWER = {"VDD": "POWER", "VSS": "GROUND"}
# (routing layer name in the tech LEF, rule-table layer prefix)
PIN_LAYERS = [("Metal1", "Metal1"), ("Metal2", "Metal2")]
# fallbacks used only while the rule table lacks the rows (a warning says so)
_SITE_FALLBACK = {"tall.site_width": 0.48, "tall.height": 5.04}


class LefError(ValueError):
    pass


# ---------------------------------------------------------------- helpers
def _um(v, dbu):
    return f"{v * dbu:.3f}"


def _rule(rules, name):
    try:
        return rules(name)
    except RuleError:
        val = _SITE_FALLBACK[name]
        print(f"cideq.lef: rule {name} not in the rule table, using {val}", file=sys.stderr)
        return val


def default_class(cell_name):
    """LEF CLASS of a cell by its name: *_tap* well taps, *_fill* spacers."""
    if re.search(r"(^|_)tap($|_)", cell_name):
        return "CORE WELLTAP"
    if re.search(r"(^|_)fill($|_)", cell_name):
        return "CORE SPACER"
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
    """{pin name: {lef layer: [Box]}} from pin shapes and their labels."""
    pins = {}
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
            pins.setdefault(names[0], {}).setdefault(lef_layer, db.Region()).insert(poly)
        for n, p in labels:
            if n not in used:
                raise LefError(f"{cell.name}: label {n} at {p} on {prefix}.text lies on no {prefix}.pin shape")
    return {n: {l: _rects(r) for l, r in by_layer.items()} for n, by_layer in pins.items()}


def _on_edge(poly, p):
    return any(e.contains(p) for e in poly.each_edge())


def _obs(cell, layout, rules):
    obs = []
    for lef_layer, prefix in PIN_LAYERS:
        metal = _region(cell, layout, rules.layer(prefix)) - _region(cell, layout, rules.layer(prefix + ".pin"))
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
def lef_text(lib_gds, site=SITE_NAME, liberty=None, directions=None, classes=None, rules=None,
             site_size=None):
    """The LEF text for every top cell of lib_gds.

    directions: {cell: {pin: 'INPUT'|'OUTPUT'|'INOUT'}} overrides the Liberty.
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
    sw, sh = site_size or (_rule(rules, "tall.site_width"), _rule(rules, "tall.height"))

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
        out += [f"MACRO {name}", f"  CLASS {classes.get(name, default_class(name))} ;", "  ORIGIN 0 0 ;",
                f"  FOREIGN {name} 0 0 ;", f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;",
                "  SYMMETRY X Y ;", f"  SITE {site} ;"]
        for pin in sorted(pins):
            out.append(f"  PIN {pin}")
            if pin in POWER:
                out += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
            else:
                d = directions.get(name, {}).get(pin)
                clock = False
                if d is None:
                    if pin not in lib_pins.get(name, {}):
                        raise LefError(f"{name}: no direction for pin {pin} (not in the Liberty nor the table)")
                    d, clock = lib_pins[name][pin]
                d = d.upper()
                if d not in ("INPUT", "OUTPUT", "INOUT"):
                    raise LefError(f"{name}: pin {pin} has direction {d!r}")
                out += [f"    DIRECTION {d} ;", f"    USE {'CLOCK' if clock else 'SIGNAL'} ;"]
            out.append("    PORT")
            for lef_layer, _ in PIN_LAYERS:
                if lef_layer in pins[pin]:
                    out.append(f"      LAYER {lef_layer} ;")
                    out += [f"        RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
                            for b in pins[pin][lef_layer]]
            out += ["    END", f"  END {pin}"]
        obs = _obs(cell, layout, rules)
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
              site_size=None):
    """Write the cell LEF of every top cell in lib_gds; returns the path."""
    text = lef_text(lib_gds, site, liberty=liberty, directions=directions, classes=classes,
                    site_size=site_size)
    out = Path(out_lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------- reading a LEF back
def read_lef(lef):
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]}}} from a cell LEF."""
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in Path(lef).read_text().splitlines():
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = macros.setdefault(w[1], {"size": None, "pins": {}})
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
