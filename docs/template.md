# The tall template

One row of the cideq library, bottom to top.  Every number is a row of
`rules/rules.csv` (kit rows read from the kit, `tall.*` rows chosen by the
project); `cideq/template.py` derives the same levels from the table, and
`tests/test_template_doc.py` checks that this page and the code agree.

Why taller than the kit row (3.78 µm): a clocked NMOS in a TSPC or CML stage
sits inside a **closed** ptap ring.  Poly cannot leave a closed ring (GatPoly
over the ring's Activ would be a transistor), so the NMOS gates are contacted
inside the ring and Metal1 crosses the ring's top bar to the PMOS gates.  That
costs a pad row on each side of the ring bar: about 1.3 µm that a kit row
does not have.

## Vertical levels (µm)

| level | value | arithmetic |
|---|---|---|
| VSS rail, Metal1 | ±0.16 | `tall.rail_width` 0.32 centred on y = 0 (Metal1 track 0) |
| ptap strip / ring bottom bar | ±0.15 | Cnt.a/2 + Cnt.c = 0.08 + 0.07: a contact row centred on the rail |
| GatPoly bridge below the NMOS band | 0.22 – 0.38 | strip 0.15 + Gat.d 0.07; width Cnt.a 0.16 |
| NMOS band bottom `n_bot` | 0.74 | max(0.15 + pSD.c1 0.03 + pSD.j 0.30 = 0.48, bridge 0.38 + Gat.b 0.18 + Gat.c 0.18 = 0.74) |
| NMOS band top `n_top` | 1.44 | n_bot + `tall.nmos_w` 0.70 |
| NMOS gate pads (inside the ring) | 1.66 | n_top + Cnt.e 0.14 + Cnt.a/2 0.08 |
| ring top bar | 1.88 – 2.18 | pad top (1.66 + 0.15) + Gat.d 0.07; width `tall.ring_width` 0.30 = Cnt.a + 2 Cnt.c |
| pSD band bottom | 1.85 | ring bar − pSD.c1: the band joins the ring's pSD, never closer than pSD.b |
| NWell bottom | 2.42 | ring top 2.18 + NW.f 0.24 |
| PMOS gate pads (below the band) | 2.40 | ring top 2.18 + Gat.d 0.07 + pad half 0.15 |
| PMOS band bottom `p_bot` | 2.73 | max(pad cont top 2.48 + Cnt.e 0.14 = 2.62, NWell 2.42 + NW.c 0.31 = 2.73) |
| PMOS band top `p_top` | 3.73 | p_bot + `tall.pmos_w` 1.00 |
| pSD band top | 4.03 | p_top + pSD.i 0.30 |
| top pads and GatPoly bridge | 4.24 (4.16 – 4.32) | max(p_top + Cnt.e + Cnt.a/2 = 3.95, p_top + Gat.c 0.18 + Gat.b 0.18 + pad half 0.15 = 4.24) |
| ntap strip | 4.89 – 5.19 | H ∓ 0.15; pSD band top + pSD.d1 0.03 = 4.06 ≤ 4.89 |
| VDD rail, Metal1 | 5.04 ± 0.16 | Metal1 track `tall.tracks` = 12 |
| NWell top | 5.43 | H + 0.15 + NW.e 0.24 |

Height: the top pads end at 4.24 + 0.15 + Gat.d 0.07 = 4.46, so 11 tracks
(4.62, ntap strip from 4.47) would just fit the devices.  The
project takes **12 tracks = 5.04 µm** (`tall.tracks`): the extra track leaves
a free Metal1 channel between the top pads and the VDD rail, and an even
count keeps the ptap (VSS) and ntap (VDD) rows on the same tracks in
MX-flipped rows.

## Horizontal grid

- Site `CideqTallSite`, 0.48 × 5.04 (`tall.site_width` = kit site width =
  Metal2 pitch).  Cells are a whole number of sites wide, origin at (0, 0),
  boundary on prBoundary (189/4).
- Metal1 tracks: y = k × 0.42 (`tall.m1_track_offset` 0).  Metal2 tracks:
  x = 0.24 + k × 0.48 (`tall.m2_track_offset`), the site centres.
- Signal pins: a Metal1 bar V1.a + 2·V1.c = 0.21 wide centred on a Metal2
  track, long enough to hold a Via1 (V1.a/2 + V1.c1 = 0.145 each side) on at
  least one Metal1 track.  Checked by `cideq check tall` rule tall.e.
- Activ stays Act.b = 0.21 from the cell edge, so a tapless cell may stand
  beside a ring cell whose ring bar is on the shared edge (pSD.d 0.18 + pSD.c1
  0.03 = 0.21 as well).
- Gate pitch: contacted 0.51 = Gat.a + 2·Cnt.f + Cnt.a; two padded gates in
  one pad row 0.48 = pad 0.30 + Gat.b 0.18; a Metal1 stripe beside a pad
  0.34 = 0.08 + M1.b 0.18 + 0.08.

## Tap policy

- `cideq_tap` (one site) holds a ptap under VSS and an ntap under VDD.
- Logic cells are tapless, except that a cell with clocked NMOS carries its
  own closed ptap ring (the ring's bottom bar is the VSS tie strip).
- In a row every N+ Activ lies within `tall.tap_distance` = 15 µm of a ptap
  and every P+ Activ within 15 µm of an ntap (LU.a/LU.b allow 20 µm): no
  gap between neighbouring tap cells longer than 30 µm (the tap's ptap and
  ntap cover its whole width).  Checked by `cideq check tall` rule tall.d, on
  the library and on the routed block; the flow's tapcell.tcl places taps so,
  on rows of any length (tests/test_flow_taps.py).
