# cideq — clock-divider cells and checks for IHP SG13G2

A small open cell library for the clock path of radio-astronomy samplers
(a 4 GHz clock divided to 250 MHz for 1:16 deserialisers), drawn by script on
a "tall" template so that every clocked NMOS sits in a closed ptap ring, and
`cideq`, a Python tool on klayout.db with the checks the kit's decks do not
make.

## Set up and run (fresh machine)

The machine needs the tools of this workplace on PATH (KLayout, Magic,
Netgen, ngspice 45, Icarus Verilog, OpenROAD/ORFS in `$FLOW_HOME`, OpenSTA)
and the kit in `$PDK_ROOT/ihp-sg13g2`; `$PYTHON_EXE` runs the kit's
`run_drc.py`/`run_lvs.py`.  Python packages are pinned in `requirements.txt`
and installed into `.venv` by `make setup`.

Main job — draw the library, write its views and sign it off (reports under `build/`):

    make setup && make signoff

Tests — everything CI runs (sign-off steps included; each fails on a miss):

    make setup && make test

`.ci/run` runs the second command and prints `tests/unmet.csv` last.  The
tests read reports/temp_sweep.csv as three earlier commits hold it (the costs and ratios
the README states before a change, tests/test_bench_report.py): run them in a full clone; in a
shallow one (`git clone --depth`) those tests fail and name the missing commit.

## Commands

    cideq rules show Gat.f            # one rule, its value and where it comes from (also Gat_a)
    cideq rules fill                  # re-read the kit into rules/rules.csv (project rows kept)
    cideq rules drift                 # kit rows whose value changed in the kit
    cideq draw --template tall cells/ # every cell → build/<cell>.gds and build/lib.gds
    cideq check tall build/lib.gds    # template, guard ring, tap distance, pin tracks → .lyrdb
    cideq check dyn build/tspc_div2.gds --clk CK   # dynamic nodes and the clock wires beside/over them → .lyrdb
    make temp-sweep JOBS=N            # the divider bench at 3 corners x 3 temperatures → reports/temp_sweep.csv
    python -m cideq.sim.xcheck reports/temp_sweep.csv   # the independent bench confirms every row of the report (tt, ss, ff; make temp-sweep runs it)
    make views JOBS=N                 # Liberty at tt/ss/ff with clock limits, LEF, Verilog delays (then review the diff)
    python -m cideq.liberty.xsim lib/cideq_tall_slow_1p08V_125C.lib   # independent re-simulation of every entry type
    make block JOBS=N                 # div16 and all_cells: ORFS, kit DRC/LVS, check tall, STA at the spec's corners

`cideq check dyn` ([docs/check_dyn.md](docs/check_dyn.md)) extracts each cell's
netlist from its layout (klayout.db, the kit's connectivity), finds its dynamic
nodes at switch level (nets that a clock phase leaves held by no conducting path
to a supply, for some data), and reports every clock net (`--clk`, and nets that
follow it) whose wires run beside a node the clock's edge can disturb (same
layer, facing, the kit's Magic sidewall model) or over/under it (adjacent
layers, parallel plate) with Cc / C(node) above `dyn.ratio_limit` (0.069: the
ratio at which one clock edge moves a floating node by 10 % of VDD at ss
125 °C, `bench/dyn_limit.py`); C(node) is Magic's extracted capacitance plus
the node's transistor terminals.  It prints each cell's dynamic nodes: none in
the static cells; A, B, QB in both TSPC cells, QB exposed to CK.  The whole
library takes 0.12 s per cell (reports/check_dyn_bench.md).

`check sym`, `lvs-extra`, `qa` and `report --kit` come with the next cells
(prescalers, static and CML dividers).

Every `cideq check` exits 0 when clean, 1 on findings, 2 on bad input or an
unwritable report, with one line on stderr.  Its report is a `.lyrdb` (default
beside the GDS); it never overwrites an input or a file that is not a report
database.  Each rule's text is a `check.*` row of the rule table
(`cideq rules show check.tall.c`, `cideq rules show check.dyn.a`), numbers filled in from the table.

## Layout of the repository

