# Receiver build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rx.toml
XSCHEM_HOME := $(CURDIR)/build/xschem_home
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := tia_core tia_feedback injector post_amp offset_loop bias rssi

all: build/receiver.spice build/pd_prbs7_link.inc build/pd_prbs7_weak.inc build/self_test_cosim.vvp layout merged

build:
	mkdir -p build

# xschem wants a .xschem folder in HOME, so it gets one of its own
build/receiver.spice: xschem/receiver.sch xschem/*.sym xschem/xschemrc | build
	mkdir -p $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build receiver.sch
	grep -q '^.subckt receiver ' $@

build/pd_prbs7_link.inc: tools/prbs7.py | build
	$(PYTHON) tools/prbs7.py --phase worst --start-ns 20 --window-end-ns 160 > $@

# the weak burst, 0 to 20 uA, at the phase whose wake-up on the model is the latest (make model-records)
WEAK_PHASE := 44
build/pd_prbs7_weak.inc: tools/prbs7.py Makefile | build
	$(PYTHON) tools/prbs7.py --phase $(WEAK_PHASE) --high-ua 20 --bits 180 --start-ns 20 > $@

build/self_test_cosim.vvp: rtl/self_test.sv rtl/self_test_cosim.sv | build
	iverilog -g2012 -o $@ rtl/self_test_cosim.sv rtl/self_test.sv

build/self_test_tb.vvp: rtl/self_test.sv tests/self_test_tb.sv | build
	iverilog -g2012 -o $@ tests/self_test_tb.sv rtl/self_test.sv

# drawn blocks; Magic writes rppd without its EXTBlock layer, which finish_gds.py adds
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.ties)

build/layout/%.gds: layout/%.tcl layout/finish_gds.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@# Magic exits 0 after an error in the script, which then leaves no GDS or a part of one
	@if grep -q '^Error' build/layout/$*.log; then cat build/layout/$*.log; exit 1; fi
	$(PYTHON) layout/finish_gds.py $@

# every part of each MOS diffusion within 20 um of its well's tie (the kit's LU.a and LU.b); the kit's
# deck flags a diffusion only when all of it is farther
build/layout/%.ties: build/layout/%.gds tools/tie_reach.py
	$(PYTHON) tools/tie_reach.py $< $* > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# Extracted netlists that every bench simulates: signoff's extraction with the parallel fingers merged
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds blocks/%.sp signoff/%.toml tools/merge_fingers.py
	mkdir -p build/merged
	$(SIGNOFF) extract -D extracted= --out build/merged/$*_extract signoff/$*.toml $* > build/merged/$*.log 2>&1 \
	  || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice > $@.tmp
	mv $@.tmp $@

# committed pictures of the drawn blocks
layout-png: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $* $@

# main job: the link from power-down at the typical corner
link: all
	$(SIGNOFF) sim $(CONFIG) link --corner tt --samples 0

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Short benches and the power bench where the specification's ranges cross, outside CI; make -j6 crossed runs six at a time.
# A run that misses a row or fails still leaves its log, which the report lists.
CROSSED_CORNERS := slow ff_low_supply_hot tt_low_supply_hot ss_low_supply_hot ff_hot_high_rc ss_cold_low_rc
CROSSED_BENCHES := ac noise stab core startup pd rssi power
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)@$(corner).log))

crossed: doc/crossed_corners.md

doc/crossed_corners.md: $(CROSSED_LOGS) tools/crossed_corners.py
	$(PYTHON) tools/crossed_corners.py --commit "$$(git rev-parse --short HEAD)" $(CROSSED_LOGS) > $@.tmp
	mv $@.tmp $@

build/crossed/%.log: corners/crossed.toml | all
	mkdir -p build/crossed
	rm -rf build/crossed/$*
	$(SIGNOFF) sim corners/crossed.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	  --samples 0 --out build/crossed/$* > $@.tmp 2>&1; echo "exit = $$?" >> $@.tmp
	mv $@.tmp $@

test: build/self_test_tb.vvp
	$(PYTHON) tests/run_tests.py

# OpenROAD flow of the self-test logic, with its timing at the slow and fast Liberty corners
flow:
	$(PYTHON) flow/run_flow.py build/flow

# Long records on the real-number model, its parameters from the block simulations at each corner.
# RECORD_FLAGS=--schematic runs them on the schematics while a layout is redrawn.
RECORD_CORNERS := slow tt fast
RECORD_FLAGS ?=
# On the schematics the records need the top level alone, not the extracted blocks that all builds.
RECORD_BUILD := $(if $(findstring --schematic,$(RECORD_FLAGS)),build/receiver.spice,all)
RECORD_LOGS := $(RECORD_CORNERS:%=build/records/params_%.log)
WEAK_LOGS := $(RECORD_CORNERS:%=build/records/weak_%.log)
RECORD_INPUTS := corners/records.toml benches/model.py benches/model/*.sp blocks/*.sp build/receiver.spice \
  $(DRAWN:%=build/layout/%.gds)

BURST_LOG := build/records/burst_tt.log

model-records: doc/model_records.md

doc/model_records.md: $(RECORD_LOGS) $(BURST_LOG) $(WEAK_LOGS) tools/model_records.py model/receiver_model.sv \
  model/receiver_model_tb.sv
	$(PYTHON) tools/model_records.py --out $@ --burst $(BURST_LOG) $(RECORD_LOGS) --weak $(WEAK_LOGS)

build/records/params_%.log: $(RECORD_INPUTS) | $(RECORD_BUILD)
	mkdir -p build/records
	rm -rf build/records/params_$*
	echo "commit = $$(git describe --always --dirty --abbrev=7)" > $@.tmp
	$(SIGNOFF) sim corners/records.toml model_params --corner $* --samples 0 $(RECORD_FLAGS) \
	  --out build/records/params_$* >> $@.tmp 2>&1; echo "exit = $$?" >> $@.tmp
	mv $@.tmp $@

# the model bench at tt with a burst of twice the specification's peak
$(BURST_LOG): $(RECORD_INPUTS) model/receiver_model.sv model/receiver_model_tb.sv | $(RECORD_BUILD)
	mkdir -p build/records
	rm -rf build/records/burst_tt
	echo "commit = $$(git describe --always --dirty --abbrev=7)" > $@.tmp
	$(SIGNOFF) sim corners/records.toml model_burst --corner tt --samples 0 $(RECORD_FLAGS) \
	  --out build/records/burst_tt >> $@.tmp 2>&1; echo "exit = $$?" >> $@.tmp
	mv $@.tmp $@

# the model bench on the weak burst at each corner
build/records/weak_%.log: $(RECORD_INPUTS) model/receiver_model.sv model/receiver_model_tb.sv | $(RECORD_BUILD)
	mkdir -p build/records
	rm -rf build/records/weak_$*
	echo "commit = $$(git describe --always --dirty --abbrev=7)" > $@.tmp
	$(SIGNOFF) sim corners/records.toml model_weak --corner $* --samples 0 $(RECORD_FLAGS) \
	  --out build/records/weak_$* >> $@.tmp 2>&1; echo "exit = $$?" >> $@.tmp
	mv $@.tmp $@

build/records/wake_tt.log: $(RECORD_INPUTS) | $(RECORD_BUILD)
	mkdir -p build/records
	rm -rf build/records/wake_tt
	echo "commit = $$(git describe --always --dirty --abbrev=7)" > $@.tmp
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 $(RECORD_FLAGS) --out build/records/wake_tt >> $@.tmp 2>&1; \
	  echo "exit = $$?" >> $@.tmp
	mv $@.tmp $@

# Clock-phase window of the slicer: link runs at tt with the clock moved in 100 ps steps, two at a time
clock-window: doc/clock_window.md

doc/clock_window.md: benches/link.sp tools/clock_window.py tools/link_check.py | all
	rm -rf build/clock
	$(PYTHON) tools/clock_window.py --commit "$$(git rev-parse --short HEAD)" --folder build/clock --out $@.tmp
	mv $@.tmp $@

# datasheet plots
plots: doc/zt_corners.png doc/wakeup_tt.png doc/model_eye_tt.png doc/rssi_corners.png

# the rssi bench at the three corners; a run that misses a row still leaves its log for the plot
doc/rssi_corners.png: benches/rssi.sp tools/rssi_plot.py | all
	rm -rf build/rssi_plot
	-$(SIGNOFF) sim $(CONFIG) rssi --corner tt,slow,fast --samples 0 --out build/rssi_plot > build/rssi_plot.log 2>&1
	$(PYTHON) tools/rssi_plot.py $(foreach corner,tt slow fast,$(corner)=build/rssi_plot/spec/rssi/$(corner)/run.log) \
	  --source "signoff sim signoff/rx.toml rssi on commit $$(git rev-parse --short HEAD), every block extracted" --out $@

doc/zt_corners.png: $(RECORD_LOGS) tools/plots.py
	$(PYTHON) tools/plots.py zt $(RECORD_LOGS) --out $@

doc/wakeup_tt.png: build/records/wake_tt.log tools/plots.py
	$(PYTHON) tools/plots.py wake $< --out $@

# the eye's trace is the one that tools/model_records.py leaves at tt
doc/model_eye_tt.png: doc/model_records.md tools/plots.py
	$(PYTHON) tools/plots.py eye build/records/params_tt.log --out $@

clean:
	rm -rf build

.PHONY: all layout merged layout-png link signoff crossed test flow model-records plots clock-window clean
