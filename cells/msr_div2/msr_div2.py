"""cideq_msr_div2: static master-slave divide-by-2 with asynchronous active-low reset.

Circuit (cdl/cideq_msr_div2.cdl, 28 devices):

  clock buffer      ckb = !CK (MN0/MP0), ckp = !ckb (MN0B/MP0B)
  master input      clocked inverter a = !sd while CK is low (MN1A/MN1 ckb, MP1A/MP1 ckp)
  master            mb = NAND(a, RESET_B) (MN2 MN3 / MP2 MP3)
                    keeper f = !mb (MN4/MP4) back to a through a transmission gate while
                    CK is high (MN5 ckp / MP5 ckb)
  slave input       transmission gate c = mb while CK is high (MN6 ckp / MP6 ckb)
  slave             sd = !c (MN7/MP7), keeper e = NAND(sd, RESET_B) (MN8 MN9 / MP8 MP9)
                    back to c through a transmission gate while CK is low (MN10 ckb / MP10 ckp)
  output            Q = !c (MN12/MP12)

Why this topology (figures: the project's divider bench on the schematic, tt 27 °C):
* Static: each storage node (a, c) is driven in both clock phases, by its input stage or
  by its keeper loop, so there is no lowest toggle rate.
* Reset acts through the two NANDs: RESET_B low forces mb = 1, which the slave (transparent
  while CK is high) copies to c, and e = 1, which the slave keeper (closed while CK is low)
  puts on c; so Q = !c = 0 in both clock phases, without a glitch.  After RESET_B returns
  high, in either clock phase, the first rising CK edge sets Q.  No inverted reset is needed.
* The master input is a clocked inverter, not a transmission gate: its input sd is then a
  gate-only load (no charge sharing between the latches at the clock edge) and the
  inversion the divider needs comes for free; a transmission gate would need a separate
  inverter in the loop.  With the transmission-gate input the schematic divided to
  3.28 GHz, with the clocked inverter to 3.92 GHz.
* Feedback through transmission gates, with minimum keepers (Cnt.a + 2 Cnt.c = 0.30 µm
  wide, the narrowest contacted Activ): the keeper is cut off while the input writes, so
  nothing fights; keepers as wide as the forward devices gave 2.84 GHz instead of 3.28 GHz.
* The clock pin drives one inverter; the two phases are made inside (ckb, ckp), so their
  edges do not depend on the slope at CK, and C_CK is 3.1 fF extracted (6.3 fF on the
  unbuffered schematic).  The buffer costs 2 % of the toggle rate (4.18 -> 4.10 GHz).
* No Q_N pin: the loop node sd would drive it through one more inverter (4 % of the rate).

Layout (tall template, 21 sites).  MN0, the one NMOS on CK, sits with MN0B in a closed ptap
ring at the left edge (template rule tall.c); the NMOS on the inner phases ckb/ckp (MN1,
MN5, MN6, MN10) are in the tapless part, like all others.  Columns, left to right
(N row / P row, "|" a contact; the order with the fewest diffusion breaks, found by search):

  ring  S1: ckp | MN0B ckb | VSS | MN0 CK | ckb                   (PMOS alike, VDD)
        S2: VSS | MN3 RB | n1  | MN2 a | mb | MN6 ckp | c | MN10 ckb | e | MN8 sd | n2  | MN9 RB | VSS
            mb  | MP3 RB | VDD | MP2 a | mb | MP6 ckb | c | MP10 ckp | e | MP8 sd | VDD | MP9 RB | e
        S3: sd | MN7 c | VSS | MN1A sd | n0 | MN1 ckb | a | MN5 ckp | f | MN4 mb | VSS | MN12 c | Q
            sd | MP7 c | VDD | MP1A sd | p0 | MP1 ckp | a | MP5 ckb | f | MP4 mb | VDD | MP12 c | Q

The keepers sit at the bottom of their bands (one contact per column).  The two
transmission-gate pairs (MN6 MN10 / MP6 MP10 and MN1 MN5 / MP1 MP5) have complementary clocks
on their N and P gates; inside a pair the two ckp gates are one GatPoly line bent across the
channel between the bands and the two ckb pads are joined in Metal1 across it, so a pair
takes ckp from above and ckb from the side.  ckp runs on a GatPoly bridge above the PMOS band
(from S1's ckp contact), ckb on Metal1 in the lower pad row; RESET_B (MN3/MN9) and c (MN7/MN12)
on GatPoly bridges below the NMOS band.  Source/drain nets join their N and P contacts in
Metal2 (vertical), which leaves the channel between the bands to Metal1; a and mb cross the
cell in Metal2 above the PMOS band, c in Metal2 below the NMOS band, none over the rails.
Pins CK, RESET_B, Q: Metal1 bars on Metal2 tracks with Via1 room on Metal1 track 5.
"""
import math

