COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/kinline_cal_cosim.so
COSIM_SOURCES := logic/kinline_cal_cosim.sv logic/kinline_cal.sv

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in as kinline_cal_cosim.v and -sv keeps it SystemVerilog.
# HOME and OBJCACHE are set so that nothing outside the build folder is used.
$(COSIM_LIB): $(COSIM_SOURCES) logic/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/home
	ln -s $(abspath logic/kinline_cal_cosim.sv) $(COSIM_DIR)/kinline_cal_cosim.v
	cd $(COSIM_DIR) && HOME=$(abspath $(COSIM_DIR))/home OBJCACHE= \
	  ngspice vlnggen -- -sv --top-module kinline_cal_cosim \
	  kinline_cal_cosim.v $(abspath logic/kinline_cal.sv)
	@test -s $@