| path | what |
|---|---|
| `rules/rules.csv` | the one rule table: kit rows (read by `cideq rules fill` from the rule-deck JSON, the decks' messages, the tech LEF, the layer properties, the Magic capacitance table `PEX.*`, the PSP capacitance parameters `MOS.*`) and `tall.*`, `dyn.*` project rows that say why |
| `docs/template.md` | the tall template's arithmetic |
| `docs/check_dyn.md` | `cideq check dyn`: the switch-level rule, the coupling model, C(node), the limit's bench and figures |
| `docs/bench.md` | the divider bench: driver, loads, criteria, numerics, figures, targets |
| `reports/check_tall_bench.md` | `cideq check tall` against the kit DRC on a 40 × 40 TSPC array and the kit library (`bench/check_tall_bench.py`) |
| `reports/check_dyn_bench.md` | `cideq check dyn`'s time per cell on the library, single cells and the pair array |
| `bench/dyn_limit.py` | the bench that derives `dyn.ratio_limit` (ss 125 °C, SPICE template `bench/dyn_limit.sp.tmpl`) |
| `reports/temp_sweep.csv` | the divider figures, written by `make temp-sweep`, committed; CI measures part of it again |
| `cells/<name>/` | a cell's generator (`<name>.py`) and Verilog model (`<name>.v`) |
| `cdl/` | schematics, one per cell, written from the circuit design independently of the layout (never extracted from it: LVS compares the layout with them); each `.SUBCKT` line lists the ports in the cell's documented order (its generator's `PINS`, as its Verilog and LEF) |
| `lef/`, `lib/` | generated LEF and Liberty (typ 1.20 V 27 °C, slow 1.08 V 125 °C, fast 1.32 V −40 °C), committed; CI regenerates the tables, confirms the searched limits by bracket (docs/liberty.md) and compares |
| `docs/liberty.md` | Liberty corners, clock limits and the independent cross-check |
| `flow/div16/spec.csv` | the blocks' spec (div16 and all_cells: the same clock ports and pins): clocks, uncertainty, derates, limits, loads, how every port is timed, corner ↔ Liberty ↔ RC |
| `cideq/` | the tool: rule table, geometry, template, checks, sign-off runners |
| `flow/div16/` | the OpenROAD block flow (ORFS layout: config.mk, one Tcl per step) and div16's netlist; run.sh routes div16, or with `CIDEQ_DESIGN`/`CIDEQ_NETLIST` another block of our cells into build/run/flow/<design>/, with the same scripts and checks; config.mk names only our cells to ORFS: site, fill, and the tie cells (`cideq_tiehi` HI, `cideq_tielo` LO), the synthesis buffer and driver |
| `tests/fixtures/c-block-all/all_cells.v` | the second routed block, all_cells (shared/cases/c-block-all), read by the flow where it lies: the div16 chain plus one `cideq_inv_1`, one `cideq_buf_1`, one `cideq_tiehi` and one `cideq_tielo`, so every row cell that has Liberty views is placed, routed, DRC'd, LVS'd and timed in a block. `cideq_tspc_div23` has no Liberty yet and is therefore in no routed block |
| `tests/cases/` | inputs the project writes (damaged copies are made by script) |
| `tests/fixtures/` | files taken from elsewhere: copies of the cases of `../shared/cases/` (a test compares each with the shared copy where that lies beside the clone) |
| `tests/unmet.csv` | figures not yet met (figure, target, measured, issue) |

## Cells

