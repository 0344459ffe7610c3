# CROSSINGS
# Each block's shortest bench once at the crossing corners, outside CI; the figures go into doc/crossings.rst.
CROSSING_DIR := build/crossings
CROSSING_CORNERS := ss_bcs ff_wcs ff_hot_low
CROSSING_BENCHES := startup csa_step stability gain pd noise

.PHONY: crossings
crossings: rtl
	@mkdir -p $(CROSSING_DIR)
	cat signoff/syltra.toml bench/crossings.toml > $(CROSSING_DIR)/syltra.toml
	@rm -f $(CROSSING_DIR)/results.txt
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo "==== $$bench at $$corner" | tee -a $(CROSSING_DIR)/results.txt; \
	    signoff sim $(CROSSING_DIR)/syltra.toml $$bench --corner $$corner --samples 0 2>&1 | tee -a $(CROSSING_DIR)/results.txt; \
	done; done
