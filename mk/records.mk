# RECORDS
# Transistor records too long for CI, from bench/records.toml appended to the project's configuration.
# The runs share one signoff folder, so they go one after another.
RECORD_DIR := build/records
TRAIN_CHARGES := 50 100 120 150

.PHONY: train
train: doc/records/train_transistors.txt

$(RECORD_DIR)/records.toml: signoff/syltra.toml bench/records.toml
	@mkdir -p $(dir $@)
	cat $^ > $@

doc/records/train_transistors.txt: $(RECORD_DIR)/records.toml bench/train.sp rtl layout
	@mkdir -p $(dir $@)
	@echo "# make train: bench train at tt, schematic with the extracted CSA core; ten charges 50 us apart" > $@.part
	@echo "# charge_mev pulse peak_mv fb_low_v" >> $@.part
	@for charge in $(TRAIN_CHARGES); do \
	    signoff sim $< train --corner tt --samples 0 --at qmev=$$charge > $(RECORD_DIR)/train_$$charge.log 2>&1 || exit 1; \
	    log=build/signoff/records.sim.train/spec/train/tt_qmev_$$charge.0/run.log; \
	    [ "$$(grep -c '^pulse ' $$log)" = 10 ] || { echo "train at $$charge MeV: ten pulses not found in $$log" >&2; exit 1; }; \
	    grep '^pulse ' $$log | awk -v charge=$$charge '{ print charge, $$2, $$4, $$6 }' >> $@.part; \
	done
	mv $@.part $@