| cell | sites | size (µm) | what |
|---|---|---|---|
| `cideq_tap` | 1 | 0.48 × 5.04 | ptap under VSS, ntap under VDD |
| `cideq_fill_1` | 1 | 0.48 × 5.04 | filler |
| `cideq_inv_1` | 3 | 1.44 × 5.04 | inverter, N 0.70 / P 1.00 |
| `cideq_buf_1` | 5 | 2.40 × 5.04 | buffer, two inverter stages of one finger |
| `cideq_buf_4` | 9 | 4.32 × 5.04 | clock buffer: first stage two fingers, output four (4 × `cideq_buf_1`'s) |
| `cideq_tiehi` | 3 | 1.44 × 5.04 | tie-high HI through a PMOS whose gate a diode-connected NMOS holds low (no gate on a rail) |
| `cideq_tielo` | 3 | 1.44 × 5.04 | tie-low LO, the mirror of `cideq_tiehi`; two cells, since the flow places one tie beside each tied pin; the block flow's tie cells (config.mk), both placed in all_cells |
| `cideq_buf_16` | 24 | 11.52 × 5.04 | clock buffer: first stage four fingers, output sixteen; the block's output driver (70 fF at ss 125 °C: 54.5 ps 20–80 % slew, the spec's limit 75 ps) |
| `cideq_msr_div2` | 21 | 10.08 × 5.04 | static master-slave divide-by-2 with asynchronous active-low reset RESET_B (Q = 0 while low, in either CK phase); clocked-inverter master input, NAND reset in master and slave, transmission-gate slave; one ptap ring round the whole cell (the six NMOS on CK and its phases ckb, ckp in it); for the stages that must start in a known phase |
| `cideq_tspc_div2` | 12 | 5.76 × 5.04 | TSPC divide-by-2 (CK → Q), clocked NMOS in a ptap ring; minimum size, for the slower stages |
| `cideq_tspc_div2_2` | 17 | 8.16 × 5.04 | TSPC divide-by-2 for the input rate: stage-3 pull-up and output inverter ×2, a Q-gated keeper on QB and a leaker on A (lowest toggle rate at ff 125 °C under 1 MHz) |
| `cideq_tspc_div23` | 31 | 14.88 × 5.04 | TSPC 2/3 dual-modulus prescaler (CK, MC → Q): MC high divides by 3, low by 2, MC sampled on the rising CK edge and acting one edge later; two TSPC flip-flops with the modulus logic in their first stages (NAND(S1, S2), NAND(!S1, MC)), one ptap ring round all four clocked stages, Q buffered; not yet in the divider report or the Liberty (issue 9) |

Areas against the kit: `cideq_inv_1` 7.26 µm² (kit `sg13g2_inv_1` 5.44 µm²,
the tall row costs 33 %); `cideq_tspc_div2` 29.03 µm² and `cideq_tspc_div2_2`
41.13 µm² (kit `sg13g2_dfrbp_1` 52.6 µm², 55 % and 78 %); `cideq_msr_div2`
50.80 µm², 97 % of the kit flip-flop it replaces as a resettable divider (the issue-8
target: ≤ 52.6 µm², met); `cideq_tspc_div23` 75.00 µm² (two flip-flops and the modulus
logic, 1.43 × the kit flip-flop).

## Divider figures

Every figure below comes from the divider bench of [docs/bench.md](docs/bench.md)
after Magic extraction (pre_layout=0): a 20 ps-edge source through a chain of
extracted `cideq_inv_1` sized for the cell's clock pin, four extracted
`cideq_inv_1` inputs on every output, full-swing criterion (each Q swing
reaches 10 % and 90 % of VDD, one Q event per CK edge over 64 cycles, the Q
sequence equal to the Verilog model), 12-step bisections confirmed 1 % beyond.
The kit's `sg13g2_dfrbp_1` is wired as a divider uses it (Q_N→D and nothing else,
RESET_B high, FO4 on Q like every cideq output) in the same bench.  fmax is the full-swing figure with the 50 %-crossing figure in
brackets; fmin the lowest toggle rate from either start (dynamic cells);
energy per input cycle from the cell's own supply plus the clock driver's.
The table is `python -m cideq.sim.sweep --table reports/temp_sweep.csv`:

