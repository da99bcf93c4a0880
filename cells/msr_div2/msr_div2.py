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
  edges do not depend on the slope at CK (6.3 fF on the unbuffered schematic against one
  inverter's input).  The buffer costs 2 % of the toggle rate (4.18 -> 4.10 GHz).
* No Q_N pin: the loop node sd would drive it through one more inverter (4 % of the rate).

Layout (tall template, 21 sites = 10.08 µm).  One closed, tied ptap ring round the whole cell
(CellDraw.guard_ring(0, w)), so that all six NMOS whose gate is CK, ckb or ckp (MN0, MN0B,
MN1, MN10, MN5, MN6) sit inside it, and the other eight with them.  Why one ring and why round
everything: the clocked NMOS stand in the middles of both long strips (S2, S3 below), and a ring
wall inside the cell costs Act.b + ring + pSD spacing (0.72 µm from N+ outside to N+ inside)
and breaks a strip at a shared contact (another 0.30 µm); with the ring's side bars on the cell
edges the ring costs 2 x 0.30 µm over the Act.b a tapless cell keeps, and the cell still fits
its 21 sites (Activ from 0.51 to 9.12 µm).  The ring's bottom bar is the VSS tie strip under
the rail; the middle of its top bar (1.88-2.18 µm, across the channel) would be farther than
LU.d1 along the ring from those ties, so the top bar has a VSS contact near each end too (from
S2's first VSS contact, and from the rail right of the Q bar).

Inside the ring no GatPoly crosses from the NMOS to the PMOS band (it would cross the ring's
top bar): every gate that both halves share (RESET_B, a, sd, c, mb, CK, MN0B/MP0B's ckb) has a
contacted pad on the NMOS pad row (1.66 µm) and one on the PMOS pad row (2.40 µm), joined by
Metal1 over the top bar, as in the other ring cells.  Columns, left to right (N row / P row;
"|" a contact, "(x)" an uncontacted node):

  S2  VSS | MN3 RB | (n1) | MN2 a | mb | MN6 ckp | c | MN10 ckb | e | MN8 sd | (n2) | MN9 RB | VSS
      mb  | MP3 RB |  VDD | MP2 a | mb | MP6 ckb | c | MP10 ckp | e | MP8 sd |  VDD | MP9 RB | e
  S1  ckp | MN0B ckb | VSS | MN0 CK | ckb          (PMOS alike, VDD in the middle)
  S3  sd | MN7 c | VSS | MN1A sd | (n0) | MN1 ckb | a | MN5 ckp | f | MN4 mb | VSS | MN12 c | Q
      sd | MP7 c | VDD | MP1A sd | (p0) | MP1 ckp | a | MP5 ckb | f | MP4 mb | VDD | MP12 c | Q

(the S2 and S3 orders are the earlier layout's, found by search for the fewest diffusion
breaks).  The clock buffer S1 stands between S2 and S3 so that both phases leave it both ways
on the template's two GatPoly bridges.  In each transmission-gate pair the gate nearer S1 takes
its phase from a bridge that passes through S1: ckb on the bridge below the NMOS band (MN10,
MN0B, MN1; fed by a pad right of MN0, from ckb's NMOS contact), ckp on the bridge above the PMOS
band (MP10, MP1; fed by a pad on ckp's PMOS contact).  The far gate of each pair has its own
pads outside the bands: MN6, MN5 below the NMOS band on ckp's Metal2 row (from ckp's NMOS
contact), MP6, MP5 above the PMOS band on ckb's Metal2 row at the top (from ckb's PMOS
contact).  So no clock crosses the channel at the transmission gates, and their middle nodes c
and a cross it in straight Metal1.  MP0B takes ckb from MN0B's pad, MN0/MP0 take CK from the
pin bar on their column.

Every source/drain node joins its NMOS and PMOS contacts in Metal1 across the channel, moved
sideways (up to 0.37 µm: sd, left of MN7's pads) where a neighbour's pads are.  The data nodes
run in Metal2: c in the channel (1.80 µm) from its column to MN7's and MN12's columns, stepping
down under the CK column so that the CK pin keeps a clean Via1 on Metal1 track 5; sd from its
column over the PMOS band (2.81 µm) down onto MN8's and MN1A's PMOS pads (MN1A's pads sit off
their gate, away from MN7's c column); a, e, mb spread over the PMOS band between sd's row and
ckb's, a and mb dropping onto MN2's and MN4's PMOS pads; RESET_B below the NMOS band, rising
to MN3's and MN9's columns.  c and sd, which switch together in opposite directions, do not run
side by side.  Pins CK, RESET_B, Q: Metal1 bars on Metal2 tracks with Via1 room on Metal1 track
5 (RESET_B beside MN3/MP3's column, Q right of MN12/MP12's pads).

What the ring costs in speed (Magic extraction, pre_layout=0): the bench's full-swing highest
toggle rate is 3.26 GHz at tt 27 °C and 2.0 GHz at ss 1.08 V 125 °C, against 3.67 / 2.27 GHz
of the earlier layout, whose inner clocked NMOS stood outside any ring (-11 %, -12 %).  The channel
now carries two pads and a Metal1 column per shared gate instead of a straight GatPoly line,
and a, mb, c, sd cross S1 in Metal2: their wiring capacitance is 13.4 fF together (9.6 fF
before), ckb's and ckp's 8.2 fF (5.7 fF).  The clear through the slave keeper while CK is low
(RESET_B -> e -> c -> Q) is slower by as much: at ss 125 °C Q falls to 50 % 0.51 ns after
RESET_B (0.47 ns before).
"""
import math

from cideq import geom as g
from cideq.cell import CellDraw, Pitch, gate_line, m1, m2

CELL = "cideq_msr_div2"
DYNAMIC = False          # static: no lowest toggle rate
PINS = {"CK": "input", "RESET_B": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
SITES = 21


def _up(v):
    """To the grid, upwards."""
    return math.ceil(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000


def _down(v):
    """To the grid, downwards."""
    return math.floor(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, SITES, t)
    c.wells()
    s = g._snap

    gl, gc, gb, gd = t.gate_l, R("Gat.c"), R("Gat.b"), R("Gat.d")
    ca, cc = R("Cnt.a"), R("Cnt.c")
    ma, mb_, mc1 = R("M1.a"), R("M1.b"), R("M1.c1")
    va, vc, vc1 = R("V1.a"), R("V1.c"), R("V1.c1")
    m2a, m2b, m2c1 = R("Mn.a"), R("Mn.b"), R("M2.c1")
    ph = g.pad_half(R)                       # half a poly pad
    hv = s(va / 2)
    wk = s(ca + 2 * cc)                      # keeper width: the narrowest contacted Activ
    cg, ac = p.cont_gate, p.act_cont         # contact to gate; Activ edge to contact centre
    n0, n1, p0, p1 = t.n_bot, t.n_top, t.p_bot, t.p_top
    full_n, full_p = (n0, n1), (p0, p1)
    nk, pk = (n0, s(n0 + wk)), (p0, s(p0 + wk))          # narrow devices: bottom of their band
    NR, PR = t.npad_y, t.ppad_y                          # the NMOS / PMOS pad rows

    def stripe(y0, y1):
        """Metal1 (bottom, top) of a source/drain contact column on Activ [y0, y1]."""
        b = g.sd_contact(R, 0.0, y0, y1)["Metal1"][0]
        return b.bottom / 1000, b.top / 1000

    ytop_n, ytop_nk = stripe(*full_n)[1], stripe(*nk)[1]
    ybot_p, ybot_pk = stripe(*full_p)[0], stripe(*pk)[0]

    # ---------------- half-widths of the Metal1 that columns in the channel keep M1.b apart
    w_wire = s(ma / 2)                       # a Metal1 wire
    w_padh = s(ca / 2 + mc1)                 # a pad with its endcaps sideways
    w_padv = s(ca / 2)                       # a pad with its endcaps up and down
    w_land = s(hv + vc)                      # a Via1 landing across its Metal1 wire
    w_bar = s(c.pin_w / 2)                   # a pin bar
    h_land1, h_land2 = s(hv + vc1), s(hv + m2c1)         # a Via1 landing's half length, M1 / M2

    # ---------------- Metal2 rows (y), bottom to top
    rail_top = t.rail_w / 2
    pitch2 = s(m2a + m2b)
    # ckp below the NMOS band, on the pads of MN6, MN5 (Mn.b clear of the rail's Metal2)
    y_ckp = s(rail_top + m2b + m2a / 2)
    # c in the channel, as low as its Via1 landings on the gate columns stay clear of the NMOS
    # contacts (M1.b) and RESET_B's Via1 on MN9/MP9's column fits one Mn.b below it (the column
    # run down over MN9's gate, M1.b above MN9's narrow contact)
    y_c = s(max(ytop_n + mb_ + h_land1, ytop_nk + mb_ + h_land1 + h_land2 + m2b + m2a / 2))
    y_rbv = s(y_c - m2a / 2 - m2b - h_land2)
    # RESET_B halfway between the ckp and c rows
    y_rb = s((y_ckp + y_c) / 2)
    assert y_rb - y_ckp >= pitch2 - 1e-9 and y_rbv >= y_rb
    # the PMOS pad row: Via1 on the PMOS pads, Metal2 landings along the row, Mn.b over c's row
    y_sd = PR
    assert y_sd - y_c >= pitch2 + (h_land2 - m2a / 2) - 1e-9
    # over the PMOS band: sd's leg to MN8/MP8 one Metal2 pitch over the pad row; ckb at the top,
    # above the top pads (Mn.b under the rail's Metal2, its landings M1.b under the rail); a, e,
    # mb spread evenly between them
    y_sdl = s(y_sd + pitch2)
    y_ckb = s(min(t.H - rail_top - m2b - m2a / 2, t.H - rail_top - mb_ - h_land1))
    y_a, y_e, y_mb = (_down(y_sdl + k * (y_ckb - y_sdl) / 4) for k in (1, 2, 3))
    assert y_a - y_sdl >= pitch2 - 1e-9

    # ---------------- gate line ends
    n_end = s(n0 - gc)                       # below the NMOS band
    n_cap, nk_cap = s(n1 + gc), s(nk[1] + gc)
    p_low = s(p0 - gc)                       # below the PMOS band
    p_end, pk_cap = s(p1 + gc), s(pk[1] + gc)

    # ================================================================ columns
    def strip(a):
        """13 positions at the contacted pitch from Activ edge a: s0 g1 s1 ... g6 s6."""
        return [s(a + ac + k * cg) for k in range(13)]

    def sd(st, k):
        return st[2 * k]

    def gx(st, k):
        return st[2 * k - 1]

    # S2 (master NAND, slave transmission gate, slave keeper) at the ring's left wall
    a2 = p.ring_in
    S2 = strip(a2)
    e2 = s(S2[12] + ac)
    # S1 (clock buffer), its CK gate on a Metal2 track: the pin bar is the gate's column
    kck = next(k for k in range(SITES) if t.m2_track(k) >= e2 + p.act_act + ac + 3 * cg - 1e-9)
    x_ck = t.m2_track(kck)
    a1 = s(x_ck - ac - 3 * cg)
    S1 = [s(a1 + ac + k * cg) for k in range(5)]          # ckp, MN0B, VSS, MN0, ckb
    e1 = s(S1[4] + ac)
    x_ckp = s(S1[1] - w_padv - mb_ - w_wire)              # ckp across the channel: left of MN0B
    x_ckb = s(x_ck + max(w_bar, w_padv) + mb_ + w_wire)   # ckb: right of the CK bar
    # S3 (slave inverter, master input and keeper, output); its sd column, left of MN7's pads,
    # holds a Via1 on the sd row one M1.b right of the ckb column
    x_sd = s(x_ckb + w_wire + mb_ + w_land)
    # S3 as far right as the Q bar (on the track right of MN12/MP12's pads) lets it: the sd
    # column then stands farther from MN7/MP7's c column (sd and c switch in opposite directions)
    xq = max(t.m2_track(k) for k in range(SITES)
             if t.m2_track(k) + w_bar + mb_ + w_wire + w_wire <= c.w - mb_ / 2 + 1e-9)
    a3 = s(min(xq - max(w_padh, w_land) - mb_ - w_bar - 11 * cg - ac, c.w - p.ring_in - 12 * cg - 2 * ac))
    assert a3 >= max(e1 + p.act_act, x_sd + w_land + mb_ + w_wire - ac) - 1e-9
    S3 = strip(a3)
    e3 = s(S3[12] + ac)
    assert e3 <= c.w - p.ring_in + 1e-9, f"cell needs {e3 + p.ring_in} µm, is {c.w}"

    # ================================================================ helpers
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
              g.rect("Metal1", x - w_padh, y - ca / 2, x + w_padh, y + ca / 2))

    def pad_v(x, y):
        c.add(g.poly_pad(R, x, y))

    def via(x, y, m1_vertical=True, m2_vertical=True):
        c.add(g.via1(R, x, y, m1_vertical=m1_vertical, m2_vertical=m2_vertical))

    def box1(x0, y0, x1, y1):
        c.add(g.rect("Metal1", x0, y0, x1, y1))

    def grow_h(x, y, h):
        """Metal1 h high centred on (x, y), wide enough for M1.d."""
        w = _up(R("M1.d") / h)
        box1(s(x - w / 2), s(y - h / 2), s(x + w / 2), s(y + h / 2))

    # ================================================================ Activ and contacts
    # S1: one strip, one contact per NMOS column at the bottom of the band (pads above)
    act(a1, e1, *full_n)
    act(a1, e1, *full_p)
    for x in S1[0::2]:
        contact(x, *nk)
        contact(x, *full_p)
    # S2: full up to c (s3), narrow from there (MN10 and the keeper)
    xj2 = s(gx(S2, 4) - gl / 2 - gd)
    assert xj2 - (gx(S2, 3) + gl / 2) >= R("Act.c") - 1e-9
    for y in (full_n, full_p):
        act(a2, xj2, *y)
    act(s(sd(S2, 3) - ac), e2, *nk)
    act(s(sd(S2, 3) - ac), e2, *pk)
    for k in (0, 2):
        contact(sd(S2, k), *full_n)
    for k in (3, 4, 6):
        contact(sd(S2, k), *nk)
    for k in (0, 1, 2):
        contact(sd(S2, k), *full_p)
    for k in (3, 4, 5, 6):
        contact(sd(S2, k), *pk)
    # S3: full, narrow from a (s3) to VSS (s5), full again
    xj3a = s(gx(S3, 4) - gl / 2 - gd)
    xj3b = s(gx(S3, 5) + gl / 2 + gd)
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

    # ================================================================ the ring round the cell
    c.guard_ring(0.0, c.w)

    # ================================================================ gates
    g_rb1, g_a, g_mn6, g_mn10, g_sdk, g_rb2 = (gx(S2, k) for k in range(1, 7))
    g_mn0b = S1[1]
    g_c1, g_sd1, g_mn1, g_mn5, g_mb, g_c2 = (gx(S3, k) for k in range(1, 7))
    narrow = {g_mn10, g_sdk, g_rb2, g_mn5, g_mb}          # the 0.30 µm devices

    # shared gates: NMOS pad on NR (endcaps sideways: M1.b over the full NMOS contacts) and
    # PMOS pad on PR, joined by Metal1 over the ring's top bar, as wide as a Via1 landing on it
    # MN1A/MP1A's pads (sd) sit off their gate towards the free node n0/p0, as far as Gat.b
    # from MN1's gate allows: farther from MN7/MP7's column (c)
    x_sd1 = s(g_sd1 + 2 * cg - gl / 2 - gb - ph)
    assert x_sd1 - ph <= g_sd1 + gl / 2
    for x, xp in ((g_rb1, g_rb1), (g_a, g_a), (g_sdk, g_sdk), (g_rb2, g_rb2), (g_c1, g_c1),
                  (g_sd1, x_sd1), (g_mb, g_mb), (g_c2, g_c2)):
        vgate(x, n_end, NR)
        vgate(x, PR, pk_cap if x in narrow else p_end)
        pad_h(xp, NR)
        pad_v(xp, PR)
        m1(c, (xp, NR), (xp, PR))
    # S1: MN0B on the ckb bridge, MN0 bare below; NMOS and PMOS pads joined (CK: the pin bar)
    vgate(g_mn0b, t.bridge_y[0], NR)
    vgate(x_ck, n_end, NR)
    for x in (g_mn0b, x_ck):
        pad_v(x, NR)
        pad_v(x, PR)
        vgate(x, PR, p_end)
        m1(c, (x, NR), (x, PR))
    # transmission gates: the gate nearer S1 on the bridges (ckb below, ckp above), the far one
    # on pads of its own outside the bands (ckp below, ckb above), a Via1 on each
    for x in (g_mn10, g_mn1):
        vgate(x, t.bridge_y[0], nk_cap if x in narrow else n_cap)
        vgate(x, p_low, t.tbridge_y[1])
    for x in (g_mn6, g_mn5):
        vgate(x, s(y_ckp - ph), nk_cap if x in narrow else n_cap)
        vgate(x, p_low, s(t.tpad_y + ph))
        pad_h(x, y_ckp)
        via(x, y_ckp, m1_vertical=False, m2_vertical=False)
        grow_h(x, y_ckp, s(va + 2 * vc))
        pad_h(x, t.tpad_y)
        box1(s(x - w_land), t.tpad_y, s(x + w_land), y_ckb)
        via(x, y_ckb, m2_vertical=False)
    poly(g_mn10 - gl / 2, t.bridge_y[0], g_mn1 + gl / 2, t.bridge_y[1])      # ckb
    poly(g_mn10 - gl / 2, t.tbridge_y[0], g_mn1 + gl / 2, t.tbridge_y[1])    # ckp
    assert g_mn6 + ph + gb <= g_mn10 - gl / 2 + 1e-9 and g_mn5 - ph - gb >= g_mn1 + gl / 2 - 1e-9

    # ================================================================ S1: the two phases
    y_nk = s((nk[0] + nk[1]) / 2)
    y_pl, y_pkl = s(ybot_p + w_wire), s(ybot_pk + w_wire)          # along the PMOS contacts' foot
    # ckb: NMOS contact down to a pad on its bridge right of MN0, across the channel right of the
    # CK bar to its PMOS contact, up to its Metal2 row
    x_bp = s(x_ck + gl / 2 + gb + ph)
    pad_h(x_bp, y_ckp)
    box1(S1[4] - w_wire, y_ckp - ca / 2, x_bp, nk[0] + cc)
    m1(c, (S1[4], y_nk), (x_ckb, y_nk), (x_ckb, y_pl), (S1[4], y_pl))
    box1(S1[4] - w_wire, p1 - cc, S1[4] + w_wire, s(y_ckb + h_land1))
    via(S1[4], y_ckb, m2_vertical=False)
    # ckp: NMOS contact down to its Metal2 row, across the channel left of MN0B, PMOS contact up
    # to a pad on its bridge
    box1(S1[0] - w_wire, s(y_ckp - hv - vc), S1[0] + w_wire, nk[0] + cc)
    via(S1[0], y_ckp, m1_vertical=False, m2_vertical=False)
    m1(c, (S1[0], y_nk), (x_ckp, y_nk), (x_ckp, y_pl), (S1[0], y_pl))
    pad_h(S1[0], t.tpad_y)
    m1(c, (S1[0], p1 - cc), (S1[0], t.tpad_y))
    m2(c, (g_mn6, y_ckp), (g_mn5, y_ckp))
    m2(c, (g_mn6, y_ckb), (g_mn5, y_ckb))
    # VSS / VDD
    m1(c, (S1[2], 0), (S1[2], nk[0] + cc))
    m1(c, (S1[2], p1 - cc), (S1[2], t.H))
    # CK: the pin bar on MN0/MP0's column
    ypin = t.m1_track(5)
    pin_lo, pin_hi = s(ypin - h_land1), s(ypin + h_land1)
    c.pin("CK", kck, pin_lo, pin_hi, track_y=ypin)

    # ================================================================ supplies of S2, S3
    for x, y in ((sd(S2, 0), ytop_n), (sd(S2, 6), ytop_nk), (sd(S3, 1), ytop_n), (sd(S3, 5), ytop_nk)):
        m1(c, (x, 0), (x, s((n0 + y) / 2)))
    for x in (sd(S2, 1), sd(S2, 5), sd(S3, 1), sd(S3, 5)):
        m1(c, (x, s(p0 + wk / 2)), (x, t.H))

    # ================================================================ source/drain across the channel
    def cross(x_con, x_col, n_lvl, y_p):
        """Metal1 from the NMOS contact at x_con (Activ n_lvl) through column x_col to the
        PMOS contact's foot at y_p."""
        yn = s((n_lvl[0] + n_lvl[1]) / 2)
        m1(c, (x_con, yn), (x_col, yn), (x_col, y_p), (x_con, y_p))

    clear_padh = s(w_padh + mb_ + w_wire)                # a column beside NR pads
    clear_pr = s(w_land + mb_ + w_wire)                  # beside a Via1 on a PR pad
    cross(sd(S2, 2), s(g_a + clear_padh), full_n, y_pl)                     # mb, right of a's pads
    cross(sd(S2, 3), sd(S2, 3), nk, y_pkl)                                  # c
    cross(sd(S2, 4), s(g_sdk - max(clear_padh, clear_pr)), nk, y_pkl)       # e, left of sd's
    cross(sd(S3, 0), x_sd, full_n, y_pl)                                    # sd, left of MN7's
    cross(sd(S3, 3), sd(S3, 3), nk, y_pkl)                                  # a
    cross(sd(S3, 4), s(g_mb - max(clear_padh, clear_pr)), nk, y_pkl)        # f, left of mb's
    # Q: contact to contact through the pin bar on the next Metal2 track right of MN12's pads
    kq = next(k for k in range(SITES) if abs(t.m2_track(k) - xq) < 1e-9)
    assert xq >= g_c2 + max(w_padh, w_land) + mb_ + w_bar - 1e-9
    yqn, yqp = s(ytop_n - w_wire), y_pl                 # along the contacts' inner ends
    box1(sd(S3, 6) - w_wire, s(yqn - w_wire), xq, s(yqn + w_wire))
    box1(sd(S3, 6) - w_wire, s(yqp - w_wire), xq, s(yqp + w_wire))
    m1(c, (xq, yqn), (xq, yqp))
    c.pin("Q", kq, pin_lo, pin_hi, track_y=ypin)

    # ================================================================ ties on the ring's top bar
    # its middle is farther than LU.d1 along the ring from the ties under the rail: a VSS contact
    # on the bar near each end, left of MN3/MP3 (from S2's first VSS contact) and right of the
    # Q bar (from the rail), each half a M1.b from the cell edge
    y_tie = s((t.ring_top[0] + t.ring_top[1]) / 2)
    y_tie_top = s(y_tie + ca / 2 + mc1)
    # the RESET_B pin bar goes on the Metal2 track beside MN3/MP3's column (away from c's row,
    # which passes MN9/MP9's); the left tie as far left as the edge lets it
    krb = min(range(SITES), key=lambda k: abs(t.m2_track(k) - g_rb1))
    x_rb = t.m2_track(krb)
    assert abs(x_rb - g_rb1) <= w_bar + w_land                                   # on the column
    x_tl = s(mb_ / 2 + w_wire)                                 # far from the RESET_B bar
    assert x_tl + w_wire + mb_ <= min(g_rb1 - w_padh, x_rb - w_bar) + 1e-9
    x_tr = s(c.w - mb_ / 2 - w_wire)                      # as far right as the edge lets it
    assert x_tr - w_wire - mb_ >= xq + w_bar - 1e-9
    assert x_tl - w_wire >= mb_ / 2 - 1e-9 and x_tr + w_wire <= c.w - mb_ / 2 + 1e-9
    for x in (x_tl, x_tr):
        c.add(g.rect("Cont", x - ca / 2, y_tie - ca / 2, x + ca / 2, y_tie + ca / 2))
        box1(s(x - w_wire), y_tie_top - ma, s(x + w_wire), y_tie_top)
    y_l = s(ytop_n - w_wire)                              # along the top of S2's VSS contact
    m1(c, (sd(S2, 0), y_l), (x_tl, y_l), (x_tl, s(y_tie_top - w_wire)))
    m1(c, (x_tr, 0), (x_tr, s(y_tie_top - w_wire)))

    # ================================================================ Metal2 of the data nodes
    def stripe_via(x, y, bottom):
        """Via1 at row y on the PMOS contact column x, the column as wide as the Via1's landing
        from the contact's foot (`bottom`) up to it."""
        box1(s(x - w_land), bottom, s(x + w_land), s(max(y + h_land1, bottom + ma)))
        via(x, y, m2_vertical=False)

    # RESET_B: from its row up to MN3/MP3's column (Via1 on the c row's level) and to
    # MN9/MP9's (the column run down over MN9's gate to a Via1 below the c row); the pin bar on
    # the Metal2 track beside MN3/MP3's column, joined to it
    via(g_rb1, y_c)
    via(g_rb2, y_rbv)
    box1(s(g_rb2 - w_land), s(y_rbv - h_land1), s(g_rb2 + w_land), NR)
    m2(c, (g_rb1, y_c), (g_rb1, y_rb), (g_rb2, y_rb), (g_rb2, y_rbv))
    c.pin("RESET_B", krb, pin_lo, pin_hi, track_y=ypin)
    box1(min(x_rb, g_rb1), NR - ca / 2, max(x_rb, g_rb1), pin_hi)    # bar to column and Via1
    # c crosses S1 in the channel: over S1 it steps down, leaving the CK column a clean Via1 on
    # the pin's Metal1 track (its Metal2 landing Mn.b from c's row)
    h_pin2 = s(hv + R("M2.c"))                            # a Metal2 landing along the row
    y_c1 = s(ypin - h_pin2 - m2b - m2a / 2)
    assert y_c1 <= y_c
    xs0 = s(x_ck - h_land1 - m2b - m2a / 2 - (y_c - y_c1))    # the steps, clear of the landing
    xs1 = s(x_ck + h_land1 + m2b + m2a / 2 + (y_c - y_c1))
    assert xs0 - m2a / 2 >= g_rb2 + m2a / 2 + m2b - 1e-9 and xs1 <= x_sd
    # c: from its column (S2 s3) to MN7/MP7's and MN12/MP12's columns
    for x in (sd(S2, 3), g_c1):
        via(x, y_c, m2_vertical=False)
    via(g_c2, PR)                                         # on the PMOS pad, away from Q's contact
    m2(c, (sd(S2, 3), y_c), (xs0, y_c), (xs0, y_c1), (xs1, y_c1), (xs1, y_c), (g_c2, y_c), (g_c2, PR))
    # sd: from its column (S3 s0) over the PMOS band, down onto MN8/MP8's and MN1A/MP1A's
    # pads (away from c's row: sd and c switch in opposite directions)
    via(x_sd, y_sdl, m2_vertical=False)
    via(g_sdk, PR, m2_vertical=False)
    via(x_sd1, PR)
    x_sdd = sd(S2, 5)                                     # over MP8/MP9's VDD contact
    m2(c, (g_sdk, PR), (x_sdd, PR), (x_sdd, y_sdl), (x_sd1, y_sdl), (x_sd1, PR))
    # a: its PMOS contact (S3 s3), down onto MN2/MP2's PMOS pad
    stripe_via(sd(S3, 3), y_a, ybot_pk)
    m2(c, (sd(S3, 3), y_a), (g_a, y_a), (g_a, PR))
    via(g_a, PR)
    # e: between its PMOS contacts (S2 s4, s6)
    for x in (sd(S2, 4), sd(S2, 6)):
        stripe_via(x, y_e, ybot_pk)
    m2(c, (sd(S2, 4), y_e), (sd(S2, 6), y_e))
    # mb: its PMOS contacts (S2 s0, s2) on e's row, up to its own at s0 (clear of MP6's pad),
    # down onto MN4/MP4's PMOS pad
    for x in (sd(S2, 0), sd(S2, 2)):
        stripe_via(x, y_e, ybot_p)
    assert sd(S2, 2) + h_land1 + m2b <= sd(S2, 4) - h_land1 + 1e-9
    m2(c, (sd(S2, 2), y_e), (sd(S2, 0), y_e), (sd(S2, 0), y_mb), (g_mb, y_mb), (g_mb, PR))
    via(g_mb, PR)

    c.rails()
    return c
