"""Damaged copies of the new cells for the kit DRC and LVS, made by script from build/lib.gds.

Cells: cideq_msr_div2, cideq_tspc_div23, cideq_buf_1, cideq_buf_4, cideq_buf_16, cideq_tiehi,
cideq_tielo.
Four classes of damage, each a function that writes one library GDS (every cell, the damaged
one changed, so that the sign-off's tap wrap finds its tap) or one CDL, and returns what it did:

  swap_pin_labels   two pin labels of a cell exchanged (layout)
  swap_pins_in_cdl  the same two nets exchanged in a copy of the schematic (every device line)
  cut_net           one wire of an inner net cut by one gap of exactly the layer's space rule,
                    so that the net falls in two and every piece stays legal
  only_contact      the only Cont of a node removed (found by extraction, not by coordinates)
  pin_spacing       a pin bar moved towards its nearest Metal1 of another net until that
                    space is one grid step below the rule (damage=True) or exactly the rule
                    (damage=False, the "just inside" twin)

and rows_layout / counts_per_case, which put many cases, each tap-wrapped as the sign-off
wraps it, into one layout for one kit DRC run and read its markers back per case.

Nets are found by extraction: `Extraction` runs klayout.db's LayoutToNetlist on the cell
(Activ/GatPoly/Cont/Metal1/Via1/Metal2, MOS3 devices on N+/P+ Activ under GatPoly) and names
its nets by comparing it with the cell's schematic (db.NetlistComparer), so a
schematic name ("c", "n1") leads to the layout geometry of that node.  Every number comes from
the rule table (cideq.rules); the generators check their own result (the net really splits,
the move really lands on rule - grid) and raise otherwise.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules
from cideq.signoff import drc

R = Rules()
GRID = R.nm("grid")
NEW_CELLS = ("cideq_msr_div2", "cideq_tspc_div23", "cideq_buf_1", "cideq_buf_4", "cideq_buf_16",
             "cideq_tiehi", "cideq_tielo")
SUPPLIES = ("VDD", "VSS")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the space rule of each routing layer, as the rule table names it (Metal2: Mn.b, area M2.d)
SPACE = {"Metal1": "M1.b", "Metal2": "Mn.b"}
WIDTH = {"Metal1": "M1.a", "Metal2": "Mn.a"}
AREA = {"Metal1": "M1.d", "Metal2": "M2.d"}
VIA_ENDCAP = {"Metal1": "V1.c1", "Metal2": "M2.c1"}


class DamageError(RuntimeError):
    """The damage could not be made as asked (nothing to cut, no such pin, ...)."""


# ==================================================================== layout I/O
def read_lib(lib_gds):
    ly = db.Layout()
    ly.read(str(lib_gds))
    return ly


def _cell(ly, name):
    c = ly.cell(name)
    if c is None:
        raise DamageError(f"no cell {name}")
    return c


def _li(ly, name):
    return ly.layer(*R.layer(name))


def _region(ly, cell, name):
    return db.Region(cell.shapes(_li(ly, name))).merged()


def _replace(ly, cell, name, region):
    sh = cell.shapes(_li(ly, name))
    sh.clear()
    sh.insert(region.merged())


def write(ly, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


# ==================================================================== extraction
def _schematic(cdl, name):
    """The cell's schematic as a klayout netlist of MOS3 devices (bulk dropped: the cells are
    tapless, so the layout has no body nets to compare them with), fingers combined."""
    nl = db.Netlist()
    cls = {}
    for m in MOS:
        dc = db.DeviceClassMOS3Transistor()
        dc.name = m
        nl.add(dc)
        cls[m] = dc
    c = db.Circuit()
    c.name = name
    nl.add(c)
    nets = {}

    def net(n):
        if n not in nets:
            nets[n] = c.create_net(n)
        return nets[n]

    inside = False
    for ln in Path(cdl).read_text().splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == name:
            inside = True
            for p in w[2:]:
                c.connect_pin(c.create_pin(p), net(p))
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Mm":
            d, g, s, _b, model = w[1:6]
            par = {k.lower(): v for k, v in (x.split("=") for x in w[6:])}
            dev = c.create_device(cls[model], w[0])
            for t, n in (("D", d), ("G", g), ("S", s)):
                dev.connect_terminal(t, net(n))
            dev.set_parameter("W", float(par["w"].rstrip("u")))
            dev.set_parameter("L", float(par["l"].rstrip("u")))
    nl.combine_devices()
    return nl


class Extraction:
    """LayoutToNetlist of one flat cell; `net(name)` is the layout net the schematic calls name."""

    def __init__(self, ly, cell_name, cdl):
        cell = _cell(ly, cell_name)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        mk = {n: l2n.make_layer(_li(ly, n), n) for n in
              ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")}
        label = l2n.make_text_layer(_li(ly, "Metal1.text"), "Metal1.text")
        sd = mk["Activ"] - mk["GatPoly"]
        nsd, psd = sd - mk["pSD"], sd & mk["pSD"]
        gate = mk["Activ"] & mk["GatPoly"]
        ngate = (gate - mk["pSD"]) - mk["NWell"]
        pgate = (gate & mk["pSD"]) & mk["NWell"]
        for r, n in ((nsd, "nsd"), (psd, "psd"), (ngate, "ngate"), (pgate, "pgate")):
            l2n.register(r, n)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(MOS[0]),
                            {"SD": nsd, "G": ngate, "P": mk["GatPoly"]})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(MOS[1]),
                            {"SD": psd, "G": pgate, "P": mk["GatPoly"]})
        cond = [mk["GatPoly"], nsd, psd, mk["Cont"], mk["Metal1"], mk["Via1"], mk["Metal2"]]
        for r in cond:
            l2n.connect(r)
        for a, b in ((mk["GatPoly"], mk["Cont"]), (nsd, mk["Cont"]), (psd, mk["Cont"]),
                     (mk["Cont"], mk["Metal1"]), (mk["Metal1"], mk["Via1"]),
                     (mk["Via1"], mk["Metal2"]), (mk["Metal1"], label)):
            l2n.connect(a, b)
        l2n.extract_netlist()
        self.l2n, self.layers, self.cell_name = l2n, mk, cell_name
        self.sd = {"nsd": nsd, "psd": psd}
        nl = l2n.netlist()
        nl.combine_devices()
        self.circuit = nl.circuit_by_name(cell_name)
        nl.make_top_level_pins()
        self.schematic = _schematic(cdl, cell_name)         # kept: the xref refers to it
        xref = db.NetlistCrossReference()
        self.matches = db.NetlistComparer().compare(nl, self.schematic, xref)
        self.names = {}
        for cp in xref.each_circuit_pair():
            for p in xref.each_net_pair(cp):
                if p.first() is not None and p.second() is not None:
                    self.names[p.second().name] = p.first()

    def net_count(self):
        return sum(1 for n in self.circuit.each_net()
                   if n.terminal_count() or n.pin_count() or n.subcircuit_pin_count()
                   or not self.shapes(n, "Metal1").is_empty())

    def net(self, name):
        if name not in self.names:
            raise DamageError(f"{self.cell_name}: no layout net matches schematic net {name}")
        return self.names[name]

    def shapes(self, net, layer):
        """The net's shapes on `layer` (kit layer name or a registered region), merged."""
        reg = self.layers.get(layer) or self.sd.get(layer)
        return self.l2n.shapes_of_net(net, reg, True).merged()