| cell | corner | fmax -40 °C (50 %) | fmax 27 °C (50 %) | fmax 125 °C (50 %) | fmin -40 °C | fmin 27 °C | fmin 125 °C | E_dut + E_clk at 4 GHz, 27 °C |
|---|---|---|---|---|---|---|---|---|
| `cideq_msr_div2` | tt | 3.268 GHz (3.268) | 3.265 GHz (3.268) | 3.234 GHz (3.249) | static | static | static | does not divide |
| `cideq_msr_div2` | ss | 1.877 GHz (1.877) | 1.919 GHz (1.919) | 2.000 GHz (2.003) | static | static | static | does not divide |
| `cideq_msr_div2` | ff | 5.118 GHz (5.147) | 4.976 GHz (5.035) | 4.691 GHz (4.815) | static | static | static | 80.22 + 19.13 fJ |
| `cideq_tspc_div2` | tt | 5.945 GHz (6.784) | 5.787 GHz (6.632) | 5.506 GHz (6.365) | <0.01 MHz | <0.01 MHz | 0.2387 MHz | 24.13 + 17.82 fJ |
| `cideq_tspc_div2` | ss | 3.734 GHz (4.201) | 3.695 GHz (4.176) | 3.653 GHz (4.156) | <0.01 MHz | <0.01 MHz | 0.04217 MHz | does not divide |
| `cideq_tspc_div2` | ff | 8.667 GHz (9.992) | 8.286 GHz (9.622) | 7.629 GHz (8.970) | <0.01 MHz | 0.04521 MHz | 1.389 MHz | 30.18 + 22.15 fJ |
| `cideq_tspc_div2_2` | tt | 6.206 GHz (6.586) | 6.106 GHz (6.469) | 5.887 GHz (6.304) | <0.01 MHz | <0.01 MHz | 0.1489 MHz | 31.14 + 17.75 fJ |
| `cideq_tspc_div2_2` | ss | 3.553 GHz (3.605) | 3.726 GHz (3.801) | 3.784 GHz (4.004) | <0.01 MHz | <0.01 MHz | 0.02858 MHz | does not divide |
| `cideq_tspc_div2_2` | ff | 9.248 GHz (9.864) | 8.909 GHz (9.515) | 8.286 GHz (8.867) | <0.01 MHz | 0.03134 MHz | 0.8186 MHz | 39.13 + 22.16 fJ |
| `sg13g2_dfrbp_1` | tt | 3.222 GHz (3.222) | 3.230 GHz (3.230) | 3.234 GHz (3.234) | static | static | static | does not divide |
| `sg13g2_dfrbp_1` | ss | 1.807 GHz (1.807) | 1.850 GHz (1.850) | 1.950 GHz (1.950) | static | static | static | does not divide |
| `sg13g2_dfrbp_1` | ff | 5.156 GHz (5.156) | 5.053 GHz (5.055) | 4.853 GHz (4.855) | static | static | static | 78.93 + 18.98 fJ |

Targets of docs/bench.md not yet met are the rows of `tests/unmet.csv`
(`python -m cideq.sim.sweep --unmet reports/temp_sweep.csv`): the 6 GHz
highest toggle rate at ss 125 °C, the 1 MHz lowest toggle rate of the ×1
divider at ff 125 °C, and both ratios to the kit flip-flop.  Against the kit
flip-flop wired as a divider uses it, `cideq_tspc_div2_2` reaches 1.71 ×
(ff 125 °C) to 2.01 × (ss 27 °C): at least 1.8 × at every tt and ss point,
**not at ff** (1.79 / 1.76 / 1.71 × at −40 / 27 / 125 °C; target 1.8 ×,
issue 5); the static resettable `cideq_msr_div2` reaches 0.97 × (ff 125 °C) to
1.04 × (ss −40 °C), **below its 1.3 × target everywhere and slower than the
kit flip-flop at ff** (0.99 / 0.98 / 0.97 × at −40 / 27 / 125 °C; issue 8):
the closed ptap ring round its clocked NMOS (issue 18) lengthened its wiring
and cost it 10.4–13.1 % of its fmax (ff 27 °C to ss −40 °C; it reached
1.08–1.20 × before; reports/temp_sweep.csv at commits 32e9a75 and eed1fc7).
Until issue 17 the bench also hung four inverter inputs on the flip-flop's Q_N,
its feedback node, which cost it 14.2–21.8 % of its toggle rate (ss −40 °C to
ff 125 °C; the report at commits 1e04085 and 32e9a75): the "≥ 1.8 ×" and
"≥ 1.3 × (lowest 1.38 ×)" stated then did not hold.  shared/cases/c-kitflop
(tests/fixtures/c-kitflop) runs in CI: the flip-flop so wired divides at
3.10 GHz (tt 27 °C) and 1.88 GHz (ss 125 °C) in this bench.

## Sign-off steps (each fails CI on a miss)

