# NOISE SPLIT
# The channel's output noise by source at tt, outside CI: the noise bench composed by signoff, then one
# run with every source on and one for each group of bench/noise_groups.toml, into doc/noise.rst.
# The tool runs three ngspice processes at a time.
NOISE_SPLIT_DIR := build/noise_split

.PHONY: noise-split
noise-split: layout
	rm -rf $(NOISE_SPLIT_DIR)
	mkdir -p $(NOISE_SPLIT_DIR)
	@# signoff sim exits non-zero on the missed ENC rows, so the split checks the composed run itself
	signoff sim signoff/syltra.toml noise --corner tt --at ileak=0 --samples 0 --out $(NOISE_SPLIT_DIR)/bench \
	    > $(NOISE_SPLIT_DIR)/bench.log 2>&1 || true
	$(PYTHON) tools/noise_split.py $(NOISE_SPLIT_DIR)/bench bench/noise_groups.toml $(NOISE_SPLIT_DIR)/runs doc/noise.rst
