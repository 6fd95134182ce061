# Hodex build and runs
SHELL := /bin/bash
export TMPDIR ?= /tmp
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CONFIG := signoff/hodex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98
SIM := signoff sim $(CONFIG)

XSCHEM_CELLS := hodex_bias hodex_vcm hodex_cdac hodex_comparator
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists typ corners mc check test venv clean
all: netlists seq

netlists: $(XSCHEM_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile xschem/xschemrc -o build/xschem -N $*.spice $<
	@test -s $@

include logic/seq.mk

# Python environment for the benches' posts and the tests
venv: build/venv/.done
build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install -q -e '.[test,plot]'
	touch $@

# eight DC inputs at typical with their codes, then the wake-up run
BASE := --at duty=0.5 --at fclk=32e6
typ: all venv
	rm -rf build/typ
	$(SIM) convert --corner tt_27C_1v80 $(BASE) --out build/typ/convert
	python3 -m hodex.post convert build/typ/convert/spec/convert/*/convert.raw
	$(SIM) wake --corner tt_27C_1v80 --out build/typ/wake

# every transistor bench at every corner
corners: all venv
	for corner in $(CORNERS); do \
	  $(SIM) convert --corner $$corner $(BASE) --out build/corners/convert-$$corner || exit 1; \
	  for bench in wake pd decide loops startup; do \
	    $(SIM) $$bench --corner $$corner --out build/corners/$$bench-$$corner || exit 1; done; done

# 40 fixed-seed mismatch samples of the comparator at each corner
mc: all venv
	for corner in $(CORNERS); do \
	  $(SIM) offset --corner $$corner --samples 40 --out build/mc/$$corner || exit 1; done

test: venv
	python3 -m pytest -q tests

check: all venv test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