| step | how | where |
|---|---|---|
| rule table | `cideq rules drift` is empty | tests/test_rules.py |
| own checks | `cideq check tall` clean on every cell in every orientation, on abutted pairs and arrays; for every rule a damaged copy just past its limit fails and one just inside passes, on each side and for each kind; the same findings from the hierarchy as from a flat copy; exit codes and report safety.  tall.c asks the ring of every NMOS on the clock or on a net that follows it (switch level: forced to opposite levels by the two clock phases, e.g. an inverted or buffered clock made in the cell): a row whose NMOS sit on the clock, the clock inverted once and the clock buffered, none ringed, gives one exact marker each (and none without a clock); one finding per NMOS gate outside a ring, its note the net (every ringed cell with its ring cut: one per clocked NMOS of its schematic); shared/cases/c-ring-phases (every clocked NMOS of `cideq_msr_div2` ringed or flagged on its gate) | tests/test_check_tall.py, tests/test_check_tall_block.py, tests/test_check_hier.py, tests/test_check_plumbing.py, tests/test_case_ring_phases.py, tests/cases/damage_tall.py, tests/cases/damage_block.py, tests/cases/ring_phases.py |
| dynamic nodes | `cideq check dyn` clean on the library and on every cell alone; static cells without dynamic nodes, the TSPC cells' A, B, QB named; the switch-level rule on small netlists written in the test file; a CK run along QB on the same layer (above, below) and on the adjacent layer (over, under): the longest clean run passes, one grid step more is one finding whose marker covers the run; Cc against the table; `dyn.ratio_limit` confirmed by its bench (bracket at ss 125 °C); exit codes | tests/test_check_dyn.py, tests/cases/damage_dyn.py |
| kit DRC | `run_drc.py --no_density` full deck on every cell between two taps and on the pair array (`cideq.signoff.drc.pair_array`: every ordered pair of cells abutted, in the four orientation pairs R0/MY × R0/MY, rows alternating R0 and MX so that rows share VDD and VSS edges; every cell in R0, MY, MX and R180); `cideq check tall` and `cideq check dyn` write their `.lyrdb` beside each kit report | `cideq.signoff`, build/run/drc/<cell>/ |
| kit LVS | `run_lvs.py --run_mode=deep` against `cdl/`, pass read from the log; the wrapper instantiates each cell in its documented pin order, so a `.SUBCKT` line with two ports swapped fails (shared/cases/c-lvs-ports: CK/Q and CK/RESET_B swapped, W and L one 5 nm step off, all NO MATCH; the committed schematics MATCH) | `cideq.signoff`, build/run/lvs/<cell>/, tests/test_case_lvs_ports.py |
| kit DRC/LVS on damaged copies | the same runners fail on copies damaged by script, each for its own reason, beside the undamaged cell (the control): older cells: inverter gate contact removed, TSPC stack gates swapped, fill shorted, tap without ptap; new cells (`cideq_msr_div2`, `cideq_tspc_div23`, buffers, ties): CK and RESET_B (CK and MC) swapped in the layout and in the schematic (LVS names both pins), a Metal2 wire of the slave node c (of flip-flop 2's node S2) cut by one Mn.b gap (kit DRC clean, LVS names the node), the only Cont of a node removed, found by extraction (RESET_B, A, and the gate poly of n1/n2 in the ties; LVS names the node), a pin bar moved to one grid step below M1.b (kit DRC reports M1.b and nothing else) and to exactly M1.b (clean); the DRC cases run as one kit DRC of tap-wrapped rows, markers read back per case | tests/test_signoff_lib.py, tests/test_damage_cells.py, tests/cases/damage_cells.py |
| no kit copy | XOR of Activ, GatPoly, Metal1 against every sg13g2_stdcell cell | `cideq.signoff.xor` |
| extraction + ngspice | Magic extraction, the divider bench (docs/bench.md): every clocked cell divides like its Verilog model at tt 27 °C and ss 125 °C, Q sampled before every falling and every rising CK edge (a model on the wrong clock edge fails); the inverter and the buffers against their own Verilog models (a buffer model that inverts, an inverter model that does not, fail: shared/cases/c-model-sense, every row at both corners); a tie cell (no input) has a DC test in place of a logic one: its output after start-up and at the operating point, driving FO4, within 1 mV of the rail of the level its own Verilog model drives (a model driving the other level, x or z fails: shared/cases/c-tie-model, both rows at both corners); every cell with an output is compared with its model in one of these tests; fmax at tt 27 °C and ss 125 °C and fmin at ff 125 °C measured again within 1 % of the committed report; its bisection, criteria and driver rule gated on synthetic waveforms.  `cideq_tspc_div23` (not yet in the report): at 1 GHz, tt 27 °C and ss 125 °C, with its clock driver and FO4, MC through a `cideq_inv_1`, the Q sequence equals its Verilog model in both moduli and across six modulus changes | tests/test_bench_report.py, tests/test_divbench_gates.py, tests/test_cell_tspc_div23.py, tests/test_cells_buf_tie.py, tests/test_case_model_sense.py, tests/test_case_tie_model.py |
| independent cross-check | `cideq.sim.xcheck`, a separately written bench (own PWL stimulus, `.meas` measurement): every figure of the report at tt, ss and ff confirmed when `make temp-sweep` writes it, the rows at tt 27 °C, ss 125 °C and ff 125 °C again in CI; damaged copies (a figure doubled, a delay from the falling CK edge, fmin in place of fmax, values just past each tolerance) fail, values just inside pass; shared/cases/c-ff-report (two ff 27 °C rows, a fmax, a fmax50 and an energy doubled) fails on exactly those three | tests/test_xcheck.py, tests/test_case_ff_report.py, tests/cases/damage_report.py |
| LEF | regenerated from the GDS, equal byte for byte; pins on their net's metal; every signal pin has an on-grid access point; pin directions from the Liberty, for a cell it does not have yet (`cideq_tspc_div23`) from its generator's `PINS` | tests/test_lef.py |
| Liberty | three corners (docs/liberty.md): OpenSTA reads each; one arc per cell (and for `cideq_msr_div2` its clear arc, recovery, removal and both pulse widths) re-simulated within max(5 %, 2 ps); a fresh characterization within 1 % (0.5 ps) (tables simulated afresh, each searched limit confirmed by a two-run bracket of its search, the search itself where the bracket does not hold); Verilog `specify` delays (and `$recrem`) from the typical file | tests/test_liberty_committed.py, tests/test_liberty_format.py |
| clock and reset limits | `min_period`, `min_pulse_width`, CK `max_transition`, output `max_capacitance` measured per corner; RESET_B's recovery, removal and low pulse width (`cideq_msr_div2`, docs/liberty.md "Reset"); OpenSTA at ss and ff: 1 % past each fails, 1 % inside passes | tests/test_liberty_limits.py |
| Liberty cross-check | `cideq.liberty.xsim`, a separately written bench (a ramp through `cideq_inv_1`, thresholds from the file): every entry type at every corner, the bounds (min_period, pulse widths, max_transition, recovery, removal) simulated at their bracket ends; damaged copies fail; each new tolerance and each bound's end just past fails and just inside passes | tests/test_liberty_xsim.py, tests/cases/damage_liberty.py |
| block | div16 (below: `cideq_buf_4` on the input, `cideq_tspc_div2_2`, `cideq_tspc_div2`, two `cideq_msr_div2` on `reset_b`, a `cideq_buf_16` on each output, taps, fill) through ORFS on `CideqTallSite`; the routed block holds exactly the instances of div16.v; merged GDS clean in the kit DRC, in `cideq check tall` and matching in the kit LVS; every placed cell's VDD and VSS joined to the block's pins by metal and vias alone (`check.py supply`: the kit LVS joins every ptap to one substrate net and so passes a rail cut off from the grid); shared/cases/c-vss-open (every via stack of one rail removed, VSS and VDD) and one logic cell's rail cut off (its own segment cut at both ends on an edge rail; on a rail between two rows the shortest segment whose ends are cell edges in both rows, wherever the placer put the cell) fail, naming exactly the cells cut off, with one stack left it passes; taps on rows of any length.  A second block, all_cells (shared/cases/c-block-all: the div16 chain plus `cideq_inv_1`, `cideq_buf_1`, `cideq_tiehi`, `cideq_tielo`), places every row cell that has Liberty views; the same flow and checks route it, DRC, LVS, check tall, supply and STA it (below), and it holds exactly its netlist's instances by name, taps and fill: the tie cells are ours (config.mk), no kit cell.  `cideq_tspc_div23` has no Liberty yet and is in no routed block | flow/div16/run.sh, tests/test_flow_div16.py, tests/test_block_supply.py, tests/test_flow_all_cells.py, tests/cases/damage_supply.py, tests/test_flow_taps.py, tests/test_check_tall_block.py |
| block timing | flow/div16/spec.csv writes the SDC and derates; STA at ss/tt/ff with Liberty and SPEF (OpenRCX max/nom/min) per corner: every msr RESET_B's recovery and removal (reset_b's input delay relative to clk_d2), every divider CK's pulse width and period, slews and capacitances; what STA used equals the spec (damaged copies fail) and the spec says how every port of the block is timed (all_cells' y_aux, tie_hi, tie_lo: a clock and two constants, no output delay; a spec without one of their rows fails); every violation is a row of tests/unmet.csv under its block's own figure and issue ("div16 STA ..." issue 6, "all_cells STA ..." issue 22) and every such row a violation; each "worst slack" line names the endpoint with the smallest slack (shared/cases/c-worst-slack: two unequal endpoints in both orders for min_period, recovery and max_slew; a copy of check.py patched to take the largest fails them) | flow/div16/sta.tcl, flow/div16/check.py, tests/test_div16_spec.py, tests/test_flow_all_cells.py, tests/test_case_worst_slack.py, tests/cases/worst_slack.py |
| larger / smaller of several | every value written to Liberty, to the report or to tests/unmet.csv as the larger or the smaller of several is tested on unequal inputs in both orders, so that exchanging min and max fails: shared/cases/c-minmax (an output's `max_capacitance` from the larger of rise and fall transition, the fastest TSPC divide-by-2 the targets are judged on, a violation reported twice keeps the smaller slack; each of the three exchanged by a deliberate test bug on a copy gives the case's wrong answer), a limit check reported twice for one pin or net, the output-slew limit (the smallest over the dividers), the ratio to the kit flip-flop (the smallest over the points), a leakage state's floor, a reset release that holds Q and a reset pulse that clears (Q's highest level after the edge, after the fall), the limits at the tables' ends, and the clock pin's `min_pulse_width` taken at the larger of its rise and fall slew (OpenSTA).  Not so tested, only by their own data (damaged copies of what they check fail): the choices inside the two cross-check benches (`cideq.sim.xcheck`, `cideq.liberty.xsim`), `bench/dyn_limit.py`'s smallest ratio, and the worse edge the buffer tests take | tests/test_case_minmax.py, tests/test_minmax_rules.py, tests/test_liberty_limits.py |
| block reset | the extracted block (Magic, every cell of div16.v) at tt 27 °C: after every release of reset_b in the spec's window, from all four TSPC start states, the ÷16 output has one phase relative to clk_d4; an msr stage left out of the reset changes it | tests/test_div16_reset.py, cideq/sim/block.py |

