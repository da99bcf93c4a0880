"""cideq_inv_1: inverter on the tall template (tapless: placed between tap cells)."""
from cideq import geom as g
from cideq.cell import CellDraw, Pitch, mos_row, gate_line, m1, contact_span

CELL = "cideq_inv_1"
PINS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, 3, t)
    c.wells()
    s = p.edge + p.act_cont                  # source column (VSS / VDD)
    x = s + p.cont_gate                      # gate
    d = x + p.cont_gate                      # drain column (Y)
    for kind in "np":
        mos_row(c, kind, p.edge, d + p.act_cont, [s, d])
    gate_line(c, x, t.n_bot - R("Gat.c"), t.p_top + R("Gat.c"))
    ya = t.m1_track(5)                       # input pad on the middle track
    c.add(g.poly_pad(R, x, ya))
    nb, nt = contact_span(c, "n")
    pb, pt = contact_span(c, "p")
    nm_, pm_ = g._snap((t.n_bot + t.n_top) / 2), g._snap((t.p_bot + t.p_top) / 2)
    m1(c, (s, 0), (s, nm_))                  # VSS
    m1(c, (s, pm_), (s, t.H))                # VDD
    # Y: drain to drain around the input pad, through the pin bar on the next Metal2 track
    ky = 2
    xy = t.m2_track(ky)
    pad_top = ya + R("Cnt.a") / 2 + R("M1.c1")
    pad_bot = ya - R("Cnt.a") / 2 - R("M1.c1")
    lo = g._snap(pad_bot - R("M1.b") - R("M1.a") / 2)
    hi = g._snap(pad_top + R("M1.b") + R("M1.a") / 2)
    m1(c, (d, nm_), (d, lo), (xy, lo), (xy, hi), (d, hi), (d, pm_))
    c.pin("Y", ky, lo - R("M1.a") / 2, hi + R("M1.a") / 2, track_y=ya)
    # A: pad to the pin bar on track 0
    m1(c, (t.m2_track(0), ya), (x, ya))
    c.pin("A", 0, g._snap(nt + R("M1.b")), g._snap(pb - R("M1.b")), track_y=ya)
    c.rails()
    return c