def extract(ly, cell, cdl):
    return Extraction(ly, cell, cdl)


# ==================================================================== 1. swapped pins
def swap_pin_labels(lib_gds, out, cell, a, b):
    """Library copy with the labels (Metal1.text) of pins a and b of `cell` exchanged; the
    pin shapes stay where they are.  Returns (gds, {a: old xy, b: old xy})."""
    ly = read_lib(lib_gds)
    c = _cell(ly, cell)
    sh = c.shapes(_li(ly, "Metal1.text"))
    texts = {s.text.string: s for s in sh.each() if s.is_text()}
    for p in (a, b):
        if p not in texts:
            raise DamageError(f"{cell} has no label {p}")
    ta, tb = texts[a].text, texts[b].text
    where = {a: (ta.x, ta.y), b: (tb.x, tb.y)}
    texts[a].text = db.Text(a, tb.trans)
    texts[b].text = db.Text(b, ta.trans)
    return write(ly, out), where


def swap_pins_in_cdl(cdl, out, cell, a, b):
    """Copy of the schematic with nets a and b exchanged on every device line of `cell` (the
    pin list keeps its order, so the cell's pins now lead to the other devices).
    Returns (cdl, number of terminals changed)."""
    lines, inside, changed = [], False, 0
    for ln in Path(cdl).read_text().splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside = True
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0][0] in "Mm":
            new = [w[0]] + [b if t == a else a if t == b else t for t in w[1:5]] + w[5:]
            changed += sum(x != y for x, y in zip(w, new))
            ln = " ".join(new)
        lines.append(ln)
    if not changed:
        raise DamageError(f"no device of {cell} in {cdl} is on {a} or {b}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, changed


# ==================================================================== 2. a cut wire
@dataclass
class Cut:
    cell: str
    net: str
    layer: str
    box: db.Box
    rule: str
    pieces_area_um2: tuple
    nets_before: int
    nets_after: int


def _straight_cuts(net_metal, gap, width):
    """Candidate cuts across straight runs of minimum width: boxes `gap` long across a run
    whose cross-section there is exactly one rectangle `width` wide (not at a corner, a via
    landing or a junction)."""
    out = []
    for poly in net_metal.each():
        bb = poly.bbox()
        for horizontal in (True, False):
            lo, hi = (bb.left, bb.right) if horizontal else (bb.bottom, bb.top)
            for p in range(lo - lo % GRID, hi - gap + 1, GRID):
                probe = db.Box(p, bb.bottom, p + gap, bb.top) if horizontal else \
                    db.Box(bb.left, p, bb.right, p + gap)
                inter = (net_metal & db.Region(probe)).merged()
                if inter.count() != 1 or not inter[0].is_box():
                    continue
                b = inter[0].bbox()
                across = b.height() if horizontal else b.width()
                along = b.width() if horizontal else b.height()
                if across == width and along == gap:
                    out.append(b)
    return out


def cut_net(lib_gds, cdl, out, cell, net, layer="Metal2"):
    """Library copy with one wire of `net` (schematic name) cut on `layer` by one gap of
    exactly the layer's space rule (M1.b / Mn.b), so that the net splits in two.  The cut
    crosses a straight run of minimum width, keeps each Via1 its endcap enclosure
    (V1.c1 / M2.c1) and leaves each piece at least the layer's minimum area; of the legal
    cuts the one whose smaller piece is largest is taken.  Returns (gds, Cut)."""
    ly = read_lib(lib_gds)
    ex = extract(ly, cell, cdl)
    if not ex.matches:
        raise DamageError(f"{cell}: the layout does not match {cdl} before the damage")
    n = ex.net(net)
    metal = ex.shapes(n, layer)
    vias = ex.shapes(n, "Via1")
    gap, width = R.nm(SPACE[layer]), R.nm(WIDTH[layer])
    endcap, area = R.nm(VIA_ENDCAP[layer]), R(AREA[layer]) * 1e6      # nm²
    best = None
    for b in _straight_cuts(metal, gap, width):
        if not (vias & db.Region(b.enlarged(endcap, endcap))).is_empty():
            continue
        pieces = (metal - db.Region(b)).merged()
        if pieces.count() != metal.count() + 1:
            continue
        areas = sorted(p.area() for p in pieces.each())
        if areas[0] < area:
            continue
        key = (areas[0], -b.left, -b.bottom)
        if best is None or key > best[0]:
            best = (key, b, tuple(a / 1e6 for a in areas))
    if best is None:
        raise DamageError(f"{cell}: no legal cut of {net} on {layer}")
    _, b, areas = best
    c = _cell(ly, cell)
    _replace(ly, c, layer, _region(ly, c, layer) - db.Region(b))
    after = extract(ly, cell, cdl)
    if after.net_count() != ex.net_count() + 1:
        raise DamageError(f"{cell}: cutting {net} at {b} did not split it "
                          f"({ex.net_count()} -> {after.net_count()} nets)")
    return write(ly, out), Cut(cell, net, layer, b, SPACE[layer], areas,
                               ex.net_count(), after.net_count())


# ==================================================================== 3. the only contact
@dataclass
class OnlyContact:
    cell: str
    node: str
    kind: str             # "net": the node's only Cont; "GatPoly"/"diffusion": of that piece
    box: db.Box
    node_contacts: int    # Conts on the whole node before the damage
    nets_before: int
    nets_after: int


def find_only_contact(ex):
    """(node, kind, Cont box, node's Cont count): a node with exactly one Cont, the supplies
    last and then by name; if no node has a single Cont, a GatPoly or source/drain piece of a
    node that is reached through exactly one Cont (removing it still splits the node)."""
    names = sorted(ex.names, key=lambda n: (n in SUPPLIES, n))
    for name in names:
        conts = ex.shapes(ex.net(name), "Cont")
        if conts.count() == 1:
            return name, "net", conts[0].bbox(), 1
    for name in names:
        net = ex.net(name)
        conts = ex.shapes(net, "Cont")
        for kind, layer in (("GatPoly", "GatPoly"), ("diffusion", "nsd"), ("diffusion", "psd")):
            for piece in ex.shapes(net, layer).each():
                mine = conts.interacting(db.Region(piece))
                if mine.count() == 1 and conts.count() > 1:
                    return name, kind, mine[0].bbox(), conts.count()
    raise DamageError(f"{ex.cell_name}: no node or piece with a single Cont")


def only_contact(lib_gds, cdl, out, cell):
    """Library copy with the only Cont of one node of `cell` removed (find_only_contact).
    Returns (gds, OnlyContact)."""
    ly = read_lib(lib_gds)
    ex = extract(ly, cell, cdl)
    if not ex.matches:
        raise DamageError(f"{cell}: the layout does not match {cdl} before the damage")
    node, kind, box, n = find_only_contact(ex)
    c = _cell(ly, cell)
    li = _li(ly, "Cont")
    victims = [s for s in c.shapes(li).each() if s.bbox() == box]
    if len(victims) != 1:
        raise DamageError(f"{cell}: {len(victims)} Cont shapes at {box}")
    c.shapes(li).erase(victims[0])
    after = extract(ly, cell, cdl)
    if after.net_count() != ex.net_count() + 1:
        raise DamageError(f"{cell}: removing the Cont of {node} at {box} did not split it in two")
    return write(ly, out), OnlyContact(cell, node, kind, box, n, ex.net_count(),
                                       after.net_count())


# ==================================================================== 4. a space one grid below its rule
@dataclass
class PinMove:
    cell: str
    pin: str
    rule: str
    direction: str        # +x, -x, +y, -y
    space_before: int     # nm, to the nearest Metal1 of another net in that direction
    move: int             # nm
    space_after: int      # nm
    bar: db.Box


_DIRS = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}


