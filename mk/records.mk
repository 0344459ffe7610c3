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
	@echo "# charge_mev pulse peak_mv fb_low_v, peak_mv as OUT's fall below its baseline" >> $@.part
	@for charge in $(TRAIN_CHARGES); do \
	    signoff sim $< train --corner tt --samples 0 --at qmev=$$charge > $(RECORD_DIR)/train_$$charge.log 2>&1 || exit 1; \
	    log=build/signoff/records.sim.train/spec/train/tt_qmev_$$charge.0/run.log; \
	    [ "$$(grep -c '^pulse ' $$log)" = 10 ] || { echo "train at $$charge MeV: ten pulses not found in $$log" >&2; exit 1; }; \
	    grep '^pulse ' $$log | awk -v charge=$$charge '{ print charge, $$2, $$4, $$6 }' >> $@.part; \
	done
	mv $@.part $@

# ENC AGAINST DETECTOR CAPACITANCE
ENC_CDET := 8e-12 1.6e-11 3.2e-11 5e-11

.PHONY: enc-cdet
enc-cdet: doc/enc_cdet.png

doc/records/enc_cdet.txt: bench/noise.sp rtl layout
	@mkdir -p $(dir $@)
	@# signoff sim exits non-zero on the missed ENC rows; each figure is checked below instead
	signoff sim signoff/syltra.toml noise --corner tt --samples 0 -j 2 --out $(RECORD_DIR)/enc_cdet \
	    --at ileak=0 --at cdet=$(shell echo $(ENC_CDET) | tr ' ' ',') > $(RECORD_DIR)/enc_cdet.log 2>&1 || true
	@echo "# make enc-cdet: noise bench at tt, zero leakage, schematic with the extracted CSA core" > $@.part
	@echo "# cdet_pf enc_e" >> $@.part
	@for cdet in $(ENC_CDET); do \
	    log=$(RECORD_DIR)/enc_cdet/spec/noise/tt_cdet_$${cdet}_ileak_0.0/post.log; \
	    enc=$$(sed -n 's/^enc_e = //p' $$log 2>/dev/null); \
	    [ -n "$$enc" ] || { echo "enc-cdet: no enc_e in $$log" >&2; exit 1; }; \
	    python3 -c "print(f'{$$cdet * 1e12:g} $$enc')" >> $@.part; \
	done
	mv $@.part $@

doc/enc_cdet.png: doc/records/enc_cdet.txt tools/plot_record.py
	python3 tools/plot_record.py $< $@ --x "detector capacitance (pF)" --y "ENC (e- rms)" \
	    --title "ENC at tt, zero leakage, extracted core" --limit 1000

# LINEARITY AT THE CORNERS
.PHONY: linearity-plot
linearity-plot: doc/linearity_corners.png

doc/linearity_corners.png: bench/linearity.sp tools/plot_linearity.py rtl layout
	@# signoff sim exits non-zero on the missed linearity row; the plot fails on a missing file instead
	signoff sim signoff/syltra.toml linearity --samples 0 -j 2 --out $(RECORD_DIR)/linearity --at ileak=0 \
	    > $(RECORD_DIR)/linearity.log 2>&1 || true
	python3 tools/plot_linearity.py $@ \
	    $(foreach corner,tt slow_hot slow_cold fast_cold,$(corner)=$(RECORD_DIR)/linearity/spec/linearity/$(corner)_ileak_0.0/linearity.dat)
