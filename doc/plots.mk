# datasheet curves, redrawn from a finished run and the model sweep's tables
RUN ?= $(BUILD)/signoff/kinline
CAL_RUN ?= $(RUN)
RUN_TEXT ?= CI run of $(REVISION)
MODEL_CODES ?= doc/model_sweep.csv
MODEL_CURVES ?= doc/model_sweep_mid.csv
PLOT_CORNERS := tt slow_cold slow_hot fast_cold
PLOTS := doc/sparam_corners.png doc/gain_code.png doc/model_vs_transistors.png doc/calibration_tt.png

# the tone sweep runs outside CI, so its curve is drawn only once the sweep has left its table
ifneq ($(wildcard doc/tone_sweep.csv),)
PLOTS += doc/tone_sweep.png
endif

.PHONY: plots plots-revision

plots: $(PLOTS)
	@test -f doc/tone_sweep.csv || echo "plots: doc/tone_sweep.png not drawn, since make tone-sweep has not written doc/tone_sweep.csv"

# make cannot date a run folder, so every figure is redrawn each time
$(PLOTS): plots-revision doc/plots.py

plots-revision:
	@test -n "$(REVISION)" || { echo "plots: give REVISION, the revision of the run in $(RUN)"; exit 1; }

doc/sparam_corners.png:
	python3 doc/plots.py sparam $(RUN)/spec/sparam $@ --run "$(RUN_TEXT)" --corners $(PLOT_CORNERS)

doc/gain_code.png:
	python3 doc/plots.py gain-code $(MODEL_CODES) $@ --corners $(PLOT_CORNERS)

doc/model_vs_transistors.png:
	python3 doc/plots.py model $(MODEL_CURVES) $@ --codes $(MODEL_CODES) --corners $(PLOT_CORNERS)

doc/calibration_tt.png:
	python3 doc/plots.py calibration $(CAL_RUN)/spec/cal/tt $@ --run "$(RUN_TEXT)"

doc/tone_sweep.png:
	python3 doc/plots.py tone-sweep doc/tone_sweep.csv $@