def _pin_bars(ly, c):
    """{pin name: its Metal1.pin box} of the cell's signal pins."""
    pins = [s.bbox() for s in c.shapes(_li(ly, "Metal1.pin")).each()]
    out = {}
    for s in c.shapes(_li(ly, "Metal1.text")).each():
        if s.is_text() and s.text.string not in SUPPLIES:
            p = db.Point(s.text.x, s.text.y)
            hit = [b for b in pins if b.contains(p)]
            if len(hit) != 1:
                raise DamageError(f"{c.name}: pin {s.text.string} has {len(hit)} pin shapes")
            out[s.text.string] = hit[0]
    return out


def _facing(bar, others, d):
    """Projection distance from `bar` to the nearest polygon of `others` straight ahead in
    direction d (None when nothing is there)."""
    dx, dy = _DIRS[d]
    far = 10 ** 6
    sweep = db.Box(bar.left if dx >= 0 else bar.left - far, bar.bottom if dy >= 0 else bar.bottom - far,
                   bar.right if dx <= 0 else bar.right + far, bar.top if dy <= 0 else bar.top + far)
    best = None
    for p in (others & db.Region(sweep)).each():
        b = p.bbox()
        dist = {"+x": b.left - bar.right, "-x": bar.left - b.right,
                "+y": b.bottom - bar.top, "-y": bar.bottom - b.top}[d]
        if dist > 0 and (best is None or dist < best):
            best = dist
    return best


