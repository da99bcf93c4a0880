# The divider bench

Every toggle rate, delay and energy the project reports (README, `reports/`,
`tests/unmet.csv`) comes from this one bench, `cideq.sim.divbench`.  The kit's
`sg13g2_dfrbp_1`, wired as a divide-by-2 (Q_N→D and nothing else on Q_N,
RESET_B high), is measured in the same bench, driven the same way and loaded the
same way (FO4 on its one output, Q).  A second, separately written
bench (`cideq.sim.xcheck`, own stimulus and own measurement) confirms each
figure of the committed report; see the end of this page.

## Netlists

- **DUT**: Magic extraction of its layout (`cideq.sim.extract.magic_extract`:
  coupling and area capacitances, `ext2spice cthresh 0`), `pre_layout=0` on
  every transistor (the model then adds no overlap/fringe capacitance of its
  own on top of the extracted ones).  cideq cells from `build/<cell>.gds`, the
  kit flip-flop from the kit's `sg13g2_stdcell.gds`.  A tapless cell's floating
  NWell net is tied to VDD and its floating substrate net to VSS, as the row's
  tap cells do (left floating, the substrate is a node held by capacitors
  alone, and an inverter's fall delay reads 8–10 % fast).
- **Clock driver and loads**: the same extraction of `cideq_inv_1`.
- Models `cornerMOSlv.lib` at the corner; one ngspice process per run, one
  thread (`set num_threads=1` in the `.spiceinit` copied beside the deck), one
  folder per run under `build/run/bench/`.

## Corners

| corner | models | VDD | temperatures |
|---|---|---|---|
| tt | mos_tt | 1.20 V | −40, 27, 125 °C |
| ss | mos_ss | 1.08 V | −40, 27, 125 °C |
| ff | mos_ff | 1.32 V | −40, 27, 125 °C |

## Circuit

```
Vsrc ──► inv_1 ×m1 ──► inv_1 ×m2 ──► … ──► inv_1 ×mn ──► CK ┐
         (supply Vclk)                                      DUT (supply Vdut) ──► Q ──► 4 × inv_1 (supply Vld)
```

- **Source**: `PULSE(0 VDD …)`, rise = fall = **20 ps** (0–100 %) at every
  frequency, 50 % duty at the source, low at t = 0 and first rising edge at T/2
  (for fmin also the opposite start, see below).
- **Clock driver**: a chain of stages of parallel extracted `cideq_inv_1`
  copies (wired ideally: no wire between copies) on their own supply Vclk.
  Sizing, once per DUT at tt 27 °C 1.2 V: C_CK is the DUT's clock-pin
  capacitance and C_inv that of one `cideq_inv_1` input, both measured the same
  way (charge drawn through the pin by a 20 ps rising edge from an ideal
  source, divided by VDD, averaged over the two rising edges of one Q period at
  1 GHz).  The last stage has m_n = max(1, ⌈C_CK / (4 C_inv)⌉) copies (it
  drives at most a fanout of 4); each earlier stage m_{k−1} = ⌈m_k / 4⌉, down
  to one copy; the chain has at least two stages, so that the edge at CK is
  made by a cell, never by the source.  The same chain is used at every corner
  and temperature; the report names it (`clock_driver`, e.g. `1-2`).
- **Loads**: every DUT output drives the inputs of four extracted
  `cideq_inv_1` (FO4) on their own supply Vld, their outputs open.  A net
  that feeds back into the DUT carries that input and nothing more: the kit
  flip-flop is wired as a divider uses it, Q_N driving D alone (its feedback,
  like the internal, unloaded loop node of a cideq divider) and Q carrying the
  four, so that it has one loaded output like every cideq divider
  (`divbench.Dut` refuses a load on a net wired to two DUT ports; the
  cross-check loads the same nets).  Until issue 17 the bench also put four
  inverter inputs on Q_N, which cost the flip-flop 14.2–21.8 % of its toggle rate
  (ss −40 °C to ff 125 °C; the report at commits 1e04085 and 32e9a75) and made
  every ratio to it look that much better.
- **Supplies**: Vdut (the DUT alone), Vclk (the clock driver), Vld (the loads),
  all at the corner's VDD; VSS is node 0.

## Transient

Gear integration (`.option method=gear`), **`reltol=1e-5`**, maximum step
T/100 (**T/300 for the fmin runs**), from the DC operating point (no initial state is forced), for
SETTLE + N + TAIL = 8 + 64 + 3 input cycles.

Why these numerics: a dynamic node held by leakage alone has no restoring
force, so every time step's Newton and truncation tolerance adds to its drift.
Measured on `cideq_tspc_div2` at tt 125 °C between 200 and 274 kHz: with
`reltol=1e-3` the verdict flipped between T/100, T/300, T/1000 and T/3000
(trapezoidal integration with T/100 had given scattered false failures before);
with `reltol=1e-5` T/100 and T/300 gave the same verdicts and the same node
voltages to 1 mV, and `reltol=1e-4` at T/1000 the same verdicts.  Near fmax the
verdicts are the same with 1e-3 and 1e-5.  Where a drift builds up over many
cycles the step matters too: `cideq_tspc_div2_2` at ss 27 °C and 13.6 kHz,
started high, failed from cycle 55 on with T/100 and divided for 130 cycles
with T/300 and with T/1000 (the cross-check, at T/100, also divided), so the
fmin runs use T/300.

If ngspice stops with "timestep too small" (seen only at low toggle rates,
at a CK edge after long steps, where the DUT's floating nodes have almost no
conductance; which settings pass is erratic, e.g. T/1000 passed where T/3000
failed) the same run is repeated, in this order, with a step of T/1000; with
tighter tolerances (`vntol=1e-8 trtol=1`); with those and backward Euler
(`maxord=1`); with a step of T/300 — each stricter than the first attempt,
never looser.  A stop in all five is an error.  Backward Euler gave the same
fmin verdicts as Gear at tt and ff 125 °C (236/238.7 kHz, 1.380/1.391 MHz) but
moves fmax by about 0.3 %; every retry so far was at low rates.  The run's
`ngspice.log` shows which attempt gave the result.
Saved: v(CK), every output, i(Vdut), i(Vclk) and, for the lowest
toggle rate, the DUT's internal gate nets.

## What "divides" means

All levels at the DUT's pins.  CK rising edges t_k are the upward crossings of
VDD/2 by v(CK).  The window is the N = 64 intervals [t_k, t_k+1) for
k = SETTLE … SETTLE + N − 1.  A Q *event* is a crossing of VDD/2 by v(Q).

1. **One event per edge at most**: no interval holds more than one Q event.
2. **Full swing**: after each event in the window, v(Q) reaches 90 % of VDD
   (rising event) or 10 % of VDD (falling event) before the next event or the
   end of the transient, whichever comes first; before the window's first
   event it had reached the opposite level since the event before it.
3. **Sequence**: Q's level at each t_k (that of its last event before t_k, or
   v(Q) > VDD/2 if there was none) equals the cell's Verilog model sampled before
   each rising edge, at some phase 0…7 (the initial state is not forced).  For a
   divide-by-2 the model toggles on every rising edge, so 1 and 3 together mean:
   Q rises exactly once and falls exactly once per two CK rising edges, one event
   in every interval.  This says how often Q moves, not on which clock edge:
   sampled before rising edges alone, a divide-by-2 on either edge alternates
   and the phase freedom absorbs the half-period shift (issue 20).  So the
   rate figures use 1–3, and the sign-off adds 4.
