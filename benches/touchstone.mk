# touchstone files of both ranges at codes 0 and 15 for each corner, outside CI; a failed run
# is recorded in its log and shows up as missing files, and the deck's range0 is the high range
TOUCHSTONE := $(BUILD)/touchstone
TOUCHSTONE_CORNERS := tt slow_cold slow_hot fast_cold
TOUCHSTONE_JOBS ?= 2

.PHONY: touchstone

touchstone: all
	rm -rf $(TOUCHSTONE)
	mkdir -p $(TOUCHSTONE)
	$(MAKE) -j$(TOUCHSTONE_JOBS) $(TOUCHSTONE_CORNERS:%=$(TOUCHSTONE)/run_%.log)
	@missing=0; \
	for corner in $(TOUCHSTONE_CORNERS); do \
	  for range in 0:high 1:low; do \
	    for code in 0 15; do \
	      from=$(TOUCHSTONE)/run_$$corner/spec/sparam/$$corner/sparam_range$${range%:*}_code$$code.s2p; \
	      to=$(TOUCHSTONE)/kinline_amp_$${corner}_$${range#*:}_code$$(printf %02d $$code).s2p; \
	      if [ -s $$from ]; then cp $$from $$to; \
	      else echo "$$from is missing, see $(TOUCHSTONE)/run_$$corner.log"; missing=1; fi; \
	    done; \
	  done; \
	done; \
	exit $$missing

$(TOUCHSTONE)/run_%.log:
	signoff sim signoff/kinline.toml sparam --corner $* -j 1 \
	  --out $(TOUCHSTONE)/run_$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@
