"""The tall template: every y level of a row, derived from the rule table.

docs/template.md walks through the same arithmetic.  All values in µm.
"""
from dataclasses import dataclass

from .rules import Rules


def _s(v):
    """Snap up to the 5 nm grid."""
    import math
    return math.ceil(round(v * 1000, 6) / 5) * 5 / 1000


@dataclass(frozen=True)
class Tall:
    R: Rules
    H: float            # row height
    site: float         # site width
    rail_w: float       # Metal1 rail width
    tie_half: float     # half height of the abutted tie strips under the rails
    ring_w: float       # guard-ring Activ width
    bridge_y: tuple     # GatPoly bridge channel below the NMOS band (y0, y1)
    n_bot: float
    n_top: float
    npad_y: float       # centre of NMOS gate pads (inside the ring)
    ring_top: tuple     # (y0, y1) of the ring's top bar
    nwell_y0: float
    ppad_y: float       # centre of PMOS gate pads (below the PMOS band)
    p_bot: float
    p_top: float
    tpad_y: float       # centre of pads above the PMOS band
    tbridge_y: tuple    # GatPoly bridge channel above the PMOS band
    nwell_y1: float
    psd_y0: float       # pSD band over the PMOS half (from the ring's pSD up)
    psd_y1: float
    gate_l: float
    wn: float
    wp: float

    # Metal1 / Metal2 track grid
    def m1_track(self, k):
        return self.R("tall.m1_track_offset") + k * self.R("LEF.Metal1.pitch")

    def m2_track(self, k):
        return self.R("tall.m2_track_offset") + k * self.site

    @property
    def contacted_pitch(self):
        """Gate pitch across a contacted source/drain: Gat.a + 2 Cnt.f + Cnt.a."""
        return _s(self.gate_l + 2 * self.R("Cnt.f") + self.R("Cnt.a"))

    @property
    def pad_pitch(self):
        """Gate pitch across an uncontacted node when both gates carry a pad."""
        return _s(2 * (self.R("Cnt.a") / 2 + self.R("Cnt.d")) + self.R("Gat.b"))


def tall(R: Rules = None) -> Tall:
    R = R or Rules()
    H = R("tall.height")
    tracks = R("tall.tracks")
    assert abs(tracks * R("LEF.Metal1.pitch") - H) < 1e-9, "tall.height must be tall.tracks × Metal1 pitch"
    assert H > R("LEF.CoreSite.height"), "the tall template must be taller than the kit row"
    cont = R("Cnt.a")
    pad_h = cont / 2 + R("Cnt.d")                      # half height of a poly pad
    tie_half = cont / 2 + R("Cnt.c")                   # contacted tie strip, centred on the rail
    ring_w = R("tall.ring_width")
    gl = R("tall.gate_l")
    wn, wp = R("tall.nmos_w"), R("tall.pmos_w")

    # below the NMOS band: GatPoly bridge channel, then end caps (Gat.c) clear of it (Gat.b)
    b0 = _s(tie_half + R("Gat.d"))
    b1 = _s(b0 + R("Cnt.a"))                           # bridge as wide as a contact
    n_bot = _s(max(tie_half + R("pSD.c1") + R("pSD.j"),  # ring pSD clear of the NFET gate
                   b1 + R("Gat.b") + R("Gat.c")))      # end cap clear of the bridge
    n_top = _s(n_bot + wn)
    npad_y = _s(n_top + R("Cnt.e") + cont / 2)         # Cont on GatPoly clear of Activ
    r0 = _s(npad_y + pad_h + R("Gat.d"))               # ring top bar clear of the pads
    r1 = _s(r0 + ring_w)
    nw0 = _s(r1 + R("NW.f"))                           # NWell clear of the ptap ring
    ppad_y = _s(r1 + R("Gat.d") + pad_h)
    p_bot = _s(max(ppad_y + cont / 2 + R("Cnt.e"), nw0 + R("NW.c")))
    p_top = _s(p_bot + wp)
    # pads above the PMOS band sit on the top bridge; both clear PMOS end caps by Gat.b
    tpad_y = _s(max(p_top + R("Cnt.e") + cont / 2, p_top + R("Gat.c") + R("Gat.b") + pad_h))
    tb0, tb1 = _s(tpad_y - cont / 2), _s(tpad_y + cont / 2)
    ntap0 = H - tie_half
    nw1 = _s(H + tie_half + R("NW.e"))
    # the PMOS gate keeps pSD.i inside pSD, which stops pSD.d1 short of the ntap
    assert p_top + R("pSD.i") + R("pSD.d1") <= ntap0 + 1e-9, "PMOS band too close to the ntap"
    assert max(tpad_y + pad_h, tb1) + R("Gat.d") <= ntap0 + 1e-9, "top pads too close to the ntap"
    # the NWell and pSD edges are rows of the table; the derivation must agree with them
    for row, derived in (("tall.nwell_bottom", nw0), ("tall.nwell_top", nw1),
                         ("tall.psd_bottom", _s(r0 - R("pSD.c1"))), ("tall.psd_top", _s(p_top + R("pSD.i")))):
        if abs(R(row) - derived) > 1e-9:
            raise ValueError(f"rule table row {row} = {R(row)} but the template derives {derived}")
    return Tall(R=R, H=H, site=R("tall.site_width"), rail_w=R("tall.rail_width"), tie_half=tie_half,
                ring_w=ring_w, bridge_y=(b0, b1), n_bot=n_bot, n_top=n_top, npad_y=npad_y,
                ring_top=(r0, r1), nwell_y0=R("tall.nwell_bottom"), ppad_y=ppad_y, p_bot=p_bot, p_top=p_top,
                tpad_y=tpad_y, tbridge_y=(tb0, tb1), nwell_y1=R("tall.nwell_top"),
                psd_y0=R("tall.psd_bottom"), psd_y1=R("tall.psd_top"), gate_l=gl, wn=wn, wp=wp)