def _moved_metal(metal, cuts, bar, v):
    """Metal1 with the bar moved by v.  What the bar covered of a Cont or Via1 landing (the
    cut and its endcap enclosure, as drawn) stays where it was: only the bar moves."""
    e = max(R.nm("M1.c1"), R.nm("V1.c1"))
    keep = metal & cuts.interacting(db.Region(bar)).sized(e)
    return ((metal - db.Region(bar)) + keep + db.Region(bar.moved(v))).merged()


def _cuts(ly, c):
    return _region(ly, c, "Cont") + _region(ly, c, "Via1")


def _apply_move(ly, c, pin, bar, v):
    m1 = _region(ly, c, "Metal1")
    _replace(ly, c, "Metal1", _moved_metal(m1, _cuts(ly, c), bar, v))
    pin_sh = c.shapes(_li(ly, "Metal1.pin"))
    for s in [s for s in pin_sh.each() if s.bbox() == bar]:
        pin_sh.erase(s)
    pin_sh.insert(bar.moved(v))
    for s in c.shapes(_li(ly, "Metal1.text")).each():
        if s.is_text() and s.text.string == pin:
            s.text = s.text.moved(v)


def plan_pin_move(ly, cell, rule="M1.b"):
    """The pin bar of `cell` to move, and where: for every signal pin and direction, the
    space to the nearest Metal1 of another net straight ahead; the candidates are those
    larger than the rule (so that the just-inside twin is a real move) where the bar, moved to
    rule - grid, stays joined to its own Metal1 and comes closer than the rule to nothing
    but that neighbour (KLayout's own space check on the moved layer) and leaves no Metal1
    narrower than M1.a (a bar that is part of a wider column, moved sideways, necks the
    column: that would be a width damage, not a space one); the smallest move wins.
    Returns PinMove (move = space - rule + grid)."""
    c = _cell(ly, cell)
    m1, cuts = _region(ly, c, "Metal1"), _cuts(ly, c)
    r = R.nm(rule)
    base = m1.space_check(r)
    if not base.is_empty():
        raise DamageError(f"{cell}: Metal1 already below {rule}")
    if not m1.width_check(R.nm("M1.a")).is_empty():
        raise DamageError(f"{cell}: Metal1 already below M1.a")
    cands = []
    for pin, bar in sorted(_pin_bars(ly, c).items()):
        own = m1.interacting(db.Region(bar))
        others = m1 - own
        for d in _DIRS:
            s = _facing(bar, others, d)
            if s is None or s <= r:
                continue
            move = s - r + GRID
            v = db.Vector(_DIRS[d][0] * move, _DIRS[d][1] * move)
            new = _moved_metal(m1, cuts, bar, v)
            if new.count() != m1.count():
                continue                                   # the bar left its wire
            hits = new.space_check(r)
            near = bar.moved(v).enlarged(1, 1)
            on = [near.contains(e.first.p1) and near.contains(e.first.p2)
                  or near.contains(e.second.p1) and near.contains(e.second.p2) for e in hits.each()]
            if not on or not all(on) or {e.distance() for e in hits.each()} != {r - GRID}:
                continue                                   # something else came too close
            if not new.width_check(R.nm("M1.a")).is_empty():
                continue                                   # the move necks a wire
            cands.append((move, pin, d, s, bar))
    if not cands:
        raise DamageError(f"{cell}: no pin bar can be moved to {rule} - grid alone")
    move, pin, d, s, bar = min(cands, key=lambda x: (x[0], x[1], x[2]))
    return PinMove(cell, pin, rule, d, s, move, s - move, bar)


