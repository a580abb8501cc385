PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DEFAULT_GOAL := all
include logic/logic.mk
include flow/flow.mk
include doc/plots.mk
include doc/tone.mk
include layout/lef.mk
include benches/touchstone.mk

.DELETE_ON_ERROR:
.PHONY: all netlist cosim calibrate test pytest signoff clean layout layout-picture crossings cpu-table

all: netlist cosim layout

netlist: $(CELL_NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' -o $(abspath $(@D)) $<
	@test -s $@
	@if grep -q 'IS MISSING' $@; then echo "$@: symbol without a netlist"; rm -f $@; exit 1; fi

calibrate: all
	signoff sim signoff/kinline.toml cal --corner tt > $(BUILD)/calibrate.log
	@grep -E '^cal tt:' $(BUILD)/calibrate.log | tr ',' '\n' | \
	  grep -E '(^| )(code|gain_db|gain_pretrim_db|cycles)=' || \
	  { cat $(BUILD)/calibrate.log; echo "calibration printed no code or gain"; exit 1; }

pytest:
	python3 -m pytest -q tests

test: all pytest
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# each bench's cpu time in the last signoff runs, from the line that ends every deck
cpu-table:
	python3 -m kinline.cputime $(BUILD)/signoff

clean:
	rm -rf $(BUILD)

# crossings of the supply, temperature and process ranges, outside CI
CROSSINGS := fast_hot_low fast_hot_high slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := trim range sparam vbb
CAL_CROSSINGS := $(CROSSINGS)
CROSSING_JOBS ?= 2
CROSSING_RUNS := $(CAL_CROSSINGS:%=cal.%) $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(bench).%))
CROSSING_LOGS := $(CROSSING_RUNS:%=$(BUILD)/crossings/%.log)

# two ngspice runs at a time by default, because the machine's cores may be shared
crossings: all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	git describe --always --dirty --abbrev=10 > $(BUILD)/crossings/revision
	$(MAKE) -j$(CROSSING_JOBS) $(CROSSING_LOGS)
	python3 -m crossings.table --revision $(BUILD)/crossings/revision --output doc/crossings_results.rst $(CROSSING_LOGS)

# one signoff sim run into the folder beside its log, with its CPU time beside that; a missed
# row or a failed run is a result, so the recipe records the exit status and goes on
define recorded_sim
/usr/bin/time -f 'user_s=%U system_s=%S wall_s=%e' -o $(basename $@).time \
  signoff sim $(1) -j 1 \
  --out $(basename $@) > $@.part 2>&1; echo "exit $$?" >> $@.part
mv $@.part $@
endef

$(BUILD)/crossings/%.log:
	$(call recorded_sim,crossings/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)))

# the core's netlist carries its cells' subcircuits
$(BUILD)/cells/gain_core.spice: cells/gain_cell.sch cells/gain_cell.sym cells/bias_mirror.sch cells/bias_mirror.sym

# drawn core: kit device cells from the PCells, then the Magic script
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/gain_core.gds

$(LAYOUT)/devices.txt: layout/pcells.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/pcells.py $(@D) > $@

# magic exits 0 on a failed script, so the log is searched too
$(LAYOUT)/gain_core.gds: layout/gain_core.tcl $(LAYOUT)/devices.txt
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gain_core.tcl $(LAYOUT) $@ \
	  > $(LAYOUT)/gain_core.log 2>&1 < /dev/null
	@if grep -E '^Error|invalid command|expected' $(LAYOUT)/gain_core.log; then rm -f $@; exit 1; fi
	@test -s $@

# committed picture of the drawn core, made from the built GDS
layout-picture: doc/gain_core.png

doc/gain_core.png: layout/picture.py $(LAYOUT)/gain_core.gds
	$(PYTHON_EXE) layout/picture.py $(LAYOUT)/gain_core.gds $@

# the model at every corner in both ranges, outside CI; a failed run is recorded
MODEL_CORNERS := tt slow_cold slow_hot fast_cold
MODEL_JOBS ?= 2

.PHONY: model-sweep

model-sweep: all
	rm -rf $(BUILD)/model-sweep
	mkdir -p $(BUILD)/model-sweep
	git describe --always --dirty --abbrev=10 > $(BUILD)/model-sweep/revision
	$(MAKE) -j$(MODEL_JOBS) $(MODEL_CORNERS:%=$(BUILD)/model-sweep/%.log)
	python3 -m kinline.model_sweep --revision $(BUILD)/model-sweep/revision \
	  --codes doc/model_sweep.csv --curves doc/model_sweep_mid.csv $(MODEL_CORNERS:%=$(BUILD)/model-sweep/%)

$(BUILD)/model-sweep/%.log:
	MODEL_RANGES="high low" signoff sim signoff/kinline.toml model --corner $* -j 1 \
	  --out $(BUILD)/model-sweep/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@
