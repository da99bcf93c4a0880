# cideq: build the tall library and sign it off.
#   make setup && make signoff   main job: draw, views, sign-off reports under build/
#   make setup && make test      the tests (CI): every sign-off step, each failing on a miss
SHELL := /bin/bash
PY    := .venv/bin/python
CIDEQ := .venv/bin/cideq
JOBS  ?= 2
# Liberty per corner (typical: the Verilog specify delays, the LEF)
LIB   := lib/cideq_tall_typ_1p20V_27C.lib
CORNER_LIBS := tt:lib/cideq_tall_typ_1p20V_27C.lib ss:lib/cideq_tall_slow_1p08V_125C.lib \
	ff:lib/cideq_tall_fast_1p32V_m40C.lib
LEF   := lef/cideq_tall.lef
VERILOG := $(wildcard cells/*/*.v)
# models with specify delays from the Liberty (cideq_tspc_div23: not characterised yet, issue 9,
# tests/unmet.csv; its model's delays are placeholders until it is)
TIMED_VERILOG := $(filter-out %tap.v %fill_1.v %tiehi.v %tielo.v %tspc_div23.v,$(VERILOG))
export PDK := ihp-sg13g2
export TMPDIR := /tmp

# central cells and the routed block first, then sequential cells with their arcs, then the rest
# (files named one by one: pytest given a folder as well collects it in name order)
TESTS_FIRST := tests/test_rules.py tests/test_template_doc.py tests/test_check_tall.py tests/test_case_ring_phases.py \
	tests/test_check_tall_block.py tests/test_check_dyn.py tests/test_flow_taps.py \
	tests/test_signoff_xor.py tests/test_signoff_lib.py tests/test_case_lvs_ports.py tests/test_damage_cells.py \
	tests/test_flow_div16.py tests/test_block_supply.py tests/test_flow_all_cells.py \
	tests/test_div16_spec.py tests/test_case_worst_slack.py tests/test_div16_reset.py tests/test_divbench_gates.py tests/test_bench_report.py tests/test_case_kitflop.py tests/test_case_model_sense.py \
	tests/test_xcheck.py tests/test_cell_msr_div2.py tests/test_liberty_committed.py tests/test_liberty_limits.py \
	tests/test_liberty_xsim.py tests/test_lef.py
TESTS ?= $(TESTS_FIRST) $(filter-out $(TESTS_FIRST),$(sort $(wildcard tests/test_*.py)))

.PHONY: setup draw check signoff-cells sim temp-sweep block views-check signoff views test clean

setup: .venv/.stamp
.venv/.stamp: requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	.venv/bin/pip install -q --no-deps -e .
	touch $@

draw: setup
	$(CIDEQ) draw --template tall cells/

check: draw
	$(CIDEQ) check tall build/lib.gds --report build/run/drc/lib/cideq_tall.lyrdb
	$(CIDEQ) check dyn build/lib.gds --report build/run/drc/lib/cideq_dyn.lyrdb

signoff-cells: draw           # XOR against the kit, kit DRC and LVS of every cell and the array
	$(PY) -m cideq.signoff all --gds build/lib.gds --cdl cdl --tap cideq_tap --jobs $(JOBS)

sim: draw                     # the divider bench (docs/bench.md) against the committed report
	$(PY) -m pytest -q -p no:cacheprovider tests/test_bench_report.py tests/test_xcheck.py

temp-sweep: draw              # every clocked cell and the kit flip-flop, 3 corners x 3 temperatures,
	$(PY) -m cideq.sim.sweep --jobs $(JOBS) --out reports/temp_sweep.csv --png-dir build/reports
	$(PY) -m cideq.sim.xcheck reports/temp_sweep.csv --corners tt,ss,ff --jobs $(JOBS)   # every row cross-checked

views-check: draw             # committed LEF, Liberty (3 corners) and Verilog equal their regeneration
	$(CIDEQ) lef build/lib.gds --liberty $(LIB) --out build/views/cideq_tall.lef
	diff -u $(LEF) build/views/cideq_tall.lef
	set -e; for cl in $(CORNER_LIBS); do c=$${cl%%:*}; f=$${cl#*:}; \
	  $(PY) -m cideq.liberty.char --corner $$c --out build/views/$$(basename $$f) --workers $(JOBS); \
	  $(PY) -m cideq.liberty.check regen $$f build/views/$$(basename $$f); \
	  $(PY) -m cideq.liberty.check sta $$f; done
	$(PY) -m cideq.liberty.check verilog $(LIB) $(TIMED_VERILOG)

block: draw                   # div16 and all_cells: ORFS, kit DRC/LVS of the merged GDS, STA
	NUM_CORES=$(JOBS) bash flow/div16/run.sh
	NUM_CORES=$(JOBS) CIDEQ_DESIGN=all_cells CIDEQ_NETLIST=tests/fixtures/c-block-all/all_cells.v \
	  bash flow/div16/run.sh

signoff: check signoff-cells sim views-check block
	@echo "signoff: all steps passed"

views: draw                   # rewrite the committed views from the cells (then review the diff)
	set -e; for cl in $(CORNER_LIBS); do \
	  $(PY) -m cideq.liberty.char --corner $${cl%%:*} --out $${cl#*:} --workers $(JOBS); done
	$(CIDEQ) lef build/lib.gds --liberty $(LIB) --out $(LEF)
	$(PY) -m cideq.liberty.check verilog $(LIB) $(TIMED_VERILOG) --write

test: setup
	$(PY) -m pytest -q -p no:cacheprovider --durations=25 $(TESTS)

clean:
	rm -rf build
