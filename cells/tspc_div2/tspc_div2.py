"""cideq_tspc_div2: true-single-phase-clock divide-by-2 on the tall template.

Yuan-Svensson TSPC flip-flop with its inverted output fed back (D = QB) and
a static output inverter:

  stage 1 (p-latch)  MP1 QB  VDD-n1, MP2 CK n1-A,  MN1 QB A-VSS
  stage 2 (precharge) MP3 CK VDD-B,  MN3 CK B-n2,  MN2 A  n2-VSS
  stage 3 (n-latch)  MP4 B  VDD-QB,  MN4 CK QB-n3, MN5 B  n3-VSS
  output             MP5 QB VDD-Q,   MN6 QB Q-VSS

Both clocked NMOS (MN3, MN4) and the rest of stages 2-3 sit inside one
closed ptap ring (the template's guard ring).  Their gates are contacted
inside the ring; Metal1 crosses the ring's top bar to the PMOS gates.

Columns, left to right (x grows to the right):
  left group  (no ring):  Q | MN6/MP5 (QB) | VSS/VDD | MN1/MP1 (QB) | A ; MP2 (CK) | A
  ring group:  VSS | MN2 (A) | n2 | MN3/MP3 (CK) | B  ||  VSS/VDD | MN5/MP4 (B) | n3 | MN4 (CK) | QB
QB reaches the left group's gates through a GatPoly bridge above the PMOS
band; CK reaches MN4 through a GatPoly bridge below the NMOS band and MP2
through one Metal2 jumper.
"""
from cideq import geom as g
from cideq.cell import CellDraw, Pitch, mos_row, gate_line, m1, m2, contact_span

