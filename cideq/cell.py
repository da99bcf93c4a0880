"""A cell being drawn on the tall template: shapes per kit layer, pins, rails, wells.

Cells compose the pure functions of geom.py; this class only collects them
and writes them into a klayout.db Layout.
"""
import klayout.db as db

from . import geom as g
from .template import Tall


class CellDraw:
    def __init__(self, name: str, sites: int, t: Tall):
        self.name, self.t, self.R = name, t, t.R
        self.w = round(sites * t.site, 3)
        self.shapes = {}
        self.texts = []          # (layer, text, x_nm, y_nm)
        self.pins = []           # (name, layer, Box)

    # ------------------------------------------------------------ composition
    def add(self, *parts):
        for p in parts:
            for k, v in p.items():
                if k.startswith("_text:"):
                    for text, x, y in v:
                        self.texts.append((k[6:], text, x, y))
                else:
                    self.shapes.setdefault(k, []).extend(v)
        return self

    @property
    def pin_w(self):
        """Metal1 pin bar width: a Via1 with its side enclosure (V1.a + 2 V1.c)."""
        return self.R("V1.a") + 2 * self.R("V1.c")

    def pin(self, name, k, y0, y1, track_y=None):
        """Metal1 pin bar on Metal2 track k, from y0 to y1; label on a Metal1 track inside it."""
        t = self.t
        x = t.m2_track(k)
        b = g.box(x - self.pin_w / 2, y0, x + self.pin_w / 2, y1)
        self.add({"Metal1": [b], "Metal1.pin": [b]})
        if track_y is None:
            track_y = next(t.m1_track(i) for i in range(int(t.R("tall.tracks")) + 1)
                           if y0 <= t.m1_track(i) <= y1)
        self.add(g.label("Metal1.text", x, track_y, name))
        self.pins.append((name, "Metal1", b))
        return x

    def rails(self):
        t, hw = self.t, self.t.rail_w / 2
        for name, y in (("VSS", 0.0), ("VDD", t.H)):
            b = g.box(0, y - hw, self.w, y + hw)
            self.add({"Metal1": [b], "Metal1.pin": [b]}, g.label("Metal1.text", self.w / 2, y, name))
            self.pins.append((name, "Metal1", b))

    def wells(self):
        """NWell over the PMOS half (beyond the cell edge by NW.e so that ties stay enclosed alone)
        and the pSD band over the PMOS band, edge to edge so that abutting cells merge it.
        The band starts at the ring's pSD so the two never stand closer than pSD.b."""
        t, R = self.t, self.R
        e = R("NW.e")
        self.add(g.rect("NWell", -e, t.nwell_y0, self.w + e, t.nwell_y1))
        self.add(g.rect("pSD", 0, t.psd_y0, self.w, t.psd_y1))

    def tie_psd(self, x0, x1):
        """pSD of a tie on the VSS edge from x0 to x1 (site-grid ends): pSD.c1 beyond its
        ends, and the height a lone one-site tie needs for pSD.k, whatever its length: every
        VSS-edge tie of every cell has the same pSD band, so that the ties of the mirrored
        row below, abutted in any orientation, merge with it or stand a site apart, and
        never poke past it towards a ring's inner pSD edge."""
        t, c1 = self.t, self.R("pSD.c1")
        wide = t.site + 2 * c1
        half = max(t.tie_half + c1, g._snap(self.R("pSD.k") / wide / 2 + 0.0049))
        return g.rect("pSD", x0 - c1, -half, x1 + c1, half)

    def ptap_strip(self, x0=None, x1=None):
        """Abutted substrate tie under the VSS rail, contacted at every site centre."""
        t = self.t
        x0 = 0 if x0 is None else x0
        x1 = self.w if x1 is None else x1
        strip = g.rect("Activ", x0, -t.tie_half, x1, t.tie_half)
        self.add(strip, self.tie_psd(x0, x1))
        self._tie_contacts(0.0, x0, x1)

    def ntap_strip(self):
        t = self.t
        self.add(g.rect("Activ", 0, t.H - t.tie_half, self.w, t.H + t.tie_half))
        self._tie_contacts(t.H, 0, self.w)

    def _tie_contacts(self, y, x0, x1):
        a = self.R("Cnt.a")
        for i in range(int(round(self.w / self.t.site))):
            x = self.t.m2_track(i)
            if x0 + a / 2 + self.R("Cnt.c") <= x <= x1 - a / 2 - self.R("Cnt.c"):
                self.add(g.rect("Cont", x - a / 2, y - a / 2, x + a / 2, y + a / 2))

    def guard_ring(self, x0=0.0, x1=None):
        """Closed ptap ring from x0 to x1: the VSS tie strip is its bottom bar.

        The bottom bar lies on the row edge, where the mirrored row below puts its own ties
        (tap cells, other rings): it runs on out to the whole sites around the ring, so that
        every tie Activ on a VSS edge starts and ends on the site grid, with the common tie
        pSD band (tie_psd), and two of them, from any two cells in any orientation, either
        touch or stand a site apart (> Act.b, > pSD.b + 2 pSD.c1)."""
        t, R = self.t, self.R
        x1 = self.w if x1 is None else x1
        w = t.ring_w
        b0, b1 = g.site_floor(x0, t.site), g.site_ceil(x1, t.site)
        ring = g.merge(g.rect("Activ", b0, -t.tie_half, b1, t.tie_half),
                       g.rect("Activ", x0, -t.tie_half, x0 + w, t.ring_top[1]),
                       g.rect("Activ", x1 - w, -t.tie_half, x1, t.ring_top[1]),
                       g.rect("Activ", x0, t.ring_top[0], x1, t.ring_top[1]))
        self.add(ring, g.grow(ring, "Activ", R("pSD.c1"), "pSD"), self.tie_psd(b0, b1))
        self._tie_contacts(0.0, b0, b1)

    # ------------------------------------------------------------ output
    def make(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        for name, boxes in sorted(self.shapes.items()):
            li = layout.layer(*self.R.layer(name))
            reg = db.Region()
            for b in boxes:
                reg.insert(b)
            if not name.endswith(".pin"):
                reg.merge()
            cell.shapes(li).insert(reg)
        for lname, text, x, y in self.texts:
            cell.shapes(layout.layer(*self.R.layer(lname))).insert(db.Text(text, db.Trans(x, y)))
        bnd = layout.layer(*self.R.layer("prBoundary.boundary"))
        cell.shapes(bnd).insert(g.box(0, 0, self.w, self.t.H))
        return cell


class Pitch:
    """Horizontal spacings of the tall cells, each derived from the rule table (µm)."""

    def __init__(self, t: Tall):
        R = t.R
        s = g._snap
        self.edge = R("Act.b")                                       # Activ to cell edge (half of Act.b each side, and a ring next door)
        self.act_cont = s(R("Cnt.c") + R("Cnt.a") / 2)               # Activ edge to contact centre
        self.cont_gate = s(R("Cnt.a") / 2 + R("Cnt.f") + t.gate_l / 2)  # contact centre to gate centre
        self.stripe_pad = s(R("Cnt.a") / 2 + R("M1.b") + R("M1.a") / 2)  # Metal1 stripe beside a pad's Metal1
        self.stripe_via = s(R("V1.a") / 2 + R("V1.c") + R("M1.b") + R("M1.a") / 2)  # stripe beside a Via1 landing
        self.pad_gap = s(g.pad_half(R) + R("Gat.b") + t.gate_l / 2)  # pad centre to a bare gate line
        self.pad_pitch = t.pad_pitch                                 # two padded gates in one pad row
        self.act_act = R("Act.b")
        # a pad in the NMOS pad row beside a contact stripe that ends below it (corner to corner M1.b)
        top = g.sd_contact(R, 0.0, t.n_bot, t.n_top)["Metal1"][0].top / 1000
        dy = t.npad_y - R("Cnt.a") / 2 - R("M1.c1") - top
        dx = max(0.0, R("M1.b") ** 2 - dy ** 2) ** 0.5
        self.stripe_pad_low = max(self.cont_gate, _up(R("M1.a") / 2 + dx + R("Cnt.a") / 2))
        self.ring_in = s(t.ring_w + R("pSD.c1") + R("pSD.d"))        # ring outer edge to N+ Activ inside
        self.ring_out = s(max(R("Act.b"), R("pSD.c1") + R("pSD.d")))  # N+ Activ outside a ring to the ring


def _up(v):
    import math
    return math.ceil(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000


def band(t: Tall, kind):
    return (t.n_bot, t.n_top) if kind == "n" else (t.p_bot, t.p_top)


def mos_row(c: CellDraw, kind, x0, x1, contacts):
    """One Activ strip of the NMOS ('n') or PMOS ('p') band from x0 to x1, contacted at `contacts`."""
    y0, y1 = band(c.t, kind)
    c.add(g.rect("Activ", x0, y0, x1, y1))
    for x in contacts:
        c.add(g.sd_contact(c.R, x, y0, y1))


def contact_span(c: CellDraw, kind):
    """(bottom, top) of the Metal1 of a source/drain contact column in a band."""
    y0, y1 = band(c.t, kind)
    col = g.sd_contact(c.R, 0.0, y0, y1)["Metal1"][0]
    return col.bottom / 1000, col.top / 1000


def gate_line(c: CellDraw, x, y0, y1):
    c.add(g.gate(c.R, x, y0, y1, c.t.gate_l))


def m1(c: CellDraw, *points, width=None):
    c.add(g.wire("Metal1", list(points), width or c.R("M1.a")))


def m2(c: CellDraw, *points, width=None):
    c.add(g.wire("Metal2", list(points), width or c.R("Mn.a")))


def inverter_stage(c: CellDraw, x0, fingers, pad_y, gate_top=None):
    """One static inverter of `fingers` parallel NMOS/PMOS pairs on shared diffusion, drawn
    from its Activ's left edge x0: columns S | g | D | g | S ... (S: VSS below, VDD above).

    The gates are joined by a GatPoly bar at pad_y, in the gap between the bands; the input
    pad sits on that bar over the first (supply) column, whose Metal1 stops in its band.
    pad_y None: no bar and no pad; the input comes over GatPoly from above, the gate lines
    running on up to gate_top (e.g. the top of the bridge above the PMOS band).
    Supply columns run to their rails; drain columns cross the gap and are joined at pad_y.
    Returns {"pad": x of the input pad, "gates": [x], "drains": [x], "x1": the Activ's right edge}.
    """
    t, p = c.t, Pitch(c.t)
    s = g._snap
    cols = [s(x0 + p.act_cont + i * 2 * p.cont_gate) for i in range(fingers + 1)]
    gates = [s(x + p.cont_gate) for x in cols[:-1]]
    x1 = s(cols[-1] + p.act_cont)
    for kind in "np":
        mos_row(c, kind, x0, x1, cols)
    for x in gates:
        gate_line(c, x, t.n_bot - c.R("Gat.c"), gate_top or t.p_top + c.R("Gat.c"))
    ph = g.pad_half(c.R)
    if pad_y is not None:
        c.add(g.poly_pad(c.R, cols[0], pad_y),
              g.rect("GatPoly", cols[0], pad_y - ph, gates[-1] + t.gate_l / 2, pad_y + ph))
    nm_, pm_ = s((t.n_bot + t.n_top) / 2), s((t.p_bot + t.p_top) / 2)
    drains = cols[1::2]
    for x in cols[0::2]:
        m1(c, (x, 0), (x, nm_))                  # VSS
        m1(c, (x, pm_), (x, t.H))                # VDD
    for x in drains:
        m1(c, (x, nm_), (x, pm_))
    if len(drains) > 1:
        if pad_y is None:
            raise ValueError("an inverter of several fingers joins its drains at pad_y")
        m1(c, (drains[0], pad_y), (drains[-1], pad_y))
    return {"pad": cols[0], "gates": gates, "drains": drains, "x1": x1}


def buffer_cell(t, name, sites, fingers):
    """A two-stage buffer A -> Y on the tall template: inverter_stage of fingers[0], then of
    fingers[1], X on Metal1 track 5; pins A (track 0) and Y (next track right of the last
    drain).  The cells/buf_* generators call it with their sizes."""
    R, p = t.R, Pitch(t)
    s = g._snap
    c = CellDraw(name, sites, t)
    c.wells()
    ya = t.m1_track(5)                                   # pads, X wire, pin labels
    st1 = inverter_stage(c, p.edge, fingers[0], ya)
    st2 = inverter_stage(c, s(st1["x1"] + p.act_act), fingers[1], ya)
    assert st2["x1"] + p.edge <= c.w, f"{name} needs {st2['x1'] + p.edge} µm, is {c.w}"
    m1(c, (st1["drains"][-1], ya), (st2["pad"], ya))     # X: stage-1 drains to stage-2 pad
    _, nt = contact_span(c, "n")
    pb, _ = contact_span(c, "p")
    y0, y1 = s(nt + R("M1.b")), s(pb - R("M1.b"))       # the gap, clear of every contact column
    # A: pin bar on track 0, over the first supply column, joined to the pad
    xa = t.m2_track(0)
    assert xa + c.pin_w / 2 + R("M1.b") <= st1["drains"][0] - R("M1.a") / 2
    m1(c, (xa, ya), (st1["pad"], ya))
    c.pin("A", 0, y0, y1, track_y=ya)
    # Y: pin bar on the next track at or right of the last drain, bar and column as one
    xd = st2["drains"][-1]
    ky = next(k for k in range(sites) if t.m2_track(k) >= xd)
    c.add({"Metal1": [g.box(xd - R("M1.a") / 2, y0, t.m2_track(ky), y1)]})
    c.pin("Y", ky, y0, y1, track_y=ya)
    c.rails()
    return c
