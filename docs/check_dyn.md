# `cideq check dyn`: clock wires beside the dynamic nodes

    cideq check dyn X.gds [--cell C] [--clk CK] [--report R.lyrdb]

Finds every dynamic node of each top cell of X.gds (or of C) from the netlist
extracted from its layout, finds the clock's wires running beside or over each
node the clock's edge can disturb, and reports every clock–node pair whose
coupling ratio Cc / C(node) is above `dyn.ratio_limit`.  The report is one
`.lyrdb` (default `X.dyn.lyrdb` beside the GDS, as `check tall`; `make check`
and the sign-off's kit DRC runs write `cideq_dyn.lyrdb` beside the kit's own
report).  Exit 0 clean, 1 findings, 2 bad input (missing or foreign file, no such
cell, a layer not in `sg13g2.lyp`, no kit, a report that would overwrite an input
or cannot be written, a cell with dynamic nodes and no net labelled `--clk`),
with one line on stderr.  Every number below is a row of `rules/rules.csv`
(`cideq rules show <row>`); the code is `cideq/checks/dyn.py` (geometry,
C(node), rule dyn.a), `cideq/checks/switch.py` (the switch-level rule) and
`cideq/checks/netlist.py` (the extraction).

## 1. The extraction

klayout.db's LayoutToNetlist with the kit LVS deck's derivations and
connections (N+/P+ Activ, 1.2 V NMOS/PMOS gates, source/drain, Activ/GatPoly →
Cont → Metal1 → Via1 → … → TopMetal2, names from the x/25 text layers).  Why
KLayout and not Magic for the netlist: one in-process extraction gives the
devices, their nets and each net's shapes (the coupling needs the shapes; Magic
names unlabelled nets by a position and gives no shapes), in 10–30 ms per
cell with the switch-level analysis, and `NetlistComparer` against
`cdl/<cell>.cdl` names the nodes by the schematic (A, B, QB).  A block (a top
cell placing cells) is flattened; its rails are named after the placed cells'
pins.  Magic is used where it is the
project's reference: the node's extracted capacitance (section 4).

## 2. The rule: dynamic nodes, switch level

- A transistor is a switch between source and drain: an NMOS conducts when its
  gate is 1, a PMOS when its gate is 0.  A transistor whose gate is on its own
  source or drain, that net being no supply (diode connected: the n1 of the tie
  cells), conducts: any move of the net away from the supply behind it turns it
  on.  A gate on VDD or VSS is that value (the leaker of `cideq_tspc_div2_2`,
  gate and source on VSS, never conducts: switch level has no leakage).
- Phases: the clock net (`--clk`, every net of that label in a block) is 0 in
  "CK low" and 1 in "CK high"; VDD is 1, VSS 0.  Every other gate holds a data
  value 0 or 1, unknown, one per net.
- Forced: a net that every data assignment connects through conducting switches
  to supplies/forced nets of one value v only.  Found to a fixed point, so a
  local buffered or inverted clock (`ckb`, `ckp` of `cideq_msr_div2`) is forced
  in both phases and gates its transmission gates like the clock.  A net forced
  to opposite values in the two phases *follows the clock*.
