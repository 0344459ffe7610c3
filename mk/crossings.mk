# CROSSINGS
# Each block's shortest bench once at the crossing corners, outside CI; the figures go into doc/crossings.rst.
# One target a bench, so `make -j3 crossings` runs benches side by side and each bench's corners in turn.
CROSSING_DIR := build/crossings
CROSSING_CORNERS := ss_bcs ff_wcs ff_hot_low
CROSSING_BENCHES := startup csa_step stability gain pd noise switch

.PHONY: crossings
crossings: $(CROSSING_BENCHES:%=$(CROSSING_DIR)/%.txt)
	cat $^ > $(CROSSING_DIR)/results.txt

$(CROSSING_DIR)/crossings.toml: signoff/syltra.toml bench/crossings.toml
	@mkdir -p $(dir $@)
	cat $^ > $@

$(CROSSING_DIR)/%.txt: $(CROSSING_DIR)/crossings.toml rtl gates
	@rm -f $@.part
	@for corner in $(CROSSING_CORNERS); do \
	    echo "==== $* at $$corner" >> $@.part; \
	    signoff sim $< $* --corner $$corner --samples 0 >> $@.part 2>&1 || echo "==== $* at $$corner: signoff sim failed" >> $@.part; \
	done
	mv $@.part $@
