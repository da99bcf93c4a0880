# cideq: build the tall library and sign it off.  `make signoff` is the main job, `make test` the tests.
SHELL := /bin/bash
PY    := .venv/bin/python
CIDEQ := .venv/bin/cideq
JOBS  ?= 2
export PDK ?= ihp-sg13g2

.PHONY: setup draw check drc lvs xor pex sim views lef lib block signoff test temp-sweep clean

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

test: setup
	$(PY) -m pytest -q -p no:cacheprovider $(TESTS)

clean:
	rm -rf build
