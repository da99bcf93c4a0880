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

`.ci/run` runs the second command and prints `tests/unmet.csv` last.

## Commands

    cideq rules show Gat.f            # one rule, its value and where it comes from (also Gat_a)
    cideq rules fill                  # re-read the kit into rules/rules.csv (project rows kept)
    cideq rules drift                 # kit rows whose value changed in the kit
    cideq draw --template tall cells/ # every cell → build/<cell>.gds and build/lib.gds
    cideq check tall build/lib.gds    # template, guard ring, tap distance, pin tracks → .lyrdb

`check dyn`, `check sym`, `lvs-extra`, `qa` and `report --kit` come with the
next cells (prescalers, static and CML dividers).

## Layout of the repository

| path | what |
|---|---|
| `rules/rules.csv` | the one rule table: kit rows (read by `cideq rules fill` from the rule-deck JSON, the decks' messages, the tech LEF, the layer properties) and `tall.*` project rows that say why |
| `docs/template.md` | the tall template's arithmetic |
| `cells/<name>/` | a cell's generator (`<name>.py`) and Verilog model (`<name>.v`) |
| `cdl/` | hand-written schematics, one per cell |
| `lef/`, `lib/` | generated LEF and Liberty, committed; CI regenerates and compares |
| `cideq/` | the tool: rule table, geometry, template, checks, sign-off runners |
| `flow/div16/` | the OpenROAD block (ORFS layout: config.mk, one Tcl per step) |
| `tests/cases/` | inputs the project writes (damaged copies are made by script) |
| `tests/unmet.csv` | figures not yet met (figure, target, measured, issue) |

## Cells

| cell | sites | size (µm) | what |
|---|---|---|---|
| `cideq_tap` | 1 | 0.48 × 5.04 | ptap under VSS, ntap under VDD |
| `cideq_fill_1` | 1 | 0.48 × 5.04 | filler |
| `cideq_inv_1` | 3 | 1.44 × 5.04 | inverter, N 0.70 / P 1.00 |
| `cideq_tspc_div2` | 12 | 5.76 × 5.04 | TSPC divide-by-2 (CK → Q), clocked NMOS in a ptap ring |

Areas against the kit: `cideq_inv_1` 7.26 µm² (kit `sg13g2_inv_1` 5.44 µm²,
the tall row costs 33 %); `cideq_tspc_div2` 29.03 µm² (kit `sg13g2_dfrbp_1`
52.6 µm², 55 %).

Measured after Magic extraction (pre_layout=0), divider bench of
`cideq.sim.bench` (ideal clock, an inv_1-sized load on Q, 12-step bisection
between 100 MHz and 20 GHz); the kit flip-flop is wired as a divider (Q_N→D)
in the same bench:

| | tt 27 °C 1.2 V | ss 125 °C 1.08 V | energy per input cycle at 4 GHz, tt |
|---|---|---|---|
| `cideq_tspc_div2` | 8.24 GHz | 5.14 GHz | 18.7 fJ |
| kit `sg13g2_dfrbp_1` | 3.00 GHz | 1.82 GHz | does not divide at 4 GHz |

## Sign-off steps (each fails CI on a miss)

| step | how | where |
|---|---|---|
| rule table | `cideq rules drift` is empty | tests/test_rules.py |
| own checks | `cideq check tall` clean on the library; damaged copies (ring gap, far tap, pin off track) flagged by their rule only | tests/test_check_tall.py, tests/cases/damage_tall.py |
| kit DRC | `run_drc.py --no_density` full deck on every cell between two taps and on a two-row MX-flipped abutment array; `cideq check tall` writes its `.lyrdb` beside each kit report | `cideq.signoff`, build/run/drc/<cell>/ |
| kit LVS | `run_lvs.py --run_mode=deep` against `cdl/`, pass read from the log | `cideq.signoff`, build/run/lvs/<cell>/ |
| no kit copy | XOR of Activ, GatPoly, Metal1 against every sg13g2_stdcell cell | `cideq.signoff.xor` |
| extraction + ngspice | Magic extraction, tt and ss: Q sequence equals the Verilog model, fmax against the kit flip-flop | tests/test_signoff_sim.py |
| LEF | regenerated from the GDS, equal byte for byte; pins on their net's metal; every signal pin has an on-grid access point | tests/test_lef.py |
| Liberty | OpenSTA reads it; one arc per cell re-simulated within max(5 %, 2 ps); a fresh characterization within 1 % (0.5 ps); Verilog `specify` delays from it | tests/test_liberty_*.py |
| block | div16 (inverter + four TSPC stages, taps, fill) through ORFS on `CideqTallSite`; merged GDS clean in the kit DRC and matching in the kit LVS | flow/div16/run.sh, tests/test_flow_div16.py |

Notes: the cells are tapless for NWell, so Magic's extraction of a lone cell
ties its floating NWell to VDD (as the row's tap cells do).  The block's LVS
runs on a flattened copy of the routed GDS without the cells' own labels
(every transistor and net of the block is compared; the cells' ports are
compared in the per-cell LVS).