CELL = "cideq_tspc_div2"
DYNAMIC = True           # floating nodes: the bench measures its lowest toggle rate
PINS = {"CK": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
SITES = 12


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, SITES, t)
    c.wells()
    s = g._snap
    gc = R("Gat.c")
    nb, nt = contact_span(c, "n")
    pb, pt = contact_span(c, "p")
    nm_, pm_ = s((t.n_bot + t.n_top) / 2), s((t.p_bot + t.p_top) / 2)   # stripes start mid-band
    n_end = (t.n_bot - gc, t.n_top + gc)          # bare NMOS gate with end caps
    p_end = (t.p_bot - gc, t.p_top + gc)

    # ---------------- left group: output inverter and stage 1 (no ring)
    l0 = s(p.edge + p.act_cont)                   # Q
    l1 = s(l0 + p.cont_gate)                      # MN6 / MP5 (QB)
    l2 = s(l1 + p.cont_gate)                      # VSS / VDD
    l3 = s(l2 + p.cont_gate)                      # MN1 / MP1 (QB)
    l4 = s(l3 + p.cont_gate)                      # A (NMOS drain)
    l5 = t.m2_track(3)                            # MP2 (CK), its pad on the CK pin track
    assert l5 >= l3 + p.pad_gap
    l6 = s(l5 + p.stripe_via)                     # A (PMOS drain), clear of the CK via
    mos_row(c, "n", p.edge, l4 + p.act_cont, [l0, l2, l4])
    mos_row(c, "p", p.edge, l6 + p.act_cont, [l0, l2, l6])
    for x in (l1, l3):                            # QB gates run on up to the top bridge
        gate_line(c, x, n_end[0], t.tbridge_y[1])
    gate_line(c, l5, t.ppad_y, p_end[1])
    c.add(g.poly_pad(R, l5, t.ppad_y))

    # ---------------- ring group: stages 2 and 3
    xr0 = s(l4 + p.act_cont + p.ring_out)         # ring outer edge, clear of the left NMOS
    s0 = s(xr0 + p.ring_in + p.act_cont)          # VSS
    s1 = s(s0 + p.stripe_pad_low)                 # MN2 (A), pad clear of the VSS stripe
    s3 = s(s1 + p.pad_pitch)                      # MN3 / MP3 (CK)
    s4 = s(s3 + p.stripe_pad)                     # B
    t0 = s(s4 + p.act_cont + p.act_act + p.act_cont)   # VSS / VDD
    t1 = s(t0 + p.stripe_pad_low)                 # MN5 / MP4 (B)
    t3 = s(t1 + p.pad_gap)                        # MN4 (CK), no pad
    t4 = s(t3 + p.cont_gate)                      # QB (NMOS drain)
    q2 = s(t1 + p.stripe_pad)                     # QB (PMOS drain), clear of MP4's pad
    xr1 = s(t4 + p.act_cont + p.ring_in)
    assert xr1 <= c.w, f"ring group needs {xr1} µm, cell is {c.w}"
    c.guard_ring(xr0, c.w)
    mos_row(c, "n", s0 - p.act_cont, s4 + p.act_cont, [s0, s4])
    mos_row(c, "n", t0 - p.act_cont, t4 + p.act_cont, [t0, t4])
    mos_row(c, "p", s3 - p.cont_gate - p.act_cont, s4 + p.act_cont, [s3 - p.cont_gate, s4])
    mos_row(c, "p", t0 - p.act_cont, q2 + p.act_cont, [t0, q2])
    gate_line(c, s1, n_end[0], t.npad_y)                       # MN2
    gate_line(c, s3, t.bridge_y[0], t.npad_y)                  # MN3, down to the CK bridge
    gate_line(c, t3, t.bridge_y[0], n_end[1])                  # MN4, down to the CK bridge
    gate_line(c, t1, n_end[0], t.npad_y)                       # MN5
    gate_line(c, s3, t.ppad_y, p_end[1])                       # MP3
    gate_line(c, t1, t.ppad_y, p_end[1])                       # MP4
    c.add(g.rect("GatPoly", s3 - t.gate_l / 2, t.bridge_y[0], t3 + t.gate_l / 2, t.bridge_y[1]))
    for x in (s1, s3, t1):
        c.add(g.poly_pad(R, x, t.npad_y))
    for x in (s3, t1):
        c.add(g.poly_pad(R, x, t.ppad_y))
    # QB bridge above the PMOS band: from the left group's QB gates to a pad on the QB drain
    c.add(g.rect("GatPoly", l1 - t.gate_l / 2, t.tbridge_y[0], q2, t.tbridge_y[1]))
    c.add(g.poly_pad(R, q2, t.tpad_y))

    # ---------------- Metal1
    ymid = s((t.ring_top[0] + t.ring_top[1]) / 2)
    for x in (l2, s0, t0):
        m1(c, (x, 0), (x, nm_))                   # VSS
    for x in (l2, s3 - p.cont_gate, t0):
        m1(c, (x, pm_), (x, t.H))                 # VDD
    m1(c, (l0, nm_), (l0, pm_))                   # Q
    m1(c, (l4, nm_), (l4, t.npad_y), (s1, t.npad_y))  # A: NMOS drain to MN2's pad
    m1(c, (l6, pm_), (l6, t.npad_y))              # A: PMOS drain down to it
    m1(c, (s3, t.npad_y), (s3, t.ppad_y))         # CK: MN3 pad to MP3 pad
    m1(c, (s4, nm_), (s4, pm_))                   # B: drain to drain
    m1(c, (s4, ymid), (t1, ymid))                 # B to MN5/MP4
    m1(c, (t1, t.npad_y), (t1, t.ppad_y))
    m1(c, (t4, nm_), (t4, ymid), (q2, ymid), (q2, t.tpad_y))  # QB: drains and up to the bridge pad
    # CK to MP2: a Metal2 jumper from a via left of MP3's pad to MP2's pad
    xv = s(s3 - p.cont_gate)
    v = c.add(g.via1(R, xv, t.ppad_y), g.via1(R, l5, t.ppad_y))
    land = g.via1(R, xv, t.ppad_y)["Metal1"][0]
    c.add({"Metal1": [g.box(land.left / 1000, land.bottom / 1000, s3 + R("M1.a") / 2, land.top / 1000)]})
    m2(c, (l5, t.ppad_y), (xv, t.ppad_y))

    # ---------------- pins
    yck = t.m1_track(6)
    ck_top = s(yck + R("V1.a") / 2 + R("V1.c1"))
    ck_bot = min(s(t.ppad_y - R("V1.a") / 2 - R("V1.c1")), s(ck_top - R("M1.d") / c.pin_w - 0.0049))
    c.pin("CK", 3, ck_bot, ck_top, track_y=yck)
    yq = t.m1_track(5)
    c.pin("Q", 0, s(nt + R("M1.b")), s(pb - R("M1.b")), track_y=yq)
    c.rails()
    return c
