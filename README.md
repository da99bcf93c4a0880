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