Notes: the cells are tapless, so Magic's extraction of a lone cell ties its
floating NWell to VDD and its floating substrate to VSS (as the row's tap
cells do).  The block's LVS
runs on a flattened copy of the routed GDS without the cells' own labels
(every transistor and net of the block is compared; the cells' ports are
compared in the per-cell LVS).  What it cannot see: a supply open that the
substrate bridges (the deck ties every ptap to one substrate net, and the
ring cells carry ptaps), so the block's sign-off checks its supplies by metal
connectivity as well (`check.py supply`, issue 19).

## The div16 block

`flow/div16/div16.v`: clk_in → `cideq_buf_4` → `cideq_tspc_div2_2` (4 GHz in,
clk_div2) → `cideq_tspc_div2` (2 GHz in, clk_d4) → `cideq_msr_div2` (1 GHz in)
→ `cideq_msr_div2` (500 MHz in, clk_div16); clk_div2 and clk_div16 leave
through a `cideq_buf_16` each (50 / 70 fF), `reset_b` (active low) goes to the
RESET_B of both msr stages.

**Split.** A static msr stage goes where its input rate keeps the Liberty's
margin at ss 1.08 V 125 °C.  One TSPC + three msr, routed and timed first,
fails there at the 2 GHz msr stage: its CK min_period is met by 0.015 ns
(0.4848 ns against 0.500 ns) but its min_pulse_width is not (high pulse
0.238 ns against 0.274 ns, slack −0.036 ns; low 0.261 against 0.284).  With
two TSPC stages the first msr stage runs at 1 GHz (period slack ≈ 0.5 ns,
pulse-width slack ≈ 0.19 ns at ss).  Since the ptap ring of issue 18 the msr
stage's ss 125 °C toggle rate is 2.00 GHz (min_period 0.55 ns): at 2 GHz it
would now miss its period as well.