def pin_spacing(lib_gds, out, cell, rule="M1.b", damage=True):
    """Library copy with the pin bar of plan_pin_move moved (Metal1, Metal1.pin and label
    together) to rule - grid from its neighbour (damage=True) or to exactly the rule
    (damage=False).  Returns (gds, PinMove)."""
    ly = read_lib(lib_gds)
    plan = plan_pin_move(ly, cell, rule)
    move = plan.move if damage else plan.move - GRID
    dx, dy = _DIRS[plan.direction]
    _apply_move(ly, _cell(ly, cell), plan.pin, plan.bar, db.Vector(dx * move, dy * move))
    plan.move, plan.space_after = move, plan.space_before - move
    return write(ly, out), plan


# ==================================================================== one kit DRC run for many cases
def rows_layout(cases, tap, out, work):
    """One GDS (top `damage_rows`) with every case {name: (gds, cell)} tap-wrapped as the
    sign-off wraps it (cideq.signoff.drc.tap_wrap) in its own row.  Rows stand
    max(LU.a, LU.b) + one row height apart, so that no rule reaches from one row into the next
    (the longest reach of the kit deck is the latch-up distance to a tie; tap distances are
    not borrowed from the neighbour row).  Returns (gds, {cell name: case}): every cell the
    copy of a case made, for reading the markers back per case."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("damage_rows")
    reach = max(R.nm("LU.a"), R.nm("LU.b"))
    owner, y = {top.name: None}, 0
    for k, (case, (gds, cell)) in enumerate(cases.items()):
        wrap = drc.tap_wrap(gds, cell, tap, Path(work) / f"{case}.gds")
        src = db.Layout()
        src.read(str(wrap))
        holder = ly.create_cell(f"case{k}_{cell}")
        holder.copy_tree(src.cell(f"{cell}_tapwrap"))
        owner[holder.name] = case
        for ci in holder.called_cells():
            owner[ly.cell(ci).name] = case
        h = holder.bbox().height()
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(0, y - holder.bbox().bottom)))
        y += h + reach + h
    return write(ly, out), owner


def counts_per_case(lyrdb, owner):
    """{case: {category: count}} of a report database on a rows_layout; a marker in a cell
    that no single case owns is a KeyError (it would mean the rows touched)."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    out = {case: {} for case in owner.values() if case is not None}
    for item in r.each_item():
        cell = r.cell_by_id(item.cell_id()).name()
        case = owner[cell]
        if case is None:
            raise KeyError(f"a marker in the top cell {cell}: rows interact")
        name = drc.category_path(r, item)
        out[case][name] = out[case].get(name, 0) + 1
    return out
