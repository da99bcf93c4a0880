"""cideq_tspc_div23: TSPC 2/3 dual-modulus prescaler on the tall template.  MC high: Q = CK / 3
(high one CK cycle in three); MC low: Q = CK / 2.

Circuit (cdl/cideq_tspc_div23.cdl, 28 devices, 30 fingers): two Yuan-Svensson TSPC
flip-flops on the rising CK edge, the modulus logic merged into their first stages
(p-latches, transparent while CK is low), so that no gate stands between a flip-flop and the
next:

  flip-flop 1   A1 = NAND(S1, S2) (MN1 S1 over MN1B S2; MP1 S1 || MP1B S2, in series with MP2 CK)
                B1 = !A1 (precharged, MP3 MN3 CK, MN2 A1), S1 = !B1 (MP4, MN4 CK, MN5)
  QI = !S1      MN6/MP6: flip-flop 2's input and the output buffer's
  flip-flop 2   A2 = NAND(QI, MC) (MN7 QI over MN7B MC; MP7 || MP7B, MP8 CK), B2, S2 alike
  output        QM = !QI (MN12/MP12), Q = !QM (MN13/MP13, two fingers)

After each rising edge S1 = A1 and S2 = A2 of the phase before, so with q = !S1 (= Q):
  s_next = NAND(q, MC),  q_next = !q & s   (cells/tspc_div23/tspc_div23.v).
MC low holds S2 at 1 and flip-flop 1 toggles alone (divide by 2); MC high makes s the last
!q and q_next = NOR(q, q_last) (divide by 3).  MC is sampled like a D input on the rising
edge, in flip-flop 2's first stage, and acts on Q one edge later.

Why this topology (the issue's target: highest toggle rate >= 5 GHz at ss 1.08 V 125 C in
each modulus; figures from the project's divider bench, docs/bench.md, at ss 125 C):
* The logic in the p-latches costs one series NMOS in each first stage and nothing in the
  clocked stages 2 and 3, which set the toggle rate; a static NOR/NAND before a D input
  would add a gate delay to each flip-flop's loop.
* MC acts in flip-flop 2 (NAND with QI), not as a third input of flip-flop 1's latch: flip-flop
  1 keeps two-device stacks (its PMOS pull-up would be three deep in the divide-by-3 path
  otherwise), and MC high means divide by 3 without an inverter on MC.
* S1 on top of MN1's stack: in divide-by-2 S2 stays high, so the node under it is at VSS and
  only A1 discharges when S1 rises.
* Flip-flop 2 needs !S1: no arrangement of the two flip-flops' polarities avoids one
  inversion, so QI is a separate small inverter on S1.  Q is buffered from it (QI -> QM -> Q,
  1 / 1 / 2 fingers), so that S1 and QI, which carry the two loops, do not drive the FO4
  load: on the schematic (estimated diffusion and wire capacitance) a one-finger Q inverter
  on S1 feeding flip-flop 2 gave 3.23 / 3.58 GHz (divide by 3 / 2), two fingers 3.44 / 3.72,
  the buffered output 3.68 / 3.64.  Q's delay does not matter to a divider, its swing does.
Why this sizing: one finger (0.70 / 1.00 um) everywhere but the output.  A coordinate search
over the finger counts of every group (0.5 - 3 fingers) on the schematic moved the lower
modulus by at most 3 % (e.g. a 0.75-finger precharge PMOS and a 1.5-finger clocked stage-1
PMOS: 3.81 GHz); wider stage-3 NMOS made it slower (2.81 / 3.03 GHz: more load on B and CK,
and a deeper dip of S while B falls).  On the extraction, two-finger stage-3 PMOS (MP4) gave
divide-by-2 +12 % and divide-by-3 -10 % (more drain on S1, whose fall limits divide by 3);
two-finger MN4/MN5 or QI inverter lost in both moduli.
What it gets (Magic extraction, pre_layout=0, the bench's 1-1 inverter clock driver: C_CK
10.3 fF with MC high, 10.7 fF low; full swing, 64 cycles, 12-step bisection confirmed 1 %
beyond): divide by 3 / by 2, ss 125 C: 3.107 / 3.030 GHz; tt 27 C: 5.049 / 4.826 GHz.  So
the 5 GHz target at ss is not met, by 38 %.  Where the time goes at ss: in divide by 3,
CK rise -> B1 fall -> S1 rise -> QI fall -> A2 rise, and A2 can only rise while CK is low; at
3.2 GHz S1 does not finish its fall in the high phase through MN4/MN5 (0.3 V left) and A2
reaches 0.4 V by the next edge.  The wiring the layout adds cost 20 % against the schematic
(removing the extracted wire capacitance of one net at a time, first layout: CK +16 / +8 %,
S1 +9 / +8 %, QI +5 / +5 %, S2 +5 / +1 %, B1 +1 / +6 %; the CK Metal2 now stops at each
core, +4 / +1 %); a 1-2 clock driver would give +4 / +6 %.  The one flip-flop alone reaches
3.78 GHz at ss 125 C in cideq_tspc_div2_2, so 5 GHz at ss needs another circuit class
than a TSPC flip-flop, not sizing.

Layout (tall template), left to right; N row / P row, "|" a contact, "(x)" an uncontacted node:
  QI inverter   VSS | MN6 (S1) | QI                    VDD | MP6 | QI
  latch 1       VSS | MN1B (S2) (x1) MN1 (S1) | A1      n1 | MP1B (S2) | VDD | MP1 (S1) | n1 | MP2 (CK) | A1
  ring          VSS | MN2 (A1) (n2) MN3 (CK) | B1 || VSS | MN5 (B1) (n3) MN4 (CK) | S1 ||
                S2 | MN10 (CK) (n6) MN11 (B2) | VSS || B2 | MN9 (CK) (n5) MN8 (A2) | VSS
                VDD | MP3 | B1 || VDD | MP4 | S1 ;  S2 | MP10 | VDD || B2 | MP9 | VDD
  latch 2       latch 1 mirrored: A2 | MN7 (QI) (x2) MN7B (MC) | VSS ;  A2 | MP8 (CK) | n4 | MP7 | VDD | MP7B | n4
  QM, Q         inverters of one and two fingers (cideq.cell.inverter_stage)
The four clocked NMOS (MN3, MN4, MN10, MN9) and the rest of both flip-flops' stages 2 and 3
stand in one closed ptap ring; their CK gates share the GatPoly bridge below the NMOS band.
Routes: S1 on the GatPoly bridge above the PMOS band (QI inverter, MN1/MP1, pad on S1's PMOS
drain); QI on the same bridge level right of the ring (MN7/MP7, QM inverter), reached from
the QI inverter's drain in Metal2 over the PMOS band; S2 in Metal2 below the NMOS band to
MN1B/MP1B's pad; CK in Metal2 on the PMOS pad row to the four clocked PMOS (the NMOS take it
from the ring's bridge, joined to it at MN3 and MN9); A1, A2 in Metal1 on the NMOS pad row
across the ring's side bars.  Pins CK (on MP2's pad), MC (on MN7B/MP7B's pad below the NMOS
band), Q: Metal1 bars on Metal2 tracks.
"""
import math

