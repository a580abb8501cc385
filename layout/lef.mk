# make expands targets as it reads them, and the Makefile sets LAYOUT only after including this file
$(BUILD)/layout/gain_core.lef: layout/lef.py $(BUILD)/layout/gain_core.gds
	$(PYTHON_EXE) layout/lef.py $(BUILD)/layout/gain_core.gds $@

layout: $(BUILD)/layout/gain_core.lef
