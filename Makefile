# Receiver build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rx.toml
XSCHEM_HOME := $(CURDIR)/build/xschem_home

all: build/receiver.spice build/pd_prbs7_link.inc build/self_test_cosim.vvp

build:
	mkdir -p build

# xschem wants a .xschem folder in HOME, so it gets one of its own
build/receiver.spice: xschem/receiver.sch xschem/*.sym xschem/xschemrc | build
	mkdir -p $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build receiver.sch
	grep -q '^.subckt receiver ' $@

build/pd_prbs7_link.inc: tools/prbs7.py | build
	$(PYTHON) tools/prbs7.py --phase worst --start-ns 20 --window-end-ns 160 > $@

build/self_test_cosim.vvp: rtl/self_test.sv rtl/self_test_cosim.sv | build
	iverilog -g2012 -o $@ rtl/self_test_cosim.sv rtl/self_test.sv

build/self_test_tb.vvp: rtl/self_test.sv tests/self_test_tb.sv | build
	iverilog -g2012 -o $@ tests/self_test_tb.sv rtl/self_test.sv

# main job: the link from power-down at the typical corner
link: all
	$(SIGNOFF) sim $(CONFIG) link --corner tt --samples 0

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: build/self_test_tb.vvp
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build

.PHONY: all link signoff test clean
