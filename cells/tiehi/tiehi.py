"""cideq_tiehi: tie-high cell, output HI at VDD through a PMOS (tapless).

  MN0 gate n1, drain n1, source VSS    diode-connected NMOS: holds n1 at VSS (within a
                                       threshold; its leakage pulls n1 the rest of the way)
  MP0 gate n1, drain HI, source VDD    on while n1 is low: HI is VDD through its channel

No gate is tied to a rail: an input tied high sees HI (a drain, behind a channel), never
the VDD net itself, and n1 reaches VSS only through MN0's channel.  Both devices are the
template's band widths (0.70 / 1.00 µm) and share one gate line, so the cell is an
inverter whose NMOS drain is folded back onto its own gate:
  columns  VSS/VDD | n1 (gate, pad on track 5) | n1 (NMOS drain) / HI (PMOS drain)

Two cells (cideq_tiehi, cideq_tielo), not one with both outputs: the flow ties each
constant pin through its own tie cell placed beside it (ORFS TIEHI_CELL_AND_PORT,
TIELO_CELL_AND_PORT; repair_tie_fanout), so a combined cell would carry an unused half
into every placement.  Each tie is 3 sites, the smallest the template's columns allow.
"""
from cideq import geom as g
from cideq.cell import CellDraw, Pitch, contact_span, gate_line, m1, mos_row

CELL = "cideq_tiehi"
PINS = {"HI": "output", "VDD": "inout", "VSS": "inout"}
SITES = 3


def draw(t):
    return draw_tie(t, CELL, "HI", diode="n")


def draw_tie(t, name, pin, diode):
    """A tie: one gate line over both bands, the `diode` band's drain folded onto the gate
    pad, the other band's drain a pin bar on the next Metal2 track."""
    R, p = t.R, Pitch(t)
    s = g._snap
    c = CellDraw(name, SITES, t)
    c.wells()
    xs = s(p.edge + p.act_cont)                # supply column (VSS / VDD)
    xg = s(xs + p.cont_gate)                   # the gate (n1 / n2)
    xd = s(xg + p.cont_gate)                   # drains
    for kind in "np":
        mos_row(c, kind, p.edge, s(xd + p.act_cont), [xs, xd])
    gate_line(c, xg, t.n_bot - R("Gat.c"), t.p_top + R("Gat.c"))
    ya = t.m1_track(5)                         # gate pad in the gap between the bands
    c.add(g.poly_pad(R, xg, ya))
    nm_, pm_ = s((t.n_bot + t.n_top) / 2), s((t.p_bot + t.p_top) / 2)
    m1(c, (xs, 0), (xs, nm_))                  # VSS
    m1(c, (xs, pm_), (xs, t.H))                # VDD
    # the diode: its drain column up (NMOS) or down (PMOS) to the pad row, then onto the pad
    # (as one block as tall as the pad's Metal1: no notch between pad and column)
    m1(c, (xd, nm_ if diode == "n" else pm_), (xd, ya))
    ph = R("Cnt.a") / 2 + R("M1.c1")
    c.add({"Metal1": [g.box(xg - R("Cnt.a") / 2, ya - ph, xd + R("M1.a") / 2, ya + ph)]})
    # the output: the other band's drain column and a pin bar on the next Metal2 track
    # (the bar runs on from the contact column into the gap, up to M1.b from the pad row)
    gap_edge = R("Cnt.a") / 2 + R("M1.c1") + R("M1.b")
    if diode == "n":
        y0, y1 = s(ya + gap_edge), contact_span(c, "p")[1]
    else:
        y0, y1 = contact_span(c, "n")[0], s(ya - gap_edge)
    k = next(k for k in range(SITES) if t.m2_track(k) >= xd)
    c.add({"Metal1": [g.box(xd - R("M1.a") / 2, y0, t.m2_track(k), y1)]})
    ty = next(t.m1_track(i) for i in range(int(R("tall.tracks")))
              if y0 + R("V1.a") / 2 + R("V1.c1") <= t.m1_track(i) <= y1 - R("V1.a") / 2 - R("V1.c1"))
    c.pin(pin, k, y0, y1, track_y=ty)
    c.rails()
    return c
