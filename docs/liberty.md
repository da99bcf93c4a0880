# Liberty: corners, characterization and clock limits

`python -m cideq.liberty.char --corner tt|ss|ff` writes one Liberty file per
corner from ngspice on the Magic-extracted cells (`pre_layout=0`, bodies tied
as the row's taps tie them: substrate to VSS, NWell to VDD).  The files are
named like the kit's `sg13g2_stdcell_{typ,slow,fast}_*.lib`:

| corner | models | supply | temperature | file |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 V | 27 °C | `lib/cideq_tall_typ_1p20V_27C.lib` |
| ss | `mos_ss` | 1.08 V | 125 °C | `lib/cideq_tall_slow_1p08V_125C.lib` |
| ff | `mos_ff` | 1.32 V | −40 °C | `lib/cideq_tall_fast_1p32V_m40C.lib` |

The typical file gives the Verilog `specify` delays and the LEF; OpenSTA reads
each file; a fresh characterization agrees with each committed file within
1 % (0.5 ps): `make views-check` runs it in full, CI (tests/test_liberty_committed.py)
simulates every table afresh and confirms each searched limit by a bracket
([Regeneration in CI](#regeneration-in-ci)).  The method
of the tables (thresholds, ramps, loads, energy, leakage) is the docstring of
`cideq/liberty/char.py`.  `cideq_buf_16`'s load axis is 4 × the others'
(0.004–0.72 pF): its output transition reaches the output-slew limit near 0.3 pF,
past the 0.18 pF of the common axis, where its `max_capacitance` would have been the
table's end.  `cideq_msr_div2`, the divider with an asynchronous clear, has the
divider's entries and those of the [reset section](#reset-cideq_msr_div2).

## Clock limits

Every divider's clock pin carries limits measured at its corner; the outputs
carry a load limit.  Margins: `PERIOD_MARGIN` = 1.10, `SLEW_MARGIN` = 1.25
(both in `cideq/liberty/char.py`, and written into each file's comment).

| limit | where | value | how a tool enforces it |
|---|---|---|---|
| `min_period` | CK | 1.10 / fmax, fmax of the divider bench (docs/bench.md) at the corner's supply and temperature, read from `reports/temp_sweep.csv` | OpenSTA reads it (`report_check_types -min_period`) |
| `min_pulse_width` high = low | CK, a table against the CK slew | 1.10 × half the shortest period of a 50 % duty clock with linear edges of that slew at which the cell divides (8-step geometric bisection, Q loaded by 12 fF = FO4 of `cideq_inv_1`; "divides": Q at 15/85 % of VDD before each of 16 rising edges after 4, alternating) | through SDC: `check.mpw_tcl` writes `set_min_pulse_width -high/-low` on each TSPC divider's CK pin from the table at the slew STA finds there.  OpenSTA 3.1 applies a cell's own `min_pulse_width` only when the cell has a setup/hold-type arc (setup, hold, recovery, removal), which a divider without a D pin has not (measured: the table is read, the required width reported is 0).  `cideq_msr_div2` has recovery and removal arcs on RESET_B, so OpenSTA applies its own table (tested: 1 % narrower fails); `mpw_tcl` leaves it out (`check.sta_honours_mpw`): a `set_min_pulse_width` would override the Liberty and hide whether it was read |
| `max_transition` | CK | (slowest CK 20–80 % slew at which the cell divides at 100 MHz) / 1.25: the edge itself stops it there, not the period (8-step bisection). The static `cideq_msr_div2` divides with the slowest edge searched (one that fills the half period, 3.0 ns): 2.398 ns at every corner | OpenSTA (`-max_slew`) |
| `max_capacitance` | Q, Y | the load at which the output's 20–80 % transition, with an input slew equal to the limit, reaches the output-slew limit | OpenSTA (`-max_capacitance`) |

**Output-slew limit** (per corner, in each file's comment as
`output_slew_limit=`): the CK slew at which a divider's `min_pulse_width`
reaches its `min_period` — the slowest edge with which it still divides at
twice its min_period, the rate at which a divider's Q clocks the next stage —
the smallest over the library's dividers.

Why both phases narrow: the dividers' clocks are near 50 % duty (a divider's
Q, or an inverter of it), and a slow edge eats both halves of the period.
Above about 0.1 ns CK slew the cells divide down to the geometric limit
(linear edges that just reach the rails), so `min_pulse_width` there is
1.10 × the 0–100 % edge time: a clock whose edges cannot reach the rails
fails the check — e.g. 264 ps (20–80 %) at 2 GHz, whose 0–100 % edge of
0.44 ns is longer than the 0.25 ns half period, which the earlier tables
(no `min_period`, one narrow pulse in a slow train) let pass.

The CK table's last slew is the CK `max_transition` of that corner (a table
point past the slowest dividing edge cannot be measured: at ff −40 °C
`cideq_tspc_div2` stops dividing with 0.64 ns edges), so the slew axis of the
divider tables differs between the files in its last point.

tests/test_liberty_limits.py shows each limit enforced by OpenSTA at ss and
at ff: 1 % past it fails, 1 % inside passes (period, pulse width high and low,
clock slew, output load).

Limits at each corner (ns, pF; from the committed files):

| file | cell | min_period | min_pulse_width at the first CK slew | CK max_transition | output max_capacitance | output-slew limit |
|---|---|---|---|---|---|---|
| cideq_tall_typ_1p20V_27C.lib | `cideq_inv_1` | — | — | — | Y 0.019526 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_tspc_div2` | 0.1901 ns | 0.0996 ns | 1.048 ns | Q 0.019238 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_tspc_div2_2` | 0.1802 ns | 0.088 ns | 1.4203 ns | Q 0.03428 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_buf_1` | — | — | — | Y 0.019786 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_buf_4` | — | — | — | Y 0.079827 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_buf_16` | — | — | — | Y 0.309677 pF | 0.0974 ns |
| cideq_tall_typ_1p20V_27C.lib | `cideq_msr_div2` | 0.3369 ns | 0.1819 ns | 2.3976 ns | Q 0.016219 pF | 0.0974 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_inv_1` | — | — | — | Y 0.018594 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_tspc_div2` | 0.3011 ns | 0.1532 ns | 2.1742 ns | Q 0.018815 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_tspc_div2_2` | 0.2907 ns | 0.1371 ns | 2.3976 ns | Q 0.03325 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_buf_1` | — | — | — | Y 0.019385 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_buf_4` | — | — | — | Y 0.078265 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_buf_16` | — | — | — | Y 0.302316 pF | 0.1482 ns |
| cideq_tall_slow_1p08V_125C.lib | `cideq_msr_div2` | 0.55 ns | 0.2904 ns | 2.3976 ns | Q 0.015595 pF | 0.1482 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_inv_1` | — | — | — | Y 0.016195 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_tspc_div2` | 0.1269 ns | 0.0697 ns | 0.4709 ns | Q 0.01655 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_tspc_div2_2` | 0.1189 ns | 0.0647 ns | 0.5826 ns | Q 0.028301 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_buf_1` | — | — | — | Y 0.017399 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_buf_4` | — | — | — | Y 0.069904 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_buf_16` | — | — | — | Y 0.267982 pF | 0.0557 ns |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_msr_div2` | 0.2149 ns | 0.1183 ns | 2.3976 ns | Q 0.012576 pF | 0.0557 ns |

## Reset (`cideq_msr_div2`)

RESET_B is active low: Q = 0 while it is low, in both CK phases; after it returns
high the first rising CK edge sets Q.  Every reset bench starts in reset (RESET_B
low at the operating point: a known state), drives CK and RESET_B with linear ramps
(0–100 % = slew / 0.6) and loads Q; one ngspice per run, fixed counts (method:
the "reset" section of `cideq/liberty/char.py`).

| entry | where | method |
|---|---|---|
| `ff` `clear : "!RESET_B"` | cell | Q's flip-flop is cleared while RESET_B is low |
| clear arc (`timing_type clear`, `positive_unate`; `cell_fall`, `fall_transition`) | Q, related RESET_B; RESET_B slew (the inverter's 5 slews) × Q load | RESET_B released, one CK pulse sets Q, then with **CK low** RESET_B falls: 50 % RESET_B to 50 % Q, Q's 20–80 % fall.  CK low is the slower phase: the slave keeper (0.30 µm devices) pulls Q's node then, with CK high the master NAND through the slave's input gate (tt, extracted, 0.3294 ns and 23.4 fF: 0.48 against 0.31 ns; 18.6 ps and 1 fF: 0.21 against 0.11 ns; measured on the layout before the ptap ring of issue 18); xsim compares with the slower of both phases at each point |
| `recovery_rising` | RESET_B, related CK; RESET_B slew (0.0186, 0.3294, 1.263 ns) × CK slew (0.0186, 0.174, 0.6408 ns) | the latest release (RESET_B 50 %) ahead of a rising CK edge (CK 50 %) at which that edge still toggles Q: Q reaches 90 % of VDD within 1.10 × (`PUSHOUT`) the CK→Q time (CK 50 % to Q 90 %) of a release whose ramp ends 0.15 ns before CK's begins.  Negative: a release after the edge that still toggles |
| `removal_rising` | as recovery | the earliest release after a rising CK edge at which Q stays below 10 % of VDD through the edge and the release, watched 1 ns after the later of the two |
| | | both: one bisection on the release time over ±(0.15 ns + half the two ramps) (`search_release`): each run, at the middle of the wider bracket, narrows every bracket its outcome bears on (a release that holds Q at 0 does not toggle it), until each bracket is 2 span / 2⁹ wide (0.7 ps at 18.6 ps slews, 6.8 ps at the slowest) — at most 18 runs, 14–17 seen at tt, against 18 for two separate bisections (and two end runs, not four); both ends run and checked first (a boundary outside stops the characterization), Q on 12 fF (FO4). The value is the passing end + 10 ps + 3 % of (RESET_B + CK slew) (`reset_margin`): the independent bench's real edges put the boundary up to 25 ps (2 % of a 1.29 ns RESET_B slew, ss) later than the ramps' |
| `min_pulse_width` (`fall_constraint`: a low pulse) | RESET_B, the inverter's 5 slews | 1.10 (`PERIOD_MARGIN`) × the shortest RESET_B low pulse (50 % to 50 %) after which Q has fallen below 10 % of VDD and stays there (1 ns), with CK low, the phase that needs the longer pulse (tt: 0.19 against 0.10 ns at 18.6 ps, on the layout before the ptap ring of issue 18); 9-step geometric bisection between 5 ps and 1 ns + two ramps |
| capacitance, `rise/fall_capacitance` | RESET_B | charge from RESET_B's source over its fall (the clear) and its rise (the release) / VDD, at the clear table's middle point |
| `max_transition` | RESET_B | the table's largest slew, 1.263 ns |
| leakage `when` over CK, RESET_B, Q | cell | the divider's four (CK, Q) states with RESET_B high, then RESET_B low for 7 more groups: `!CK&!RESET_B&!Q`, `CK&!RESET_B&!Q` (the leakage section) |

The entries at each corner (from the committed files, `python -m cideq.liberty.check
reset-table lib/*.lib`):

| file | cell | RESET_B->Q cell_fall (18.6 ps, 1 fF / mid) | recovery (first / mid) | removal (first / mid) | RESET_B min_pulse_width (18.6 ps) | RESET_B capacitance |
|---|---|---|---|---|---|---|
| cideq_tall_typ_1p20V_27C.lib | `cideq_msr_div2` | 0.2364 / 0.517 ns | -0.0009 / 0.034 ns | 0.0592 / 0.0763 ns | 0.2307 ns | 0.004652 pF |
| cideq_tall_slow_1p08V_125C.lib | `cideq_msr_div2` | 0.3799 / 0.767 ns | -0.003 / 0.0384 ns | 0.091 / 0.103 ns | 0.3656 ns | 0.004641 pF |
| cideq_tall_fast_1p32V_m40C.lib | `cideq_msr_div2` | 0.1483 / 0.3562 ns | 0.0026 / 0.034 ns | 0.0422 / 0.0585 ns | 0.1471 ns | 0.00481 pF |

**How OpenSTA sees them** (tests/test_liberty_limits.py, ss and ff, 1 % or 1 ps past
each limit fails, as far inside passes):

- recovery and removal: RESET_B is timed as an asynchronous path (path group
  `asynchronous`) when it has an input delay against the clock
  (`set_input_delay … -clock clk [get_ports rb]`): `report_checks -path_delay max`
  shows the recovery check against the next rising CK edge, `-path_delay min` the
  removal check against the same edge.  A RESET_B with no timing constraint (a
  false path, or an unconstrained input) is not checked.
- RESET_B's `min_pulse_width`: OpenSTA checks pulse widths only on pins that a clock
  reaches.  The reset pulse is checked where RESET_B is driven by a clock whose low
  phase is the pulse (`create_clock -name rst -waveform {0 T-w} [get_ports rb]`);
  `report_check_types -min_pulse_width` then reports `u/RESET_B` with the Liberty's
  low width (the cell has recovery/removal arcs, so OpenSTA applies its table).
- CK's `min_pulse_width` is applied from the Liberty (above); `min_period`, CK
  `max_transition` and Q `max_capacitance` as for every divider.

**Verilog**: `cells/msr_div2/msr_div2.v` gets the CK→Q path, the RESET_B→Q clear as a
one-delay path (`(negedge RESET_B => (Q +: 1'b0)) = (…)`) and `$recrem(posedge
RESET_B, posedge CK, recovery, removal)` at the tables' middle points
(`cideq.liberty.check verilog … --write`): one check with both limits, because
`$recovery`/`$removal` take no negative limit.  RESET_B's pulse width has no
`$width`: yosys `-specify` refuses `$width` ("Unsupported specify rule type").

## Regeneration in CI

`test_committed_lib_equals_a_regeneration` (tests/test_liberty_committed.py) claims, at
each corner, that every committed figure is within 1 % (0.5 ps) of what characterization
gives now (`check.regen_compare`; capacitances 1 % or 0.01 fF, energies 1 % or 0.01 fJ,
leakage 1 % or 0.5 pW).  It runs `char.characterize(..., confirm=char.Confirm(committed))`:

- **Tables, leakage, capacitances, areas**: simulated afresh, every point, as
  `make views` does.
- **Searched figures** — CK `max_transition`, CK `min_pulse_width` (5 slews), RESET_B
  `recovery_rising` / `removal_rising` (3 × 3) and RESET_B `min_pulse_width` (5 slews);
  41 per corner — are confirmed by a bracket instead of their search being run again.
  Every search is a bisection of a judge (divides / Q toggles / Q is held / the pulse
  clears) over a fixed grid (2⁸ or 2⁹ geometric or linear steps between its two ends), and
  returns the grid point at the judge's boundary.  The grid points whose written figure is
  within 1 % (0.5 ps) of the committed one form a band [a, b]; under the monotonicity the
  bisection itself assumes, the search returns a point of the band exactly when its judge
  passes at b and fails at a − 1 (for the searches that return the last passing point —
  CK slew, removal — passes at a and fails at b + 1).  That is two runs of the search's
  own judge at the very points (same floats, same decks) the search would run, instead of
  its 9–19; a side beyond which the search cannot return needs no run.  The bracket asks
  exactly what the full search would give at its resolution, no more: the searches'
  steps (about 1.3 % for the geometric ones, 0.7–6.8 ps for the release) are close to the
  tolerance, so a band is often one or two grid points.
  `tests/test_liberty_format.py` runs each search against scripted monotone judges (no
  simulation): with the boundary at every grid point (the release: every holding point
  with four toggling points, every toggling point with four holding points) it returns
  the grid point the bracket assumes, and for every 16th boundary and those at the ends
  the bracket of committed figures around the tolerance's edges holds exactly when the
  search's figure is within tolerance, in at most two runs.
- **When a bracket does not hold**, the search itself runs (in the same folder) and its
  figure decides, as a full regeneration does: a bracket fails either on a committed
  figure out of tolerance or on a judge that is not monotone there.  Seen at tt:
  `cideq_tspc_div2_2` divides at 10 ns with CK slews of 1.775 and 1.799 ns but not
  1.787 ns (Q stays low); the search, whose path runs 1.787 ns, returned 1.775 ns
  (`max_transition` 1.4203 ns), the bracket of that figure needs a failure at 1.799 ns and
  does not hold, and the search confirms it.  (The failing window lies above the slowest
  dividing slew, so the limit itself is not in question; the bisection's result there
  depends on its path.)
- Only when every searched figure is confirmed is the regenerated file written, with the
  committed figures in place of the searched ones; what derives from them — the CK
  tables' last slew (= CK `max_transition`), the output-slew limit, every
  `max_capacitance` — is computed from them as characterization computes it, and the
  whole file is compared with the committed one.

On 2 cores (2 workers) the test takes about 3 min per corner (tt 184–192 s, ss 175–184 s,
ff 166–180 s), against 5.6–6.6 min with the full searches: of about 320–380 s of
ngspice per corner, 80–90 brackets' runs take 53–59 s (plus 29 s for the search that runs
in full at tt), where the searches took about 345 of 640 s.

`test_bracket_gates_at_tt` is the gate: on one figure of each searched kind at tt
(`cideq_msr_div2`'s CK `min_pulse_width` at 18.6 ps, recovery and removal at the middle
point, RESET_B `min_pulse_width` at 18.6 ps; `cideq_tspc_div2`'s CK `max_transition`) a
committed figure 0.1 ps inside the tolerance of the figure the search returns now passes by
its bracket, and 0.1 ps past it fails, above and below; a past case fails its bracket's
runs and then runs the search itself, which must return that figure exactly and fail it
too — or, where the search's grid is coarser than the tolerance (the release's 2.2 ps
steps at the middle point against 0.5 ps), no figure the search can return is within
tolerance of it and it fails without a run.  The same confirmation by
hand: `python -m cideq.liberty.char --corner tt --out build/x.lib --confirm
lib/cideq_tall_typ_1p20V_27C.lib` and `python -m cideq.liberty.check regen
lib/cideq_tall_typ_1p20V_27C.lib build/x.lib`.

## Leakage

Each `when` state is held for 2 µs (Gear, reltol 1e-5, 20 ns step); its
leakage is the floor of the supply power in that state: the smallest 0.1 µs
running mean from 0.1 µs after entering it.  A static state's floor is its DC
value (the ~1/t tail after the edge has decayed).  A TSPC state with a
floating node has no DC value: its current falls after the edge, then rises as
the node droops (held at ss 125 °C, `cideq_tspc_div2`'s CK&Q turns into a
crowbar within 2 µs: a mean over the end of the hold read 0.81 µW).  So the
dividers' states are defined with their history: CK comes through an
extracted `cideq_inv_1` (the level a floating node is left at depends on the
edge — with a 50 ps ramp instead, CK&Q read 1.54 × higher at ff −40 °C), and
each held state is entered from a brisk clock (four phases of 0.2 µs), not
from another 2 µs hold whose droop it would inherit; each (CK, Q) state is
held three times after the first group and its figure is the median of the
three (a floor is a minimum, and one glitched time step can pull a hold's floor
down: seen once, 49.7 pW in one hold of three that read 187.7 pW).  A divider with
RESET_B (`cideq_msr_div2`) then gets RESET_B low, half-way through a brisk phase,
for 7 more groups: its two reset states (CK low and high, Q = 0), three times each
after the first group.

## Independent cross-check

`cideq.liberty.xsim` compares every entry type of a Liberty file with a separately
written simulation at the file's corner; `tests/test_liberty_xsim.py` runs it on the
three committed files and on damaged copies of them.

```
python -m cideq.liberty.xsim lib/cideq_tall_typ_1p20V_27C.lib [--jobs 2] [--corner tt|ss|ff]
```

One line per comparison, `cell pin entry point: lib X sim Y tol Z ok|FAIL` (Liberty
units: ns, pF, pJ, pW); exit 1 on any FAIL, 2 with one line on bad input. 85–97 s per
corner on 2 cores (150–170 ngspice runs; 170–190 s with the bisections the bracket ends
replaced, 250–280 runs); tests/test_liberty_xsim.py, three corners, 66 damaged copies
each and the bound ends' bisections, 8 min 33 s and 697 runs at `CIDEQ_JOBS=2`
(12 min 5 s and 941 runs before, measured back to back, `taskset -c 4,5`, other work on
the machine).

Cells: `cideq_inv_1`, the buffers `cideq_buf_1`, `cideq_buf_4` and `cideq_buf_16` (A → Y,
the inverter's bench and points), the dividers `cideq_tspc_div2` and
`cideq_tspc_div2_2`, the divider with a clear `cideq_msr_div2` (the divider's entries
with RESET_B held high by its own source, and the reset entries below), the ties
`cideq_tiehi` (HI) and `cideq_tielo` (LO). A timed cell of the file that the bench does
not know fails ("no bench").

### What is independent

It shares no simulation or measurement code with `cideq.liberty.char`: own decks,
own stimulus, own measurement, own thresholds. From the project it uses the kit
paths, the Magic extraction (`cideq.sim.extract.magic_extract`) and the Liberty
reader (`cideq.liberty.write`).

- **Corner.** `--corner`, else the kit-style tag in the file name
  (`typ_1p20V_27C`, `slow_1p08V_125C`, `fast_1p32V_m40C`). The bench simulates at
  that corner and compares the header with it (comment `corner=`, `nom_voltage`,
  `nom_temperature`, `operating_conditions`, library name). An ss file renamed to
  the ff name fails on the header *and* on the simulated values.
- **Netlists.** Magic extraction of `build/<cell>.gds`. Every transistor must have
  `pre_layout=0` and its body on VSS (NMOS) or VDD (PMOS). A floating body (a
  tapless cell extracted without its substrate or NWell tie) makes the bench refuse
  with one line.
- **Stimulus.** Every input is driven by a PWL ramp through an extracted
  `cideq_inv_1` on its own supply (`cideq_buf_16`'s 11 fF input: four in parallel —
  on one, its delays read 7.4 % (rise) and 5.3 % (fall) slower than the ramp-made
  table at the fast point, 14 % at 0.16 pF, the weak driver's edge bending while the
  first stage switches; on four, 3.3 % and 1.9 %). A capacitor on the inverter output shapes the
  edge, and a 0 V source between the inverter and the pin measures the pin's
  current. The cell has its own supply. Its output carries a capacitor, or four
  `cideq_inv_1` inputs (FO4) for the clock limits. A tie has no input: its bench
  is a power-up (every supply ramps from 0 V in 1 ns, then holds 20 µs), one copy
  with its output open (its supply power gives the leakage) and one driving FO4,
  each on its own supply.
- **Measurement.** Thresholds come from the header:
  `input/output_threshold_pct_*` and `slew_lower/upper_threshold_pct_*`. The table
  slew is the measured slew divided by `slew_derate_from_library`. Each table is
  looked up at the pin's *measured* slew and the attached load: linear in each
  index, bilinear in two, and linear beyond the ends.

### Points

Every table is compared at two points:

| point | input edge | load |
|---|---|---|
| fast | 30 ps source ramp, no extra capacitance | 0.9 × the table's largest load |
| slow | capacitance set (secant, ≤ 4 runs) for the table's largest slew; a divider: the largest up to 0.7 ns | inverter and buffers: 1.5 × the smallest load; divider: the second-largest |

A ramp-made table describes a real edge only where the output does not move during
the edge's slow tail. The points above are placed there; this was measured by
simulating `char`'s own ramp at the same slew and load:

- At the other two corners of the inverter's table, a real edge reads up to 12 %
  off in delay and 37 % in transition.
- A TSPC's light-load Q edge follows the shape of the CK edge: Q's transition
  reads +18 % at ss with a 0.33 ns edge and 1.5 fF, but only +1 % at 65 fF.
- At 1.06–1.43 ns CK slews a real edge reads 9–10 % slower than the ramp.
- `cideq_buf_4` at the fast point: a real edge reads `cell_rise` 4.3–4.8 % and
  `cell_fall` 3.3–3.6 % slower than the table (`char`'s ramp at the measured slew
  and load reproduces the table within 0.1 %). Its first stage, with 5.7 fF of
  input, switches in the edge's tail. This is inside the 5 % tolerance, but only
  just: 0.96 of it at tt and ss.

### Tolerances

| entry | rule |
|---|---|
| `timing_sense`, `timing_type` | equal to what the simulation shows: which input edge moves the output which way, and whether the output moves on the CK fall |
| `function` (a tie's output, `"1"` / `"0"`) | the level the output reaches at the end of the hold, open and driving FO4, within 1 % of VDD of it |
| `cell_rise`, `cell_fall` | max(5 %, 2 ps) |
| `rise_transition`, `fall_transition` | max(5 %, 4 ps): a divider's 20–45 ps light-load transitions read 2–4 ps slower with a real 0.33 ns CK edge |
| `rise/fall_capacitance`, `capacitance` | 10 %: the charge into the pin over the edge ÷ VDD; for CK, the mean over one Q period |
| `internal_power` | max(20 %, 0.1 fJ), see below |
| `leakage_power` (per `when`), `cell_leakage_power` | 25 %, see below |
| `min_period` (CK) | divides at `min_period`, and not at 0.7 × it (bracket ends, below) |
| `min_pulse_width` (CK) | at the fast slew: a train whose widest high (low) phase is the table value divides, one whose narrowest is 0.7 × it does not |
| `max_transition` (CK) | divides with CK rises of `max_transition` (a drive within 3 % slower), and not with rises of 2.5 × it (within 3 % faster); the static `cideq_msr_div2` is tried with the bench's slowest drive (1 pF) first; where it divides there too (every corner), 2.5 × it must reach the edge that fills the half period at 10 ns (3 ns) |
| `max_transition` (other inputs) | ≤ the largest `index_1` of the cell's tables |
| `max_capacitance` (outputs) | the slower output transition at that load, with an input edge of the library comment's `output_slew_limit`, within 15 % of that limit |
| `output_slew_limit` | within 1 % of the CK slew at which the file's `min_pulse_width` reaches its `min_period` (the smallest over the dividers) |
| clear arc `timing_sense`, `timing_type` | what RESET_B's edges do to Q: Q falls as RESET_B falls and does nothing as it rises (`positive_unate`, `clear`) |
| clear arc `cell_fall`, `fall_transition` | max(5 %, 2 ps), max(5 %, 4 ps) against the slower of a run with CK high and one with CK low, at the fast point and a slow one (RESET_B's fall calibrated to 1.263 ns, the second-largest load as a divider's slow point: at 1.5 × the smallest, Q's transition followed the real edge's tail, 0.093 against 0.086 ns at tt) |
| `recovery_rising`, `removal_rising` | at three points (fast; RESET_B slow; CK slow), the table at the pins' slews in a reference release: a release the table's value ahead of the CK edge (recovery) still toggles Q, or after it (removal) leaves Q low, and one 20 ps + 5 % of (RESET_B + CK slew) nearer the edge does not (boundary ≤ lib ≤ boundary + that); the group's `timing_type` names CK's rise |
| `min_pulse_width` (RESET_B) | at the fast slew: a pulse of the table's value clears in both CK phases, one of 0.7 × it fails to clear in one |
| RESET_B `capacitance`, `rise/fall_capacitance` | 10 %, from the clear runs |
| `max_transition` (RESET_B) | ≤ the clear table's largest slew |

**Internal power.** Liberty's internal power is the energy of an output transition
beyond the load's own share; OpenSTA adds ½ C VDD² per transition as switching
power. The bench takes the cell's supply energy over the window of the input edge
that caused the transition. When the output rises it subtracts C_load VDD²,
because that half draws the load's whole C VDD² from VDD. The result is compared
with the output's `rise/fall_power` plus the input pin's own `rise/fall_power`. An
input edge that moves no output (the CK fall) is compared with the input pin's power
alone.

**Leakage.** Each state's figure is the *floor* of the cell's supply power in that
state (the smallest 0.1 µs running mean, from 0.1 µs after entering the state to
1 ns before its end: a window that reached the next edge's first time step read a
static `cideq_msr_div2` state 19 % low), the definition of the Leakage section above,
measured by this bench's own
deck: the inverter's A toggles every 2 µs (one settling cycle, then each state held
four times); a divider's CK (through the driving `cideq_inv_1`, as always here)
runs four phases of 0.2 µs before each 2 µs held phase, each (CK, Q) state held
three times after the first group.  The file's value is compared with the median of the
occurrences (one glitched window was seen once: a static inverter state read −3 pW
in one of four holds that read 54.5 pW). The buffers are held like the inverter.

A tie has one state, held 20 µs after power-up, not 2 µs: the power-up lifts its
diode-connected gate node (0.34 V at tt), which then sinks through its diode in
subthreshold, a logarithmic decay whose displacement current through the other
transistor's gate reaches the supply. The floor 2 µs after power-up read
1.1–4.7 × the state's DC value (tt 2.3 ×, ss `cideq_tiehi` 4.7 ×), after 10 µs up
to 1.09 ×, and after 20 µs within 1 % of it at every corner. `char` starts its
hold from the DC operating point, so its 2 µs hold is already the settled state.

**Clock limits.** A divider "divides" when Q crosses VDD/2 exactly once per CK
interval, alternating, with full swing (90 %/10 %) between crossings.

- **`min_period` and `min_pulse_width`.** Trains of CK with 50 % duty at the pin (the
  source's duty set from a 1 ns train, which also gives the fast slews the pulse-width
  tables are looked up at); Q is loaded FO4, and 32 rising edges are judged after 8.
  A train of period `min_period` must divide and one of 0.7 × it must not; a train
  whose widest high (low) phase is the table's value must divide and one whose
  narrowest phase is 0.7 × it must not (a train placed by its period, within 0.5 %).
  - The failing side of `min_pulse_width` is 0.7 × the table, not 0.8 ×. `char`'s
    value is 1.1 × half the shortest period of a *ramp* train, and a real edge of
    the same 20–80 % slew divides with up to 12 % narrower pulses (ss, 0.044 ns).
    That leaves 0.80 × the table.
  - Only the table's first slew is checked. Its other slews are the ramp's geometric
    limit (a pulse as long as its edge), not a property of the cell; a real edge
    divides there as a runt.
- **`max_transition`.** The inverter's output capacitance (30 ps source ramp) is set
  so that the CK rise, measured at a 40 ns period where the edges complete (two rises
  after one cycle; the run ends with them), is `max_transition` (up to 3 % slower) or
  2.5 × it (up to 3 % faster); that drive is then run at a 10 ns period with 4 + 16
  edges.  The capacitance is found by secant from the cell's 40 ns runs so far, the
  other end's included.  The rising CK edge is the one that limits a TSPC: with ideal
  ramps, a slow falling edge alone divides up to 3 ns.

**Bracket ends.** The bounds (`min_period`, the pulse widths, `max_transition`,
recovery, removal) are not searched for; each is simulated at its two ends, where the
file's value puts them: the pass end (the cell must divide, clear, toggle Q, hold Q
low) and the fail end (0.7 ×, 2.5 ×, the value less the tolerance: it must not).  One
run decides an end when its position measured at the pins lies on the end's far side,
at most a window beyond it (a period exactly at it; a CK pulse width 0.5 %, RESET_B's
1 %, a CK slew 3 %, a release 1 ps).  The benches are monotone, as the bisections they
replace assumed too: a run that passes at a position at least as hard as the end's
decides it passing, one that fails at a position at most as hard decides it failing,
so a run made for one end, bound or file also decides another's where it lies so (the
nearest deciding run decides).  An end no run decides is aimed at (up to 4 runs); one
still undecided fails.  The line's `sim` is the deciding run's position and what the
cell did there.

### Damaged copies

`tests/cases/damage_liberty.py` derives each copy from the committed file by
script. Each one must fail on exactly the damaged entry and nothing else, apart
from the `output_slew_limit` line for damage to `min_period` or `min_pulse_width`:

- one value halved or doubled, for every entry type (20 copies), and for each
  buffer entry type (9 copies);
- `cell_rise` ↔ `cell_fall` swapped (inverter, divider, both buffers);
- `timing_sense` flipped: `positive_unate` on the inverter and the divider,
  `negative_unate` on both buffers;
- a tie's `function` swapped (`"1"` ↔ `"0"`, each tie), a tie's
  `cell_leakage_power` doubled (`cideq_tiehi`) and halved (`cideq_tielo`);
- `cideq_buf_16`: a delay, a transition, an energy, its capacitance, a leakage state
  and `max_capacitance` halved or doubled, its sense flipped, its transitions swapped
  (its `cell_rise` and `cell_fall` lie within 5 % of each other at the fast point, so a
  swap of them is inside the tolerance);
- `cideq_msr_div2`: its CK→Q `cell_rise` ↔ `cell_fall`; the clear arc's `cell_fall`
  halved and doubled, its `fall_transition` halved, its sense flipped, its type made
  `preset`; `recovery_rising` and `removal_rising` each halved and doubled, the two
  swapped, recovery's edge swapped (`recovery_falling`); RESET_B's `min_pulse_width`
  halved and doubled, its `capacitance` doubled, its `rise_capacitance` halved; a reset
  state's leakage halved;
- the ss file under the ff file's name (66 copies in all, plus this one).

**Tolerance edges.** For the clear arc's `cell_fall` (fast point) and RESET_B's
capacitance a copy is moved so that the file's value at the comparison's point lies
2 % of the tolerance band past it (that comparison fails) and one 2 % inside it (it
passes) (`dmg.edge_case`).  For each end of a bound checked at its bracket ends —
recovery's fail end (RESET_B-slow point) and pass end (fast point), removal's fail end
(CK-slow) and pass end (RESET_B-slow), RESET_B's pulse width, `cideq_tspc_div2`'s
`min_period` and CK pulse widths (rise and fall) at every corner, its `max_transition`
at tt — copies bisect the file's value across the place where that end's verdict
flips until the failing and the passing value lie 1 ps (a recovery / removal pass
end), 4 % of the tolerance (its fail end) or 4 % of the value apart; the start past
the flip is the end moved onto the other end's committed position.

The simulations run once per corner and test session. A copy is compared again and
simulates only a bound's end that no run so far decides (most damaged bounds: one
run; the bisections: about one a step).
