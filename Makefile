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

.PHONY: all netlists layout pex typ corners mc model sndr check test venv clean crossings plots drive
all: netlists seq layout

netlists: $(XSCHEM_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile xschem/xschemrc -o build/xschem -N $*.spice $<
	@test -s $@

include logic/seq.mk

# comparator core, drawn by Magic from the layout scripts, then Magic's antenna check on its GDS
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/hodex_comparator.mag
ANTENNA_LOG := build/layout/antenna/antenna.log
layout: $(LAYOUT)
$(LAYOUT): $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/hodex_comparator.tcl > magic.log 2>&1
	@! grep -i "error" build/layout/magic.log
	@test -s $@ && test -s build/layout/hodex_comparator.gds
	@mkdir -p build/layout/antenna
	cd build/layout/antenna && $(MAGIC) ../../../layout/hodex_antenna.tcl > antenna.log 2>&1
	@if ! grep -q "^antennacheck finished" $(ANTENNA_LOG) || grep -A4 "Antenna violation detected" $(ANTENNA_LOG); \
	  then rm -f $@; echo "antenna check failed or did not run: see $(ANTENNA_LOG)"; exit 1; fi

# its extraction, and the comparator benches at typical on it
pex: netlists layout venv
	signoff extract signoff/hodex_comparator.toml hodex_comparator
	signoff sim signoff/hodex_comparator.toml alone --corner tt_27C_1v80 --out build/pex/alone
	for bench in decide loops; do $(SIM) $$bench --corner tt_27C_1v80 --out build/pex/$$bench || exit 1; done
	$(SIM) offset --corner tt_27C_1v80 --samples 0 --out build/pex/offset

# Python environment for the benches' posts and the tests
venv: build/venv/.done
build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install -q -e '.[test,plot]'
	touch $@

# eight DC inputs at typical with their codes and the model's, then the wake-up run
BASE := --at duty=0.5 --at fclk=32e6
typ: all venv
	rm -rf build/typ
	$(SIM) convert --corner tt_27C_1v80 $(BASE) --out build/typ/convert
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

# the model of errors and noise at each corner, fitted there by its own block simulations
model: all venv
	rm -rf build/model
	for corner in $(CORNERS); do $(SIM) model --corner $$corner --out build/model/$$corner || exit 1; done

# the spectrum of the worst draw at the worst corner, printed and written to build/sndr
sndr: model
	python3 -m hodex.sndr build/model --corners "$(CORNERS)" -o build/sndr

test: venv
	python3 -m pytest -q tests

check: all venv test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the specification's crossings, outside CI: every run goes on, then one table of all figures
XCONFIG := crossings/hodex.toml
XCORNERS := ss_n40C_1v62_rclow ff_85C_1v62_rclow ff_85C_1v62_rchigh ff_n40C_1v98_rclow
# longest runs first, so that make -j N ends soonest
XBENCHES := convert wake pd decide offset loops startup
XRUNS := $(foreach bench,$(XBENCHES),$(XCORNERS:%=build/crossings/$(bench)-%.rc))
crossings: $(XRUNS)
	python3 crossings/collect.py build/crossings --corners "$(XCORNERS)" --benches "$(XBENCHES)" \
	  -o build/crossings/table.md

# one run a target, so make -j N runs N of them at once; a failed run still writes its exit status, and a
# run with an exit status is not run again (remove its .rc to run it again)
build/crossings/%.rc: | all venv
	@mkdir -p build/crossings && rm -rf build/crossings/$*
	bench=$(firstword $(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	case $$bench in convert) at="$(BASE)";; offset) at="--samples 0";; *) at="";; esac; \
	signoff sim -j 1 $(XCONFIG) $$bench --corner $$corner $$at --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; echo $$? > $@

# the sample after a full-scale input step at ss against the source impedance, outside CI
DRIVE_RS := 50 600 800 1000 2000 3000
drive: all venv
	rm -rf build/drive
	for rs in $(DRIVE_RS); do \
	  signoff sim sweeps/hodex.toml drive --corner ss_n40C_1v62 --at rs=$$rs --out build/drive/rs$$rs || exit 1; done

# the datasheet's plots from a signoff build folder; PLOTS picks some of spectrum codes offset wake
RUN ?= build/signoff/hodex
RUN_NAME ?= signoff run at $(shell git rev-parse --short HEAD)
PLOTS ?=
plots: venv
	python3 doc/plots.py $(RUN) $(PLOTS) --run-name "$(RUN_NAME)"

clean:
	rm -rf build
