"""cideq_tspc_div2_2: TSPC divide-by-2 for the fast end of the chain, leakage-hardened.

The Yuan-Svensson TSPC of cideq_tspc_div2 (D = QB, static output inverter) with a
two-finger stage-3 pull-up and output inverter, plus two devices that keep the
dynamic nodes from drifting across their thresholds at mos_ff / 125 °C:

  stage 1 (p-latch)   MP1 QB VDD-n1, MP2 CK n1-A,  MN1 QB A-VSS
                      MNL (gate VSS) A-VSS       leaker: holds a floating-low A low, so MN2
                                                 stays off while B floats high (CK high)
  stage 2 (precharge) MP3 CK VDD-B,  MN3 CK B-n2,  MN2 A n2-VSS
  stage 3 (n-latch)   MP4 B VDD-QB (2 fingers), MN4 CK QB-n3, MN5 B n3-VSS
                      MK1 Q QB-n3                keeper: holds QB low while CK is low
                                                 (Q high, B precharged); cut by MN5 when B falls
  output              MP5 QB VDD-Q (2 fingers), MN6 QB Q-VSS (2 fingers)

Columns, left to right (x grows to the right):
  left group (no ring):  N  VSS | MN1 (QB line) | A | MNL (pad on the rail) | VSS
                         P  VDD | MP1 (QB line) | n1 | MP2 (CK pad) | A
  ring group:            N  VSS | MN2 (A) | n2 | MN3 (CK) | B || VSS | MN5 (B) | n3 | MN4 (CK) | QB | MK1 (Q) | n3
                         P  VDD | MP3 (CK) | B || VDD | MP4 | QB | MP4 | VDD   (MP4 gates on a bar below the band)
  right group (no ring): N  VSS | MN6 | Q | MN6 | VSS ;  P  VDD | MP5 | Q | MP5 | VDD
Both clocked NMOS (MN3, MN4) sit in one closed ptap ring.  QB reaches every QB
gate through the GatPoly bridge above the PMOS band; CK reaches MN4 through the
bridge below the NMOS band and MP2 through one Metal2 jumper; the two n3 columns
are joined by Metal1 below the NMOS band; Q crosses the ring's right bar in
Metal1 to MK1's pad.
"""
from cideq import geom as g
from cideq.cell import CellDraw, Pitch, mos_row, gate_line, m1, m2, contact_span