from cideq import geom as g
from cideq.cell import CellDraw, Pitch, gate_line, inverter_stage, m1, m2, mos_row

CELL = "cideq_tspc_div23"
DYNAMIC = True           # floating nodes: the bench measures its lowest toggle rate
PINS = {"CK": "input", "MC": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
SITES = 31


def _up(v):
    """To the grid, upwards."""
    return math.ceil(round(v * 1000, 6) / g.GRID_NM) * g.GRID_NM / 1000


class Levels:
    """The y levels every part of the cell shares (from the template and the rule table)."""

    def __init__(self, t):
        R, s = t.R, g._snap
        self.nm, self.pm = s((t.n_bot + t.n_top) / 2), s((t.p_bot + t.p_top) / 2)  # stripes start mid-band
        self.mid = s((t.ring_top[0] + t.ring_top[1]) / 2)      # over the ring's top bar
        self.n_end, self.p_end = s(t.n_bot - R("Gat.c")), s(t.p_top + R("Gat.c"))
        self.n_cap = s(t.n_top + R("Gat.c"))                  # top of a bare NMOS gate line
        self.top = t.tbridge_y[1]                             # gate lines up to the top bridge
        self.vh = s(R("V1.a") / 2 + R("V1.c1"))               # half a Via1's Metal1 landing
        self.lo = _up(t.rail_w / 2 + R("M1.b") + self.vh)     # Via1 row below the NMOS band


def _x(base, sgn):
    """Offsets from `base` towards the ring (sgn +1: to the right; -1: mirrored)."""
    return lambda off: g._snap(base + sgn * off)


def _landing(c, x, y, down=0.0):
    """Via1 at (x, y), Metal2 running horizontally, its Metal1 landing grown vertically to
    M1.d (downwards by `down` of the growth, the rest upwards)."""
    R, s = c.R, g._snap
    v = g.via1(R, x, y, m1_vertical=True, m2_vertical=False)
    b = v["Metal1"][0]
    w, h = b.width() / 1000, b.height() / 1000
    grow = max(0.0, _up(R("M1.d") / w) - h)
    c.add(v, g.rect("Metal1", b.left / 1000, s(b.bottom / 1000 - down * grow),
                    b.right / 1000, _up(b.top / 1000 + (1 - down) * grow)))


def latch_offsets(p):
    """Column offsets of a first stage from its far Activ edge (see latch)."""
    s = g._snap
    o = {"vss": p.act_cont}                                   # VSS (N) / n (P)
    o["x2"] = s(o["vss"] + p.stripe_via)                      # second input, Via1 below the band
    o["vdd"] = s(o["x2"] + p.cont_gate)                       # (x) / VDD
    o["x1"] = s(o["vdd"] + p.cont_gate)                       # first input (top of the stack)
    o["a"] = s(o["x1"] + p.cont_gate)                         # A (N) / n (P)
    o["ck"] = s(o["a"] + p.stripe_via)                        # clocked PMOS, its pad on the pad row
    o["ap"] = s(o["ck"] + p.stripe_via)                       # A (P)
    o["n_edge"], o["p_edge"] = s(o["a"] + p.act_cont), s(o["ap"] + p.act_cont)
    return o


def latch(c, L, base, sgn):
    """First stage of a flip-flop: A = NAND(X1, X2) while CK is low, p-latch.

      N: VSS | X2 (x) X1 | A          P: n | X2 | VDD | X1 | n | CK | A
    from the far Activ edge `base` towards the ring (sgn).  X2's gate line gets a pad below
    the NMOS band (L.lo); X1's runs up to the GatPoly bridge above the PMOS band; CK's pad
    sits on the PMOS pad row with a Via1 onto the clock's Metal2.  A rises to the NMOS pad
    row; the caller takes it on to the ring.  Returns the absolute x of each offset."""
    t, R = c.t, c.R
    X = _x(base, sgn)
    o = latch_offsets(Pitch(t))
    x = {k: X(v) for k, v in o.items()}
    mos_row(c, "n", X(0), x["n_edge"], [x["vss"], x["a"]])
    mos_row(c, "p", X(0), x["p_edge"], [x["vss"], x["vdd"], x["a"], x["ap"]])
    gate_line(c, x["x2"], L.lo, L.p_end)
    gate_line(c, x["x1"], L.n_end, L.top)
    gate_line(c, x["ck"], t.ppad_y, L.p_end)
    c.add(g.poly_pad(R, x["x2"], L.lo), g.poly_pad(R, x["ck"], t.ppad_y))
    m1(c, (x["vss"], 0), (x["vss"], L.nm))                      # VSS
    m1(c, (x["vdd"], L.pm), (x["vdd"], t.H))                    # VDD
    m1(c, (x["vss"], L.pm), (x["vss"], L.mid), (x["a"], L.mid), (x["a"], L.pm))   # n
    m1(c, (x["a"], L.nm), (x["a"], t.npad_y))                   # A (N)
    m1(c, (x["ap"], L.pm), (x["ap"], t.npad_y))                 # A (P)
    _landing(c, x["ck"], t.ppad_y, down=1.0)                    # CK
    return x


def core_offsets(p):
    """Column offsets of a flip-flop's stages 2 and 3 from the ring's inner wall (see core)."""
    s = g._snap
    o = {"vss": p.act_cont}                                   # VSS
    o["a"] = s(o["vss"] + p.stripe_pad_low)                   # MN2 (A), pad
    o["ck"] = s(o["a"] + p.pad_pitch)                         # MN3 / MP3 (CK), pads
    o["b"] = s(o["ck"] + p.stripe_pad)                        # B
    o["vss2"] = s(o["b"] + p.act_cont + p.act_act + p.act_cont)   # VSS / VDD
    o["bg"] = s(o["vss2"] + p.stripe_pad_low)                 # MN5 / MP4 (B), pads
    o["ck2"] = s(o["bg"] + p.pad_gap)                         # MN4 (CK), on the bridge
    o["s"] = s(o["ck2"] + p.cont_gate)                        # S (N)
    o["sp"] = s(o["bg"] + p.stripe_pad)                       # S (P)
    o["via"] = s(o["ck"] - p.cont_gate)                       # CK's Via1, over MP3's VDD column
    o["edge"] = s(o["s"] + p.act_cont)
    return o


def core(c, L, wall, sgn, top_pad):
    """Stages 2 and 3 of a flip-flop inside the ring, from its inner wall `wall` (sgn):

      N: VSS | MN2 (A) (n2) MN3 (CK) | B || VSS | MN5 (B) (n3) MN4 (CK) | S
      P:            VDD | MP3 (CK) | B || VDD | MP4 (B) | S
    MN3's pad joins the CK bridge below the band to MP3's pad and, through a Via1 over MP3's
    VDD column, to the clock's Metal2.  top_pad: S also climbs to a pad on the top bridge.
    Returns the absolute x of each offset."""
    t, R = c.t, c.R
    p = Pitch(t)
    X = _x(wall, sgn)
    o = core_offsets(p)
    x = {k: X(v) for k, v in o.items()}
    ac, cg = p.act_cont, p.cont_gate
    mos_row(c, "n", X(0), X(o["b"] + ac), [x["vss"], x["b"]])
    mos_row(c, "n", X(o["vss2"] - ac), x["edge"], [x["vss2"], x["s"]])
    mos_row(c, "p", X(o["ck"] - cg - ac), X(o["b"] + ac), [x["via"], x["b"]])
    mos_row(c, "p", X(o["vss2"] - ac), X(o["sp"] + ac), [x["vss2"], x["sp"]])
    gate_line(c, x["a"], L.n_end, t.npad_y)
    gate_line(c, x["ck"], t.bridge_y[0], t.npad_y)
    gate_line(c, x["ck2"], t.bridge_y[0], L.n_cap)
    gate_line(c, x["bg"], L.n_end, t.npad_y)
    for k in ("ck", "bg"):
        gate_line(c, x[k], t.ppad_y, L.p_end)
        c.add(g.poly_pad(R, x[k], t.npad_y), g.poly_pad(R, x[k], t.ppad_y))
    c.add(g.poly_pad(R, x["a"], t.npad_y))
    for k in ("vss", "vss2"):
        m1(c, (x[k], 0), (x[k], L.nm))
    for k in ("via", "vss2"):
        m1(c, (x[k], L.pm), (x[k], t.H))
    m1(c, (x["ck"], t.npad_y), (x["ck"], t.ppad_y))             # CK: MN3's pad to MP3's
    m1(c, (x["b"], L.nm), (x["b"], L.pm))                       # B: drain to drain
    m1(c, (x["b"], L.mid), (x["bg"], L.mid))                    # B to MN5 / MP4
    m1(c, (x["bg"], t.npad_y), (x["bg"], t.ppad_y))
    s_up = [(x["s"], L.nm), (x["s"], L.mid), (x["sp"], L.mid), (x["sp"], L.pm)]
    if top_pad:
        s_up.append((x["sp"], t.tpad_y))
        c.add(g.poly_pad(R, x["sp"], t.tpad_y))
    m1(c, *s_up)                                                # S: drains (and the top pad)
    v = g.via1(R, x["via"], t.ppad_y, m1_vertical=True, m2_vertical=False)
    land, ma = v["Metal1"][0], R("M1.a")
    c.add(v, g.rect("Metal1", min(land.left / 1000, x["ck"] - ma / 2), land.bottom / 1000,
                    max(land.right / 1000, x["ck"] + ma / 2), land.top / 1000))
    return x


def _track_at_or_beyond(t, x, sgn):
    """The Metal2 track at or beyond x in direction sgn."""
    k = (x - t.m2_track(0)) / t.site
    k = math.ceil(round(k, 6)) if sgn > 0 else math.floor(round(k, 6))
    return t.m2_track(k), k


def draw(t):
    R, p = t.R, Pitch(t)
    c = CellDraw(CELL, SITES, t)
    c.wells()
    s = g._snap
    L = Levels(t)
    lo = latch_offsets(p)
    co = core_offsets(p)
    ph = g.pad_half(R)

    # ---------------- QI inverter at the left edge, its gate on the S1 bridge
    qi = inverter_stage(c, p.edge, 1, None, gate_top=L.top)
    # ---------------- latch 1: its CK gate on a Metal2 track (the CK pin)
    x_ck, k_ck = _track_at_or_beyond(t, qi["x1"] + p.act_act + lo["ck"], +1)
    l1 = latch(c, L, s(x_ck - lo["ck"]), +1)
    # ---------------- the ring: flip-flop 1's stages 2, 3, then flip-flop 2's mirrored
    xr0 = s(l1["n_edge"] + p.ring_out)
    w1 = s(xr0 + p.ring_in)
    f1 = core(c, L, w1, +1, top_pad=True)
    w2 = s(f1["edge"] + p.act_act + co["edge"])
    f2 = core(c, L, w2, -1, top_pad=False)
    xr1 = s(w2 + p.ring_in)
    c.guard_ring(xr0, xr1)
    c.add(g.rect("GatPoly", f1["ck"] - t.gate_l / 2, t.bridge_y[0], f2["ck"] + t.gate_l / 2,
                 t.bridge_y[1]))                                # the CK bridge under all four
    # ---------------- latch 2 (mirrored): its MC gate on a Metal2 track (the MC pin)
    x_mc, k_mc = _track_at_or_beyond(t, xr1 + p.ring_out + lo["n_edge"] - lo["x2"], +1)
    far2 = s(x_mc + lo["x2"])
    l2 = latch(c, L, far2, -1)
    # ---------------- output buffer: QM = !QI, Q = !QM
    qm = inverter_stage(c, s(far2 + p.act_act), 1, None, gate_top=L.top)
    ya = t.m1_track(5)
    qo = inverter_stage(c, s(qm["x1"] + p.act_act), 2, ya)
    xq, k_q = _track_at_or_beyond(t, qo["drains"][-1], +1)
    assert qo["x1"] + p.edge <= c.w and xq < c.w, f"{CELL} needs {qo['x1'] + p.edge} um, is {c.w}"

    # ---------------- A1, A2: the first stages' outputs to MN2 / MN8 across the ring's bars
    m1(c, (l1["a"], t.npad_y), (f1["a"], t.npad_y))
    m1(c, (l2["a"], t.npad_y), (f2["a"], t.npad_y))
    # ---------------- S1: GatPoly bridge above the PMOS band, QI inverter to its pad in the ring
    tb0, tb1 = t.tbridge_y
    c.add(g.rect("GatPoly", qi["gates"][0] - t.gate_l / 2, tb0, f1["sp"], tb1))
    # ---------------- S2: Metal2 below the NMOS band, ring to MN1B / MP1B's pad
    _landing(c, l1["x2"], L.lo)
    c.add(g.via1(R, f2["s"], L.lo, m1_vertical=True, m2_vertical=False))
    m1(c, (f2["s"], L.lo), (f2["s"], L.nm))
    m2(c, (l1["x2"], L.lo), (f2["s"], L.lo))
    # ---------------- QI: the inverter's drain up to Metal2 over the PMOS band, to a pad on the
    # bridge of latch 2's X1 line and the QM inverter (beside its X1 line, clear of its VDD column)
    x_qi = qi["drains"][0]
    m1(c, (x_qi, L.pm), (x_qi, t.tpad_y))
    c.add(g.via1(R, x_qi, t.tpad_y, m1_vertical=True, m2_vertical=False))
    x_qp = s(l2["vdd"] - p.stripe_via)                           # pad centre, towards the ring
    assert l2["a"] < x_qp < l2["x1"], "the QI pad must sit between latch 2's X1 and A columns"
    v = g.via1(R, x_qp, t.tpad_y, m1_vertical=True, m2_vertical=False)
    pad = v["Metal1"][0]
    reach = _up(R("M1.d") / (pad.height() / 1000))               # M1.d: grown towards the ring
    c.add(g.poly_pad(R, x_qp, t.tpad_y), v,
          g.rect("Metal1", s(pad.right / 1000 - reach), pad.bottom / 1000, pad.right / 1000,
                 pad.top / 1000))
    c.add(g.rect("GatPoly", x_qp - ph, tb0, qm["gates"][0] + t.gate_l / 2, tb1))
    m2(c, (x_qi, t.tpad_y), (x_qp, t.tpad_y))
    # ---------------- QM to the Q inverter's pad
    m1(c, (qm["drains"][0], ya), (qo["pad"], ya))
    # ---------------- CK: Metal2 on the PMOS pad row from each core's Via1 to its latch's clocked
    # PMOS; the cores share the GatPoly bridge (no Metal2 over the ring between them)
    m2(c, (l1["ck"], t.ppad_y), (f1["via"], t.ppad_y))
    m2(c, (f2["via"], t.ppad_y), (l2["ck"], t.ppad_y))

    # ---------------- pins
    ck_top = s(t.m1_track(6) + L.vh)
    ck_bot = min(s(t.ppad_y - L.vh), s(ck_top - _up(R("M1.d") / c.pin_w)))
    c.pin("CK", k_ck, ck_bot, ck_top, track_y=t.m1_track(6))
    c.pin("MC", k_mc, s(L.lo - L.vh), s(t.m1_track(2) + L.vh), track_y=t.m1_track(2))
    nt = g.sd_contact(R, 0.0, t.n_bot, t.n_top)["Metal1"][0].top / 1000
    pb = g.sd_contact(R, 0.0, t.p_bot, t.p_top)["Metal1"][0].bottom / 1000
    q_bot, q_top = s(nt + R("M1.b")), s(pb - R("M1.b"))
    c.add(g.rect("Metal1", qo["drains"][-1] - R("M1.a") / 2, q_bot, xq, q_top))   # bar and column
    c.pin("Q", k_q, q_bot, q_top, track_y=ya)
    c.rails()
    return c
