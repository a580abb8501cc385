# calibration against the tone amplitude at the in pin, outside CI
TONE_CORNERS ?= tt slow_cold slow_hot fast_cold
TONE_AMPLITUDES_MV ?= 25 35 50 70 100
TONE_JOBS ?= 2
TONE_FOLDER ?= $(BUILD)/tone-sweep
TONE_CSV ?= doc/tone_sweep.csv
TONE_PAGE ?= doc/tone_sweep.rst
TONE_PLOT ?= doc/tone_sweep.png
TONE_LOGS = $(foreach corner,$(TONE_CORNERS),$(TONE_AMPLITUDES_MV:%=$(TONE_FOLDER)/$(corner).%.log))

.PHONY: tone-sweep tone-table

# two ngspice runs at a time by default, because the machine's cores may be shared
tone-sweep: all
	rm -rf $(TONE_FOLDER)
	mkdir -p $(TONE_FOLDER)
	git describe --always --dirty --abbrev=10 > $(TONE_FOLDER)/revision
	$(MAKE) -j$(TONE_JOBS) $(TONE_LOGS)
	$(MAKE) tone-table

tone-table:
	python3 -m kinline.tone_sweep --revision $(TONE_FOLDER)/revision --csv $(TONE_CSV) --page $(TONE_PAGE) $(TONE_LOGS)
	python3 doc/plots.py tone-sweep $(TONE_CSV) $(TONE_PLOT)

$(TONE_FOLDER)/%.log:
	@mkdir -p $(@D)
	$(call recorded_sim,signoff/kinline.toml cal --corner $(basename $*) --at tone_peak=$(subst .,,$(suffix $*))m)