CELL = "cideq_tspc_div2_2"
DYNAMIC = True           # floating nodes: the bench measures its lowest toggle rate
PINS = {"CK": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
SITES = 17


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, SITES, t)
    c.wells()
    s = g._snap
    gc, ma, mb = R("Gat.c"), R("M1.a"), R("M1.b")
    nb, nt = contact_span(c, "n")
    pb, _ = contact_span(c, "p")
    nm_, pm_ = s((t.n_bot + t.n_top) / 2), s((t.p_bot + t.p_top) / 2)   # stripes start mid-band
    n_end = (t.n_bot - gc, t.n_top + gc)          # bare NMOS gate with end caps
    p_end = (t.p_bot - gc, t.p_top + gc)
    ymid = s((t.ring_top[0] + t.ring_top[1]) / 2)
    vh = R("V1.a") / 2 + R("V1.c1")               # half height of a Via1 landing on Metal1
    pad_m1 = R("Cnt.a") / 2 + R("M1.c1")          # half height of a pad's Metal1
    y_ck = t.ppad_y                               # the CK jumper runs on the PMOS pad row

    # ---------------- left group: stage 1 (no ring)
    o0 = s(p.edge + p.act_cont)                   # VSS / VDD
    o1 = s(o0 + p.cont_gate)                      # MN1 / MP1 (QB line)
    o2 = s(o1 + p.cont_gate)                      # A (NMOS drain)
    o3 = s(o2 + p.cont_gate)                      # MNL (gate VSS)
    o4 = s(o3 + p.cont_gate)                      # VSS
    k_ck = next(k for k in range(SITES) if t.m2_track(k) >= o1 + p.pad_gap)
    o5 = t.m2_track(k_ck)                         # MP2 (CK), its pad on the CK pin track
    o6 = s(o5 + p.stripe_via)                     # A (PMOS drain), clear of the CK via
    mos_row(c, "n", p.edge, o4 + p.act_cont, [o0, o2, o4])
    mos_row(c, "p", p.edge, o6 + p.act_cont, [o0, o6])
    gate_line(c, o1, n_end[0], t.tbridge_y[1])    # QB line, up to the top bridge
    gate_line(c, o5, t.ppad_y, p_end[1])          # MP2
    c.add(g.poly_pad(R, o5, t.ppad_y))
    # MNL: its gate pad sits below the NMOS band and is tied to the VSS rail
    y_lk = min(s(t.n_bot - R("Gat.d") - g.pad_half(R)), s(nb - mb - pad_m1))
    gate_line(c, o3, y_lk, n_end[1])
    c.add(g.poly_pad(R, o3, y_lk))

    # ---------------- ring group: stages 2 and 3, keeper
    xr0 = s(o4 + p.act_cont + p.ring_out)         # ring outer edge, clear of the left NMOS
    s0 = s(xr0 + p.ring_in + p.act_cont)          # VSS
    s1 = s(s0 + p.stripe_pad_low)                 # MN2 (A)
    s3 = s(s1 + p.pad_pitch)                      # MN3 / MP3 (CK)
    s4 = s(s3 + p.stripe_pad)                     # B
    t0 = s(s4 + p.act_cont + p.act_act + p.act_cont)   # VSS (N); VDD (P, MP4 block)
    t1 = s(t0 + p.stripe_pad_low)                 # MN5 (B); the MP4 bar pad above it
    t2 = s(t1 + p.stripe_pad_low)                 # n3
    t3 = s(t2 + p.cont_gate)                      # MN4 (CK), no pad
    t4 = s(t3 + p.cont_gate)                      # QB (NMOS drain)
    t5 = s(t4 + p.stripe_pad)                     # MK1 (Q), pad beside the QB stripe
    t6 = s(t5 + p.stripe_pad_low)                 # n3
    # MP4 block (P): VDD | MP4 | QB | MP4 | VDD, first column above MN5 (its gate bar's pad)
    q0 = t1                                       # VDD
    q1 = s(q0 + 2 * p.cont_gate)                  # QB
    q2 = s(q1 + 2 * p.cont_gate)                  # VDD
    xr1 = s(max(t6, q2) + p.act_cont + p.ring_in)  # ring outer edge on the right
    # ---------------- right group: output inverter (no ring)
    r0 = s(xr1 + p.ring_out + p.act_cont)         # VSS / VDD
    r1 = s(r0 + p.cont_gate)                      # MN6 / MP5 (QB)
    r2 = s(r1 + p.cont_gate)                      # Q
    r3 = s(r2 + p.cont_gate)                      # MN6 / MP5 (QB)
    r4 = s(r3 + p.cont_gate)                      # VSS / VDD
    assert r4 + p.act_cont + p.edge <= c.w, f"cell needs {r4 + p.act_cont + p.edge} µm, is {c.w}"
    c.guard_ring(xr0, xr1)
    for kind in "np":
        mos_row(c, kind, r0 - p.act_cont, r4 + p.act_cont, [r0, r2, r4])
    for x in (r1, r3):                            # QB gates run on up to the top bridge
        gate_line(c, x, n_end[0], t.tbridge_y[1])
    mos_row(c, "n", s0 - p.act_cont, s4 + p.act_cont, [s0, s4])
    mos_row(c, "n", t0 - p.act_cont, t6 + p.act_cont, [t0, t2, t4, t6])
    mos_row(c, "p", s3 - p.cont_gate - p.act_cont, s4 + p.act_cont, [s3 - p.cont_gate, s4])
    mos_row(c, "p", q0 - p.act_cont, q2 + p.act_cont, [q0, q1, q2])
    gate_line(c, s1, n_end[0], t.npad_y)                       # MN2
    gate_line(c, s3, t.bridge_y[0], t.npad_y)                  # MN3, down to the CK bridge
    gate_line(c, t3, t.bridge_y[0], n_end[1])                  # MN4, down to the CK bridge
    gate_line(c, t1, n_end[0], t.npad_y)                       # MN5
    gate_line(c, t5, n_end[0], t.npad_y)                       # MK1
    gate_line(c, s3, t.ppad_y, p_end[1])                       # MP3
    ph = g.pad_half(R)
    for x in (q0 + p.cont_gate, q1 + p.cont_gate):
        gate_line(c, x, t.ppad_y - ph, p_end[1])               # MP4 fingers, down to their bar
    c.add(g.rect("GatPoly", q0 - ph, t.ppad_y - ph, q1 + p.cont_gate + t.gate_l / 2, t.ppad_y + ph))
    c.add(g.rect("GatPoly", s3 - t.gate_l / 2, t.bridge_y[0], t3 + t.gate_l / 2, t.bridge_y[1]))
    for x in (s1, s3, t1, t5):
        c.add(g.poly_pad(R, x, t.npad_y))
    for x in (s3, q0):
        c.add(g.poly_pad(R, x, t.ppad_y))
    # QB bridge above the PMOS band: from the left group's QB gates to a pad on a QB drain
    c.add(g.rect("GatPoly", o1 - t.gate_l / 2, t.tbridge_y[0], r3 + t.gate_l / 2, t.tbridge_y[1]))
    c.add(g.poly_pad(R, q1, t.tpad_y))

    # ---------------- Metal1
    for x in (o0, o4, s0, t0, r0, r4):
        m1(c, (x, 0), (x, nm_))                   # VSS
    for x in (o0, s3 - p.cont_gate, q0, q2, r0, r4):
        m1(c, (x, pm_), (x, t.H))                 # VDD
    # MNL gate pad tied to the rail and to the VSS column beside it
    c.add({"Metal1": [g.box(o3 - R("Cnt.a") / 2, 0, o4, y_lk + pad_m1)]})
    m1(c, (r2, nm_), (r2, pm_))                   # Q
    m1(c, (t5, t.npad_y), (r2, t.npad_y))         # Q to MK1's pad, over the ring's right bar
    m1(c, (o2, nm_), (o2, t.npad_y), (s1, t.npad_y))  # A: NMOS drain to MN2's pad
    m1(c, (o6, pm_), (o6, t.npad_y))              # A: PMOS drain down to it
    m1(c, (s3, t.npad_y), (s3, t.ppad_y))         # CK: MN3 pad to MP3 pad
    m1(c, (s4, nm_), (s4, pm_))                   # B: drain to drain
    m1(c, (s4, ymid), (t1, ymid))                 # B to MN5 and the MP4 bar
    m1(c, (t1, t.npad_y), (t1, t.ppad_y))
    m1(c, (t4, nm_), (t4, t.ppad_y))              # QB: NMOS drain up to the PMOS drains
    m1(c, (q1, pm_), (q1, t.ppad_y), (t4, t.ppad_y))
    m1(c, (q1, pm_), (q1, t.tpad_y))              # QB up to the bridge pad
    # n3: both columns down below the band, joined under the QB column, midway between
    # the VSS rail and the contact stripes
    y_n3 = s((t.rail_w / 2 + nb) / 2)
    assert min(y_n3 - ma / 2 - t.rail_w / 2, nb - y_n3 - ma / 2) >= mb
    m1(c, (t2, nm_), (t2, y_n3), (t6, y_n3), (t6, nm_))

    # ---------------- Metal2 jumper (CK) and its Via1
    def via(x, y):                                # the jumper runs horizontally
        c.add(g.via1(R, x, y, m1_vertical=True, m2_vertical=False))
    # CK: MP2's pad (pin track) to a via left of MP3's pad
    xv = s(s3 - p.cont_gate)
    via(o5, y_ck)
    via(xv, y_ck)
    land = g.via1(R, xv, y_ck, m1_vertical=True, m2_vertical=False)["Metal1"][0]
    c.add({"Metal1": [g.box(land.left / 1000, land.bottom / 1000, s3 + ma / 2, land.top / 1000)]})
    m2(c, (o5, y_ck), (xv, y_ck))
    # ---------------- pins
    yck = t.m1_track(6)
    ck_top = s(yck + R("V1.a") / 2 + R("V1.c1"))
    ck_bot = min(s(t.ppad_y - vh), s(ck_top - R("M1.d") / c.pin_w - 0.0049))
    c.pin("CK", k_ck, ck_bot, ck_top, track_y=yck)
    # Q: a pin bar on the next Metal2 track right of the Q column, joined to it
    k_q = next(k for k in range(SITES) if t.m2_track(k) > r2)
    yq = t.m1_track(5)
    q_bot, q_top = s(nt + mb), s(pb - mb)
    c.pin("Q", k_q, q_bot, q_top, track_y=yq)
    c.add({"Metal1": [g.box(r2 - ma / 2, q_bot, t.m2_track(k_q), q_top)]})   # bar and column as one
    c.rails()
    return c
