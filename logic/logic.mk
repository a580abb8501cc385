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

# self-checking bench and reset test in icarus, run by signoff as the logic bench
LOGIC_BENCH_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)

.PHONY: logic-bench

logic-bench: logic/kinline_cal.sv benches/tb_kinline_cal.sv
	mkdir -p $(LOGIC_BENCH_DIR)
	iverilog -g2012 -o $(LOGIC_BENCH_DIR)/tb_kinline_cal.vvp $^
	vvp -n $(LOGIC_BENCH_DIR)/tb_kinline_cal.vvp
