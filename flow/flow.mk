.PHONY: flow

# controller through the stock OpenROAD flow, into build/flow
flow: logic/kinline_cal.sv flow/run.sh flow/config.mk flow/kinline_cal.sdc
	bash flow/run.sh