- Held in a phase: every data assignment connects the net to a supply or a
  forced net.  A latch node held through its feedback inverter is held (the
  inverter's pull-up or pull-down conducts for either data value).
- Dynamic node: an *observed* net that some phase leaves not held.  Observed: a
  gate of some transistor, or a labelled net the cell drives (its output).  Not
  observed: a net only between channels (a stack's inner node, read by no gate),
  an input (a labelled net that no chain of channels, whatever their gates,
  joins to a supply: a pin on gates only, or a pass-gate data pin; held by its
  driver), the supplies and the clock.  A gate net with no channel and no label
  (a missing contact) is held by nothing in either phase.
- The level it floats at: the clock edge into a phase leaves the node at the
  value it held in the other phase under the same data values (data keep their
  value across the edge; they move after it).  A node the other phase forces
  (precharge) floats at the forced value.
- Exposed: the clock's own edge pushes a coupled node toward the clock's new
  value.  A node that can float only at that value (the TSPC's A and B: CK rises
  and they float at 1) is pushed past its rail, which strengthens its level.  A
  node that can float at the other level is exposed (QB floats at 0 or 1 when
  CK falls).  Any other aggressor (a net following the clock switches after the
  data may have moved) exposes every node.

Data are free per net, checked against each other one level deep: an
assignment in which a data gate the cell drives (an inverted select S_N, a
buffered signal) takes the value its own channel group surely gives the other
way is dropped; deeper relations are not followed (Q is not known to be !QB
through the stage that drives QB).  So the rule may call a node dynamic or
exposed that a full logic analysis finds held or undisturbed, not the reverse
(given data that hold across the edge).  At most 16 data gates per channel group
(more is reported as an error, exit 2).

On the library: every static cell (`cideq_inv_1`, buffers, ties, tap, fill,
`cideq_msr_div2`) has no dynamic node; both TSPC cells have A (CK high, floats
at 1), B (CK high, floats at 1) and QB (CK low, floats at 0 or 1), and only QB
is exposed to CK.  On the kit's own 84 cells, each with its clock (CLK, GATE,
GATE_N): no flip-flop, latch, scan flip-flop or mux has a dynamic node; the
outputs Z of the six tristate cells (`sg13g2_ebufn_*`, `sg13g2_einvn_*`) float
while disabled, at either level (their enable is no clock: the check refuses
them unless `--clk` names it), in 2.2 s for all 84 (no Magic: no clock wire
near an exposed node).

## 3. Aggressors and Cc

Aggressors: the clock nets and the nets following them.  For every dynamic node
and aggressor whose shapes come within `PEX.sidehalo` of each other:

- **beside** (same layer; GatPoly off Activ, Metal1 … TopMetal2): facing edges,
  parallel, projecting onto each other, nearer than `PEX.sidehalo` (8 µm, the
  kit's Magic halo), minus the stretches any other shape of that layer between
  them shields:  Cc = `PEX.<layer>.sidewall` × run / (separation +
  `PEX.<layer>.sidewall_offset`), the kit's Magic sidewall model, nominal
  section (Metal1: 28.735 aF/µm, −0.057 µm: 234 aF/µm at M1.b).  The kit gives
  no Activ sidewall; diffusion only couples from above.
- **over/under** (adjacent layers: Activ and GatPoly under Metal1, Metal1 under
  Metal2, …, TopMetal1 under TopMetal2): Cc = `PEX.<upper>/<lower>.overlap` ×
  overlap area (parallel plate; Metal2 over Metal1 67.225 aF/µm²).  Not counted:
  fringe from one layer's edge to another layer, overlaps of layers with a layer
  between them.

The constants are rows read from the kit by `cideq rules fill`
(`libs.tech/magic/ihp-sg13g2-extract.tech`, `variants ()`, the section
`magic_extract` uses), checked by `cideq rules drift`.  Checked against the
table in tests: a CK run 2 µm longer at M1.b adds exactly 2 × 233.6 aF, a 1 µm
wide Metal2-over-Metal1 run 2 × 67.2 aF; Magic's extraction of the same copies
adds 0.37 fF and 0.134 fF to the node's total (0.467 and 0.134 fF counted as
Cc; beside, Magic also drops the node's fringe to the substrate that the new
wire now shields).

## 4. C(node)

C(node) = the node's capacitance in the Magic extraction + its transistor
terminals:

- Magic: `cideq.sim.extract.magic_extract` (cthresh 0, wells tied) of a flat
  copy of the cell whose labels are replaced by one label per net the check
  needs (schematic names where known): the sum of every capacitor on the node,
  to the substrate and to every other net.  The copy is written to a temporary
  folder, never over an input.
- Terminals (the kit's PSP parameters of `sg13_lv_nmos`/`sg13_lv_pmos` at
  `mos_ss`, rows `MOS.*`): each gate on the node C_ox W L with C_ox =
  `epsroxo` ε0 / `toxo` (14.8 fF/µm² NMOS, 16.9 fF/µm² PMOS); each source/drain
  `cjorbot` × area + `cjorsti` × perimeter (zero bias).  An upper estimate: a
  gate's channel counts whole in either state, junctions at zero bias.

Magic runs only for cells with an exposed node that a clock wire comes near
(the two TSPC cells of the library).

## 5. The limit: `dyn.fraction` and `dyn.ratio_limit`

`dyn.fraction` = 0.10 of VDD: the move one clock edge may give a dynamic node,
the margin the divider bench's full-swing criterion (10 % / 90 % of VDD) leaves
a node that must still read as its level; 108 mV at 1.08 V is about one decade
of subthreshold current at 125 °C in the transistor it gates.

`dyn.ratio_limit` = **0.069**, from `bench/dyn_limit.py` (SPICE template
`bench/dyn_limit.sp.tmpl`), which prints it:

1. every dynamic node of every library cell, found by the check's own rule; the
   cell as the check extracts it (Magic, pre_layout=0, nets named) and C(node)
   as the check computes it;
2. ss, 125 °C, VDD 1.08 V (`mos_ss`, the divider bench's slow corner); 11
   copies of the cell in one deck share one CK (20 ps edges, period 2 ns); copy
   i has a capacitor cc_i from CK to the node, copy 0 none; Q loads 14 fF;
   Gear integration, step ≤ T/1000;
3. the disturbance of copy i at an edge that starts a phase in which the node is
   dynamic: the node's step from 5 ps before the edge to 100 ps before the next
   edge, minus copy 0's step at the same edge (what the added coupling leaves on
   the node for the rest of the phase); the largest over the edges of cycles 3
   to 7 (the divider runs, so the node floats at each level it can);
4. cc* where that reaches 0.10 × VDD, interpolated between copies on a coarse
   (ratios 0–0.2) and a fine grid (±0.01); r* = cc* / (C(node) + cc*), the ratio
   the check computes for a clock wire of capacitance cc* beside the node;
5. the limit: the smallest r* over every node, rounded down to 3 decimals.

| cell | node | dynamic in | exposed to CK | C Magic (fF) | C terminals (fF) | C(node) (fF) | cc* (fF) | r* | largest disturbance up to ratio 0.2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| cideq_tspc_div2 | A | CK high | no | 0.7534 | 2.1758 | 2.9292 | not reached | — | 11.1 |
| cideq_tspc_div2 | B | CK high | no | 1.0600 | 4.4088 | 5.4688 | 0.5309 | 0.0885 | 230.0 |
| cideq_tspc_div2 | QB | CK low | yes | 1.5284 | 7.8807 | 9.4090 | 0.7707 | 0.0757 | 257.2 |
| cideq_tspc_div2_2 | A | CK high | no | 0.8466 | 2.2075 | 3.0541 | not reached | — | 9.7 |
| cideq_tspc_div2_2 | B | CK high | no | 1.0921 | 6.5994 | 7.6915 | 0.5704 | 0.0690 | 283.6 |
| cideq_tspc_div2_2 | QB | CK low | yes | 2.3272 | 11.6586 | 13.9858 | not reached | — | 74.6 |

Reading it:

- An ideal floating node moves by ratio × VDD: r* would be 0.10.  The measured
  r* are lower (0.069–0.089) because C(node) overestimates the node's real
  capacitance (gates counted at full C_ox, junctions at zero bias): the limit
  carries that correction, and the check and the bench use the same C(node).
- The limit takes every node's sensitivity, exposed or not, in either
  direction: how far a floating node moves per unit of the check's ratio is a
  property of the node's capacitance, and B's push past VDD stays on the node
  (230 mV at ratio 0.2), so B measures it as well as a push toward the other
  level would.  The limit is the most sensitive node's, 0.069.
- A's push past VDD is bled back through MP2 (gate on CK at VDD, its other side
  at VDD through MP1): 10 mV left at ratio 0.2.  `cideq_tspc_div2_2`'s QB at its
  exposed level (1 when CK falls) is still held by MP4 until B's precharge turns
  it off, so most of the push is restored (75 mV at ratio 0.2); its low level is
  held by the keeper.