4. **Clock edge** (sign-off, at 1 GHz, where Q settles well within half a
   period): Q's level just before the falling CK edge of each interval and at
   its end, (Q before fall k, Q at t_k+1), equals the model sampled the same way
   (`model.q_sequence(..., both=True)`), at some phase of whole cycles
   (`divbench.follows_model`).  A model on the wrong edge, or silicon that
   moves Q after the falling edge, differs.  The per-cell tests of
   `cideq_msr_div2` and `cideq_tspc_div23` sample their models before every
   CK edge, rising and falling, for the same reason; the inverter and buffers
   are compared with their own models (`test_cells_buf_tie.model_agrees`).

The **50 % figure** (`fmax50`) applies 1 and 3 only.  It is reported beside
the full-swing figure, labelled, never instead of it.

## Figures

| figure | how |
|---|---|
| `fmax` (highest toggle rate) | 12 bisection steps on "divides" in [0.25, 16] GHz; must divide at 0.25 GHz; reported value divides and is **confirmed**: 1.01 × it does not divide |
| `fmax50` | the same on the 50 % criterion, in [fmax, 16] GHz |
| `fmin` (lowest toggle rate, dynamic cells) | 12 geometric bisection steps in [10 kHz, 100 MHz] (0.22 % resolution), downward, where "divides" must hold **from both starts** (the source low at t = 0, first edge rising; and the source high, first edge falling); must divide at 100 MHz.  The bracket is the confirmation: the reported value divides, the bisection's last failing point 0.22 % below it does not; the figure is the lowest rate above every failure seen.  (No extra 1 % run below: near the leakage edge a cell can be marginal and divide again a little lower — seen on `cideq_tspc_div2` at ff −40 °C, failing at 3.61 kHz and dividing at 3.59 and 3.62 kHz — so a lower pass does not make the figure lower.)  Why both starts: at low rates the DC operating point leaves the floating nodes at their leakage equilibrium; `cideq_tspc_div2` at ss 27 °C and 1 kHz divides from the low start and falls into a steady non-dividing mode from the high one (found by the cross-check).  At fmax both starts gave the same verdicts (tt 27 °C, 5.78/5.80 GHz).  A cell that still divides at 10 kHz is reported as `<0.01` MHz: between 1 and 4 kHz at 27 °C ngspice stopped with "timestep too small" in all five attempts (below), so the bench does not go there; the leakage edges measured lie between 14 kHz and 1.4 MHz |
| `droop_node` | the DUT's internal gate net with the largest drift during a clock hold in the failing run just below `fmin` (drift: largest \|v − v_start\| over each half period, from min(1 ns, 10 % of it) after a CK edge to the next edge, for windows that start within 10 % of VDD of a rail); named by its schematic name (`cdl/`), matched to the extraction by KLayout's netlist comparer |
| `tcq_rise`, `tcq_fall` | at 1 GHz: mean time from a CK rising edge to the Q event it causes (VDD/2 to VDD/2), Q rising and Q falling, over the window |
| `E_dut`, `E_clk` | at 4 GHz, where it divides: energy per input cycle drawn from Vdut (the DUT alone) and from Vclk (the clock driver's share), over the window |

Limits are counts (bisection steps, cycles), never seconds.

## The report

`make temp-sweep` (`python -m cideq.sim.sweep --jobs N`) writes
`reports/temp_sweep.csv`, one row per clocked cell of `cells/` and the kit
flip-flop × corner × temperature (a cell that `cideq.sim.divbench.PENDING` names is left
out, with what the bench still lacks for it: `cideq_tspc_div23` until the report has a row
per modulus), columns

    cell,corner,vdd_V,temp_C,clock_driver,ck_cap_fF,fmax_GHz,fmax50_GHz,fmin_MHz,droop_node,tcq_rise_ps,tcq_fall_ps,E_dut_fJ,E_clk_fJ

and one PNG per cell in `build/reports/` (toggle rates against temperature, a
line per corner, the kit flip-flop beside it; not committed).  It writes the
CSV only when every figure was measured and confirmed; otherwise the rows go to
`build/reports/temp_sweep.csv.partial` and it exits 1.  At most `--jobs`
ngspice processes run at a time; progress is "run N of M" on stderr.

The README's table is `python -m cideq.sim.sweep --table reports/temp_sweep.csv`
and the rows of `tests/unmet.csv` for this bench's targets are
`python -m cideq.sim.sweep --unmet reports/temp_sweep.csv`; tests check both.

## In CI

`tests/test_bench_report.py` measures again, with this bench and these counts,
`fmax` at tt 27 °C and ss 125 °C for every clocked cell and the kit
flip-flop, and `fmin` at ff 125 °C for every dynamic cell, and checks that each
committed figure is reproduced within **1 %** (the bench and its counts are the
same, so only numerical noise may move a figure; the bisection's resolution
is 3.8 MHz on fmax and 0.22 % on fmin).  It asks the bisection's own question
at the two ends of that band (`divbench.reproduced`): fmax must divide at
0.99 × the figure and not at 1.01 ×; fmin must divide from both starts at
1.01 × and not at 0.99 × (a "<X" figure: divide at X).  That is what "a new
bisection lands within 1 %" says, under the bisection's own assumption of one
edge, in two runs per figure instead of the search's 15 (30 for fmin); CI time
for this part fell from 20 to 3 minutes on 2 cores.  It also checks that every clocked
cell divides like its Verilog model, on its clock edge (criterion 4), at tt 27 °C and ss 125 °C at 1 GHz (the
sign-off simulation).  `tests/test_case_kitflop.py` runs shared/cases/c-kitflop
(copied to `tests/fixtures/c-kitflop`): both benches' decks load the kit flip-flop's Q
with four inverter inputs and its Q_N with none, and this bench finds it dividing at the
case's rates at tt 27 °C and ss 125 °C.  `make temp-sweep` runs the rest.

## Targets (issue 5)

The fmax targets apply to the fastest TSPC divide-by-2 at ss 125 °C (the
cell of the 4 GHz stage), the fmin target to every TSPC divide-by-2:

- fmax at ss 1.08 V 125 °C ≥ 6.0 GHz (the 4 GHz input with 50 % margin);
- fmax ≥ 1.8 × the kit flip-flop's at every corner × temperature;
- fmin at ff 1.32 V 125 °C ≤ 1 MHz.

## Targets (issue 8)

- the resettable static divide-by-2 (`cideq_msr_div2`): fmax ≥ 1.3 × the kit
  flip-flop's at every corner × temperature.  The bench holds its RESET_B at
  the DUT supply (released), as it holds the kit flip-flop's.

A target not met is a row of `tests/unmet.csv`.

## The cross-check

`cideq.sim.xcheck` (`python -m cideq.sim.xcheck reports/temp_sweep.csv`) is a
second bench written separately: the same physical circuit (extracted DUT and
`cideq_inv_1`, 20 ps edges, the driver rule, FO4, separate supplies,
`reltol=1e-5`), but its own stimulus (a PWL clock written edge by edge,
starting high), its own window (10 settling cycles, 64 measured) and its own
measurement (ngspice `.meas` of every crossing from t = 0, no waveform file), its own
pin-capacitance measurement and chain.  For every row, at tt, ss and ff, it checks:
fmax and fmax50 divide at 0.97 × and not at 1.03 ×; fmin divides (from both
starts) at 1.05 × and not at 0.95 ×; tcq, energies and C_CK within 3 %; the
driver chain equal.  The tolerances and the agreement measured between the two
benches are in the module's docstring.  `make temp-sweep` runs it on every row
of the report it has just written, tt, ss and ff (the target fails on any
disagreement).  `tests/test_xcheck.py` (CI) runs it on the committed report's
rows at tt 27 °C, ss 125 °C and ff 125 °C (the typical and the slow corner at one
temperature each, as CI measures the bench itself, and the fast corner at the
point where the ratios' worst values and the ×1 divider's fmin are judged) and on
the row the damage goes into (the first dynamic cell at tt 125 °C), and on
damaged copies made by `tests/cases/damage_report.py`
(a figure doubled, a delay taken from the falling CK edge, fmin written as
fmax, a changed driver, and each figure kind just past its tolerance on each
side, which must fail, and just inside, which must pass);
`tests/test_case_ff_report.py` runs shared/cases/c-ff-report (two ff 27 °C rows
with a fmax, a fmax50 and an energy doubled: exactly those three disagree).
Until issue 27 the cross-check measured Q's crossings from the window start, and
ngspice loses a crossing that falls on a FROM time: `cideq_tspc_div2_2` at ff
125 °C and 4 GHz (clock driver delay + tcq = T/2) looked as if it did not divide
there, and its reported energies as if they should be blank; it now measures from
t = 0.
