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
  own closed ptap ring (the ring's bottom bar is the VSS tie strip).  Clocked:
  gated by the clock or by a net that follows it inside the cell (an inverted
  or buffered clock phase), not only by the net labelled CK.
- In a row every N+ Activ lies within `tall.tap_distance` = 15 µm of a ptap
  and every P+ Activ within 15 µm of an ntap (LU.a/LU.b allow 20 µm): no
  gap between neighbouring tap cells longer than 30 µm (the tap's ptap and
  ntap cover its whole width).  Checked by `cideq check tall` rule tall.d, on
  the library and on the routed block; the flow's tapcell.tcl places taps so,
  on rows of any length (tests/test_flow_taps.py).

## What `cideq check tall` checks

`cideq check tall X.gds [--cell C] [--clk NAME]` checks every top cell of
X.gds (or C) against this template and writes one `.lyrdb`; each rule's text
is the table row `check.<rule>`.  What a top cell is decides what "every row"
means:

- **A library cell checked alone**: one prBoundary box, one row high,
  placing no library cell (the cells of `build/lib.gds`, each in any of R0,
  MX, MY, R180).  It is not a row.  By the tap policy (`tall.tap_policy`) a
  logic cell is tapless: for a tie kind (ptap, ntap) it has no *tying* tie of
  (contacted, on its rail's net), tall.d does not ask its Activ to reach one;
  the row it is placed in must.  A kind it does tie (a ring cell's ptap
  ring) is checked like a row's.
- **A flat layout of rows**: a top cell more than one row high, or holding
  more than one prBoundary box (cells drawn or flattened into it, e.g. a
  flattened array).  Its rows are the bands k × `tall.height` above the
  origin that its outline covers; each row's orientation is read from its
  own NWell (upper half: R0, VSS below; lower half: MX, VDD below), and its
  rails, bands and pin tracks are checked against that row.  Every row is a
  row: tall.d has no tapless exemption.
- **A block**: a top cell placing library cells (called cells with their own
  prBoundary: the routed div16, a `lib.gds` array such as
  `cideq.signoff.drc.pair_array` writes).  Every rule runs once on each placed
  cell, as a cell alone; the placement rules run on every instance (tall.a:
  on the site grid, whose phase is the one most instances share; tall.b: in
  its row's orientation, the one most of the row's one-row cells have, and
  neighbouring rows mirrored); tall.d runs on the whole flattened block with
  no tapless exemption.  The block's own outline (the die), its follow-pins
  and its routing pins are not template shapes and are not checked.

| rule | what it measures | limit (one grid step past fails, the limit itself passes) |
|---|---|---|
| tall.a | the outline is n × `tall.site_width` by m × `tall.height` with its lower left on the origin; every prBoundary box of a flat layout and every placed cell of a block stands on the site grid of its row, upright or flipped (no 90° turn, no magnification) | on the grid |
| tall.b | a Metal1 rail `tall.rail_width` wide across the outline on every row edge, labelled with one supply: the one both rows beside it put there (VSS below an R0 row, VDD below an MX row), so that neighbouring rows are mirrored (two R0 rows stacked put VDD and VSS on one rail); in a block, every one-row cell in its row's orientation (R0 or MY where VSS is below, MX or R180 where VDD is) | the rail's full width and length; the label of its supply, no other |
| tall.c | every NMOS gate of the clock net (`--clk`, default CK), or of a net that follows it, inside a closed, tied ptap ring.  Follows: the cell's netlist (klayout.db, the kit's connectivity) at switch level, the clock low in one phase and high in the other, supplies fixed: a net both phases force, to opposite levels (a clock inverted or buffered inside the cell, as `cideq_msr_div2`'s ckb and ckp; the rule by which `cideq check dyn` finds its aggressors).  One finding per NMOS gate outside a closed, tied ring, its marker that gate, its note the gate's net (from `cdl/` where the schematic matches; a net that follows the clock noted "(follows CK)"): `cideq_msr_div2` with its ring cut gives six, CK 1, ckb 3, ckp 2, as its schematic has them.  Closed: ptap Activ without GatPoly over it, merged edge to edge only (a corner-only touch is an opening).  Tied: every part of the ring within LU.d1 of one of its Cont under Metal1 of the VSS net, measured along the ring's Activ.  A layout with a ptap ring (the mark of clocked NMOS) but no label of the clock's name is bad input (exit 2, one line), never a skipped rule | a one-grid gap, a corner-only touch, GatPoly across a bar, no contact, a part LU.d1 + one grid step away fail; a notch leaving one grid step (from inside or outside), a one-grid overlap at a corner, GatPoly one grid step short of across, a part exactly LU.d1 away pass |
| tall.d | every N+ Activ within `tall.tap_distance` of a tying ptap (as LU.b, through the substrate) and every P+ Activ in NWell within it of a tying ntap of its own NWell (as LU.a, grown through the well).  A tie ties where it is within LU.d1 (ptap) / LU.d (ntap) of a Cont under Metal1 of its rail's net (VSS, VDD), along its own Activ: an uncontacted tie, or one on another net, is no tap | Activ exactly `tall.tap_distance` from the tie passes, one grid step farther fails (N+ and P+, tap on either side); a tie ties exactly LU.d1 (LU.d) past its contact, not one grid step more; a tie missing, uncontacted or off its net is no tap |
| tall.e | every Metal1 (Metal2) label on a Metal1.pin (Metal2.pin) shape, edges included; every pin shape on drawn metal of its layer; every signal pin a bar centred on a Metal2 track (x = `tall.m2_track_offset` + k × `tall.site_width`), at least V1.a + 2·V1.c (Metal2: V1.a + 2·M2.c) wide, holding a Via1 on a Metal1 track of its row (y = `tall.m1_track_offset` + k × LEF.Metal1.pitch from the row's VSS edge) with V1.c1 (Metal2: M2.c1) beyond it at both ends | on the track, exactly that wide and long, the label on the shape's edge pass |
| tall.f | in every row, NWell from `tall.nwell_bottom` to `tall.nwell_top` and pSD from `tall.psd_bottom` to `tall.psd_top`, measured from the row's VSS edge, across the outline's whole width; no NWell in the NMOS half (below `tall.nwell_bottom`) | the band edges exactly there pass; NWell one grid step lower fails too |

Every rule has damaged copies made by script, just past its limit and just
inside it, on each side and for each kind: `tests/cases/damage_tall.py`
(cells alone and flat rows; `CASES`) and `tests/cases/damage_block.py`
(blocks; `CASES`), run by `tests/test_check_tall.py` and
`tests/test_check_tall_block.py`, which also check every library cell in
every orientation and every ordered pair of cells abutted in R0 and MX rows
(placed and flattened) for zero findings.  In an MX row under an R0 row the
NWell's upper edge lies inside the neighbour's well, so it is no side there.