- The library: CK–QB ratios 0.0044 (`cideq_tspc_div2`) and 0.0027
  (`cideq_tspc_div2_2`).  A of `cideq_tspc_div2` runs beside CK at ratio
  0.0703, above the limit, but it is not exposed: no finding
  (tests/test_check_dyn.py::test_unexposed_node_above_the_ratio_is_no_finding).

CI confirms the committed value by a bracket with the same bench code
(tests/test_check_dyn.py::test_limit_is_the_bench_s, about 30 s): at 0.069 no
dynamic node of the library moves by more than 108 mV, at 0.070 one does.  Run
the bench again after a cell changes (`make draw`, then
`.venv/bin/python bench/dyn_limit.py`, about 4 minutes on one core); the row
names it as its reference.

## 6. Findings

Rule dyn.a (text: row `check.dyn.a`).  One finding per clock–node pair above
the limit: one report item holding every run of the pair (the facing gap of
each sidewall run, the overlap of each plate), and the text
`CK / QB: Cc / C(node) = 0.9100 / 13.1747 fF = 0.0691 > 0.069 (dyn.ratio_limit); runs: GatPoly 0.0504 fF (12), Metal1 0.8644 fF (1), Metal2/Metal1 0.0044 fF (2)`
(the `beside_below` damage one grid step past its limit; in brackets the number of runs).
The command also prints each cell's dynamic nodes (`cideq_tspc_div2: dynamic
nodes A (CK high, floats at 1: not exposed to CK), …`); the report's
description holds the same lines.

## 7. Damaged copies (tests/cases/damage_dyn.py)

`cideq_tspc_div2` flattened under its own name, QB routed out of the cell
(Metal1 across the ring bar) into a 30 µm run, CK routed out on its Metal2
strap into a run along it.  For each case the longest CK run the check passes
is found one grid step (5 nm) at a time; that run is clean and one grid step
more is one dyn.a finding whose marker covers the run:

| case | CK's run | longest clean run | ratio clean / one step more |
|---|---|---|---|
| beside_above | Metal1, M1.b above QB's Metal1 | 3.625 µm | 0.068945 / 0.069029 |
| beside_below | Metal1, M1.b below it | 3.645 µm | 0.068987 / 0.069070 |
| over | Metal2 over QB's 1 µm Metal1 | 14.230 µm | 0.068989 / 0.069011 |
| under | Metal1 under QB's 1 µm Metal2 | 10.685 µm | 0.068980 / 0.069004 |

## 8. Benchmark

`reports/check_dyn_bench.md`: the whole library in 1.34 s (11 cells, 0.12 s per
cell, whole process), a TSPC cell alone 0.84 s, the 1221-placement pair array
41 s.