from cideq import geom as g
from cideq.cell import CellDraw, Pitch, gate_line, m1, m2

CELL = "cideq_msr_div2"
DYNAMIC = False          # static: no lowest toggle rate
PINS = {"CK": "input", "RESET_B": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
SITES = 21


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, SITES, t)
    c.wells()
    s = g._snap

    def up(v):                               # to the grid, upwards
        return math.ceil(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000

    def down(v):                             # to the grid, downwards
        return math.floor(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000

    gl, gc, gb, gd = t.gate_l, R("Gat.c"), R("Gat.b"), R("Gat.d")
    ca, cc, ce = R("Cnt.a"), R("Cnt.c"), R("Cnt.e")
    ma, mb_, mc1 = R("M1.a"), R("M1.b"), R("M1.c1")
    va, vc, vc1 = R("V1.a"), R("V1.c"), R("V1.c1")
    m2c1, m2a, m2b = R("M2.c1"), R("Mn.a"), R("Mn.b")
    ph = g.pad_half(R)                       # half a poly pad
    wk = s(ca + 2 * cc)                      # keeper width: the narrowest contacted Activ
    cg = p.cont_gate                         # contact to gate (contacted pitch / 2)
    ac = p.act_cont                          # Activ edge to contact centre
    n0, n1 = t.n_bot, t.n_top
    p0, p1 = t.p_bot, t.p_top
    nk = (n0, s(n0 + wk))                    # narrow NMOS: at the bottom of the band
    pk = (p0, s(p0 + wk))                    # narrow PMOS: at the bottom of the band
    n_end = s(n0 - gc)                       # bare gate end caps
    p_end = s(p1 + gc)
    hv = s(va / 2)

    # ---------------- levels of the channel between the bands (Metal1 tracks T1..T3)
    T1 = t.npad_y                                        # pads just clear of the NMOS band
    stripe_p = s(p0 + cc - mc1)                          # lowest Metal1 of a PMOS contact
    # T3: a via landing (V1.a + 2 V1.c tall) still M1.b under the PMOS contacts
    T3 = s(stripe_p - mb_ - hv - vc)
    assert T3 + ca / 2 <= p0 - ce + 1e-9                 # pad contact clear of the PMOS band
    # the bent ckp GatPoly between the T1 and T3 pads (Gat.b each side)
    yj0, yj1 = s(T1 + ph + gb), s(T3 - ph - gb)
    assert yj1 - yj0 >= gl - 1e-9, "no room for the bent gate between the pad rows"
    yj0 = down((yj0 + yj1 - gl) / 2)                    # centred between the pads
    yj1 = s(yj0 + gl)
    T2 = s((T1 + T3) / 2)                                # RESET_B pad row
    assert T2 - ca / 2 - (T1 + ca / 2) >= mb_ - 1e-9
    yv_n = s((nk[0] + nk[1]) / 2)                        # Via1 on an NMOS contact (narrow level)
    yv_p = s((pk[0] + pk[1]) / 2)                        # Via1 on a PMOS contact (narrow level)
    rail_top = t.rail_w / 2
    # Metal2 rows: below the NMOS band (c), above the PMOS band (a, mb); clear of the rails'
    # Via1 stacks (the block's power grid lands Metal2 on the rails: Mn.b from them) and of
    # the source/drain Metal2 straps
    y2_lo = s(rail_top + m2b + m2a / 2)
    # the pad row below the NMOS band is the same level: a Via1 landing there clears the VSS
    # rail and the NMOS contacts by M1.b, its contact clears the band by Cnt.e
    yb = y2_lo
    assert yb - hv - vc - rail_top >= mb_ - 1e-9
    assert n0 + cc - mc1 - (yb + hv + vc) >= mb_ - 1e-9
    assert n0 - (yb + ca / 2) >= ce - 1e-9
    y2_a = s(yv_p + hv + m2c1 + m2b + m2a / 2)           # a: above the straps' upper ends
    y2_mb = s(min(t.H - rail_top - m2b - m2a / 2, t.H - rail_top - mb_ - hv - vc))   # mb
    assert y2_mb - y2_a >= m2a + m2b - 1e-9

    # ---------------- columns
    # S1 in the ring at the left edge
    a1 = p.ring_in
    S1 = [s(a1 + ac + k * cg) for k in range(5)]          # ckp, MN0B, VSS, MN0, ckb
    e1 = s(S1[4] + ac)
    xr1 = s(e1 + p.ring_in)
    # S2 and S3, contacted pitch throughout
    a2 = s(xr1 + p.ring_out)
    S2 = [s(a2 + ac + k * cg) for k in range(13)]         # s0 g1 s1 g2 ... g6 s6
    e2 = s(S2[12] + ac)
    a3 = s(e2 + p.act_act)
    # Q (last contact of S3) on a Metal2 track: the pin
    kq = next(k for k in range(SITES) if t.m2_track(k) >= a3 + ac + 12 * cg - 1e-9)
    a3 = s(t.m2_track(kq) - 12 * cg - ac)
    S3 = [s(a3 + ac + k * cg) for k in range(13)]
    e3 = s(S3[12] + ac)
    assert e3 + p.edge <= c.w + 1e-9, f"cell needs {e3 + p.edge} µm, is {c.w}"

    def sd(strip, k):
        return strip[2 * k]

    def gx(strip, k):
        return strip[2 * k - 1]

    # ---------------- helpers
    def act(x0, x1, y0, y1):
        c.add(g.rect("Activ", x0, y0, x1, y1))

    def contact(x, y0, y1):
        c.add(g.sd_contact(R, x, y0, y1))

    def poly(x0, y0, x1, y1):
        c.add(g.rect("GatPoly", x0, y0, x1, y1))

    def vgate(x, y0, y1):
        gate_line(c, x, y0, y1)

    def pad_h(x, y):
        """Contacted poly pad, Metal1 endcaps left and right (one Cnt.a high)."""
        c.add(g.rect("GatPoly", x - ph, y - ph, x + ph, y + ph),
              g.rect("Cont", x - ca / 2, y - ca / 2, x + ca / 2, y + ca / 2),
              g.rect("Metal1", x - ca / 2 - mc1, y - ca / 2, x + ca / 2 + mc1, y + ca / 2))

    def pad_v(x, y):
        c.add(g.poly_pad(R, x, y))

    def via(x, y, m1_vertical=True, m2_vertical=True):
        c.add(g.via1(R, x, y, m1_vertical=m1_vertical, m2_vertical=m2_vertical))

    def box1(x0, y0, x1, y1, layer="Metal1"):
        c.add(g.rect(layer, x0, y0, x1, y1))

    ypin = t.m1_track(5)                                 # pin Via1 row (middle of the channel)
    pin_lo, pin_hi = s(ypin - hv - vc1), s(ypin + hv + vc1)

    # a pin bar over an NMOS contact column (full height) and under a PMOS one clears both
    assert pin_lo - (n1 - cc + mc1) >= mb_ - 1e-9 and stripe_p - pin_hi >= mb_ - 1e-9

    m1_area = R("M1.d")

    def landing(x, y0, y1, w=None):
        """Metal1 column x from y0 up to at least M1.d of area (a small contact + Via1)."""
        w = w or s(va + 2 * vc)
        y1 = max(y1, up(y0 + m1_area / w))
        box1(s(x - w / 2), y0, s(x + w / 2), y1)

    # ================================================================ S1 (ring)
    c.guard_ring(0.0, xr1)
    act(a1, e1, n0, n1)
    act(a1, e1, p0, p1)
    # NMOS contacts: one contact each, at the bottom of the band (the pads above stay clear)
    for x in (S1[0], S1[2], S1[4]):
        contact(x, *nk)
        contact(x, p0, p1)
    x_b, x_ck = S1[1], S1[3]                              # MN0B/MP0B (ckb), MN0/MP0 (CK)
    ppad = t.ppad_y
    vgate(x_b, t.bridge_y[0], T1)                         # MN0B: down to the ring's bridge
    vgate(x_ck, n_end, T1)                                # MN0
    for x in (x_b, x_ck):
        pad_v(x, T1)
        pad_v(x, ppad)
        vgate(x, ppad, p_end)
        m1(c, (x, T1), (x, ppad))                          # N pad to P pad
    # ckb reaches MN0B's gate through a GatPoly bridge below the band, contacted right of
    # the ckb contact
    x_bp = s(x_ck + gl / 2 + gb + ph)
    assert x_bp + ph + gd <= xr1 - t.ring_w + 1e-9
    poly(x_b - gl / 2, t.bridge_y[0], x_bp + ph, t.bridge_y[1])
    pad_h(x_bp, yb)
    box1(S1[4] - ma / 2, yb - ca / 2, x_bp, nk[0] + cc)  # ckb contact down to the pad
    # VSS / VDD
    m1(c, (S1[2], 0), (S1[2], yv_n))
    m1(c, (S1[2], yv_p), (S1[2], t.H))
    # ckp: N contact to P contact left of the MN0B pads (M1.b as if they had side endcaps)
    xj = s(x_b - ca / 2 - mc1 - mb_ - ma / 2)
    assert xj < S1[0]
    m1(c, (S1[0], yv_n), (xj, yv_n), (xj, yv_p), (S1[0], yv_p))
    # ckb: N contact to P contact in Metal2, clear of the CK pin's Via1 access
    kck = next(k for k in range(SITES) if t.m2_track(k) >= x_ck - 1e-9)   # over the ckb column
    x_ckpin = t.m2_track(kck)
    assert x_ckpin + c.pin_w / 2 <= S1[4] + cg
    x_ckb2 = s(x_ckpin + m2a / 2 + m2b + m2a / 2)        # the strap, one Mn.b from the access
    via(S1[4], yv_n, m2_vertical=False)
    via(S1[4], yv_p, m2_vertical=False)
    m2(c, (S1[4], yv_n), (x_ckb2, yv_n), (x_ckb2, yv_p), (S1[4], yv_p))

    # CK: the pads' strap and the pin bar on the next Metal2 track
    box1(x_ck - ma / 2, pin_lo, x_ckpin, pin_hi)
    c.pin("CK", kck, pin_lo, pin_hi, track_y=ypin)

    # ================================================================ S2
    full_n, full_p = (n0, n1), (p0, p1)
    xj2 = s(gx(S2, 4) - gl / 2 - gd)                     # full -> narrow at c (s3)
    assert xj2 - (gx(S2, 3) + gl / 2) >= R("Act.c") - 1e-9
    for y in (full_n, full_p):
        act(a2, xj2, *y)
    act(s(sd(S2, 3) - ac), e2, *nk)
    act(s(sd(S2, 3) - ac), e2, *pk)
    # contacts (N): VSS, mb full; c, e, VSS narrow; (P): mb, VDD, mb full; c, e, VDD, e narrow
    contact(sd(S2, 0), *full_n)
    contact(sd(S2, 2), *full_n)
    for k in (3, 4, 6):
        contact(sd(S2, k), *nk)
    for k in (0, 1, 2):
        contact(sd(S2, k), *full_p)
    for k in (3, 4, 5, 6):
        contact(sd(S2, k), *pk)
    g_rb1, g_a, g_tg2, g_tgs, g_ns, g_rb2 = (gx(S2, k) for k in range(1, 7))
    # RESET_B gates: down to their bridge below the NMOS band
    for x in (g_rb1, g_rb2):
        vgate(x, t.bridge_y[0], p_end)
    poly(g_rb1 - gl / 2, t.bridge_y[0], g_rb2 + gl / 2, t.bridge_y[1])
    vgate(g_a, n_end, p_end)
    vgate(g_ns, n_end, p_end)

    def tg_pair(xl, xr, ck_left_n):
        """Two transmission-gate columns xl, xr.  ck_left_n: the left column's NMOS gate is
        ckp (S2: MN6 left) -- the ckp GatPoly runs from the left NMOS gate to the right PMOS
        gate, which goes on up to the ckp bridge; the ckb Metal1 joins the right NMOS pad (T1)
        and the left PMOS pad (T3).  Otherwise mirrored: ckp from the left PMOS gate (up to
        the bridge) to the right NMOS gate, ckb from the left NMOS pad to the right PMOS pad."""
        if ck_left_n:
            vgate(xl, n_end, yj1)                          # ckp: left N gate up
            poly(xl - gl / 2, yj0, xr + gl / 2, yj1)
            vgate(xr, yj0, t.tbridge_y[1])                 # right P gate up to the bridge
            vgate(xr, n_end, T1)                           # ckb: right N gate to its pad
            pad_h(xr, T1)
            vgate(xl, T3, p_end)                           # left P gate from its pad
            pad_h(xl, T3)
            m1(c, (xr, T1), (xr, T3), (xl, T3))
        else:
            vgate(xl, yj0, t.tbridge_y[1])                 # ckp: left P gate down
            poly(xl - gl / 2, yj0, xr + gl / 2, yj1)
            vgate(xr, n_end, yj1)                          # right N gate up
            vgate(xl, n_end, T1)                           # ckb: left N gate to its pad
            pad_h(xl, T1)
            vgate(xr, T3, p_end)                           # right P gate from its pad
            pad_h(xr, T3)
            m1(c, (xl, T1), (xl, T3), (xr, T3))

    tg_pair(g_tg2, g_tgs, True)

    # ================================================================ S3
    xj3a = s(gx(S3, 4) - gl / 2 - gd)                    # full -> narrow at a (s3)
    xj3b = s(gx(S3, 5) + gl / 2 + gd)                    # narrow -> full at VSS (s5)
    assert xj3a - (gx(S3, 3) + gl / 2) >= R("Act.c") - 1e-9
    assert gx(S3, 6) - gl / 2 - xj3b >= R("Act.c") - 1e-9
    for y in (full_n, full_p):
        act(a3, xj3a, *y)
        act(xj3b, e3, *y)
    act(s(sd(S3, 3) - ac), s(sd(S3, 5) + ac), *nk)
    act(s(sd(S3, 3) - ac), s(sd(S3, 5) + ac), *pk)
    for k in (0, 1, 6):
        contact(sd(S3, k), *full_n)
        contact(sd(S3, k), *full_p)
    for k in (3, 4, 5):
        contact(sd(S3, k), *nk)
        contact(sd(S3, k), *pk)
    g_si, g_c2d, g_c2c, g_tgm, g_fi, g_qi = (gx(S3, k) for k in range(1, 7))
    for x in (g_si, g_qi):                               # c: down to its bridge
        vgate(x, t.bridge_y[0], p_end)
    poly(g_si - gl / 2, t.bridge_y[0], g_qi + gl / 2, t.bridge_y[1])
    vgate(g_c2d, n_end, p_end)
    vgate(g_fi, n_end, t.tpad_y)                          # mb: up to its pad above the band
    tg_pair(g_c2c, g_tgm, False)

    # ckp bridge above the PMOS band: S1's ckp contact -> MP10 (S2) -> MP1 (S3)
    poly(S1[0] - ph, t.tbridge_y[0], g_c2c + gl / 2, t.tbridge_y[1])
    pad_h(S1[0], t.tpad_y)
    m1(c, (S1[0], yv_p), (S1[0], t.tpad_y))

    # ================================================================ supplies
    for x in (sd(S2, 0), sd(S2, 6), sd(S3, 1), sd(S3, 5)):
        m1(c, (x, 0), (x, yv_n))
    for x in (sd(S2, 1), sd(S2, 5), sd(S3, 1), sd(S3, 5)):
        m1(c, (x, yv_p), (x, t.H))

    # ================================================================ Metal2 straps (N row to P row)
    def strap(x, top=None, narrow_n=True, narrow_p=True, y_n=None):
        # lower end: Metal2 endcaps sideways (the c row below stays Mn.b clear); upper end
        # along the strap (the a row's vertical drop passes beside it)
        y_n = yv_n if y_n is None else y_n
        via(x, y_n, m1_vertical=True, m2_vertical=False)
        via(x, yv_p, m1_vertical=True, m2_vertical=True)
        if narrow_n:
            landing(x, s(yv_n - hv - vc1), s(yv_n + hv + vc1))
        if narrow_p:
            landing(x, s(yv_p - hv - vc1), s(yv_p + hv + vc1))
        m2(c, (x, y_n), (x, top if top is not None else yv_p))

    strap(sd(S2, 2), narrow_n=False, narrow_p=False)     # mb
    strap(sd(S2, 3))                                     # c
    strap(sd(S2, 4))                                     # e
    # sd: its Via1 in the middle of the full contact column, clear of the c pad below
    strap(sd(S3, 0), narrow_n=False, narrow_p=False, y_n=s((n0 + n1) / 2))
    strap(sd(S3, 3), y2_a)                               # a, on up to its Metal2 row
    strap(sd(S3, 4))                                     # f
    # e: the PMOS e at S2's end
    via(sd(S2, 6), yv_p, m1_vertical=True, m2_vertical=False)
    landing(sd(S2, 6), s(yv_p - hv - vc1), s(yv_p + hv + vc1))
    m2(c, (sd(S2, 4), yv_p), (sd(S2, 6), yv_p))

    # ================================================================ routes
    # ckb: Metal1 on T1 from S1's strap to the pairs' NMOS pads
    via(x_ckb2, T1)
    m1(c, (x_ckb2, T1), (g_c2c, T1))
    # RESET_B pin left of S2, joined to MN3/MP3's pad on T2
    krb = next(k for k in range(SITES) if t.m2_track(k) >= x_ckb2 + m2a + m2b + m2a / 2 - 1e-9)
    x_rb = t.m2_track(krb)
    pad_h(g_rb1, T2)
    m1(c, (x_rb, T2), (g_rb1, T2))
    c.pin("RESET_B", krb, pin_lo, pin_hi, track_y=ypin)
    # sd: strap -> MN8/MP8 (S2) and MN1A/MP1A (S3) on T3
    pad_h(g_ns, T3)
    pad_h(g_c2d, T3)
    m1(c, (g_ns, T3), (g_c2d, T3))
    m1(c, (sd(S3, 0), T3), (sd(S3, 0), yv_p))           # the PMOS sd contact down to T3
    # a: Metal2 row above the PMOS band, down to MN2/MP2's pad on T3 left of the mb strap
    x_a2 = s(sd(S2, 2) - m2a - m2b)
    pad_h(g_a, T3)
    via(x_a2, T3, m1_vertical=False)
    m1(c, (x_a2, T3), (g_a, T3))
    # M1.d: the landing widened to the left; on the right only the pad (one Cnt.a high), so that
    # it stays M1.b below the mb strap's landing on the PMOS contact
    la = up((m1_area - (ca / 2 + mc1) * ca) / (va + 2 * vc))
    box1(s(g_a - la), s(T3 - hv - vc), g_a, s(T3 + hv + vc))
    m2(c, (x_a2, T3), (x_a2, y2_a), (sd(S3, 3), y2_a))
    # mb: PMOS contacts (S2 s0, s2) up to a Metal2 row under the VDD rail, to MN4/MP4's pad
    for x in (sd(S2, 0), sd(S2, 2)):
        m1(c, (x, yv_p), (x, y2_mb))
        via(x, y2_mb, m1_vertical=False)
    # MN4/MP4's pad left of its gate, M1.b clear of the VDD column beside it
    x_fp = s(sd(S3, 5) - ma / 2 - mb_ - (va / 2 + vc1))
    assert x_fp + ph >= g_fi - gl / 2                   # the pad reaches the gate line
    pad_h(x_fp, t.tpad_y)
    poly(x_fp, s(t.tpad_y - gl / 2), g_fi, s(t.tpad_y + gl / 2))
    box1(s(x_fp - va / 2 - vc1), s(t.tpad_y - ca / 2), s(x_fp + va / 2 + vc1), s(y2_mb + hv + vc))
    via(x_fp, y2_mb, m1_vertical=False)
    m2(c, (sd(S2, 0), y2_mb), (x_fp, y2_mb))
    # c: S2's c contact down to a Metal2 row below the NMOS band, to the c bridge's pad
    x_cp = s(sd(S3, 1) - ma / 2 - mb_ - (va / 2 + vc1))
    pad_h(x_cp, yb)
    poly(x_cp - ph, t.bridge_y[0], g_si, t.bridge_y[1])
    via(x_cp, yb, m1_vertical=False, m2_vertical=False)
    lc = up(m1_area / (va + 2 * vc))                    # M1.d: the landing widened to the left
    box1(s(x_cp + va / 2 + vc1 - lc), s(yb - hv - vc), s(x_cp + va / 2 + vc1), s(yb + hv + vc))
    wv = s(va + 2 * vc)
    box1(s(sd(S2, 3) - wv / 2), s(yb - hv - vc), s(sd(S2, 3) + wv / 2), s(yv_n))
    via(sd(S2, 3), yb, m1_vertical=False, m2_vertical=False)
    m2(c, (sd(S2, 3), y2_lo), (x_cp, y2_lo))
    # Q: contact to contact, the pin bar on its Metal2 track
    m1(c, (sd(S3, 6), yv_n), (sd(S3, 6), yv_p))
    c.pin("Q", kq, pin_lo, pin_hi, track_y=ypin)
    c.rails()
    return c