**Reset.** The user releases `reset_b` from a flop on clk_div2 (the one output
that runs while the msr stages are held).  spec.csv asks for its change
0.40–0.50 ns after clk_d2 rises at u_tspc1/Q; OpenSTA checks every RESET_B's
recovery and removal against its own CK from there.  u_msr3's checks (its CK,
clk_d4, runs through reset) are met at every corner; u_msr4's removal at ss is
not (tests/unmet.csv): STA times clk_d8 as if it ran through reset, but u_msr3
holds it low, and no single window meets both at ss.  With the ringed
`cideq_msr_div2` (issue 18: slower clock-to-Q and output edge) u_msr4's removal
slack at ss fell from −0.146 to −0.213 ns, q4's slew at ss from 0.109 to
0.117 ns, and q4's slew misses at tt by 1 ps (all_cells: q4 at tt on the limit,
u_msr4's removal at tt −0.007 ns); each is a row of tests/unmet.csv.

**Power grid.** flow/div16/pdn.tcl stacks one cut per layer from the Metal1
rails to the Metal4 straps with the tech LEF's narrow `Via1_XX_s`/`Via2_XX_s`
landings: `cideq_msr_div2` ran Metal2 0.325 µm from its VDD rail's centre
line (its layout before the ring of issue 18; now 0.37 µm from VSS's), and the
generated 1 × 2 via array's 0.29 µm tall Metal2 landing came 0.18 µm from it (kit DRC M2.b, 0.21 µm; the router did not flag it).

**Phase after reset** (tests/test_div16_reset.py: the Magic-extracted block at
tt 27 °C, 3 releases at the window's min/middle/max from each of the 4 TSPC
start states).  Fixed relative to clk_d4: clk_div16 rises 0.91 clk_div2
periods after the first clk_d4 rise following the release, every time.  The
TSPC stages are never reset, so relative to clk_div2 it is one of two phases a
clk_div2 period apart (u_tspc2's state: 1.92 or 2.92 periods after the
launching clk_div2 edge), relative to clk_in one of four (u_tspc1's state
adds one clk_in cycle).  With an msr stage left out of the reset, the phase
changes.

## The all_cells block

`tests/fixtures/c-block-all/all_cells.v` (shared/cases/c-block-all, issue 22):
the div16 chain with its instance and net names, plus `cideq_inv_1` on q2
(u_inv), `cideq_buf_1` after it to the output y_aux (u_buf1), and
`cideq_tiehi`/`cideq_tielo` to the outputs tie_hi/tie_lo (u_hi, u_lo): every
row cell that has Liberty views.  `cideq_tspc_div23` has none yet (issue 9),
so it is in no routed block.  The same flow runs it (`CIDEQ_DESIGN=all_cells
CIDEQ_NETLIST=tests/fixtures/c-block-all/all_cells.v bash flow/div16/run.sh`,
`make block`) with the same spec: y_aux is clk_d4 inverted and buffered, a
clock like clk_div2, and tie_hi/tie_lo are constants, so none has an output
delay, and nothing specified receives them, so none has a load (spec.csv says
why).  The tie cells the flow places are ours (config.mk overrides the
platform's `TIEHI_CELL_AND_PORT`/`TIELO_CELL_AND_PORT`, and the synthesis
buffer and driver, with our cells).

Routed on 3 rows of 51.84 µm: 11 instances, 9 taps, 173 fill; the router,
the kit DRC (full deck) and LVS clean, every cell's supplies joined by metal.
Its STA violations at ss are div16's five, with the same causes
(tests/unmet.csv, issue 22), plus the slews of q2 (cideq_tspc_div2's Q now
drives u_inv as well: 10.5 fF, 0.090 ns) and q3 (u_msr4 placed on the row
above u_msr3: 5.7 fF, 0.076 ns), both met in div16.
