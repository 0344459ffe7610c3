PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff enc char clean

all: rtl

include mk/rtl.mk
include mk/crossings.mk
include mk/layout.mk
include mk/records.mk
include mk/tb.mk
include mk/flow.mk
include mk/model.mk
include mk/noise.mk
include mk/gates.mk

# CHANNEL AT TT
sim: rtl layout
	@# signoff sim exits non-zero on a missed row (references_at_ready is pending); the plot fails on missing data instead
	-signoff sim signoff/syltra.toml channel --corner tt --at ileak=0
	$(PYTHON) tools/plot_out.py build/signoff/syltra.sim.channel/spec/channel/tt_ileak_0.0/channel.dat build/channel_out.png --window 7.04e-3 7.25e-3

# CI
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout gates
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "==== signoff/pending"
	@cat signoff/pending

# INPUT DEVICE SIZING
enc:
	$(PYTHON) tools/enc_size.py

char:
	$(PYTHON) tools/enc_size.py --characterise

clean:
	rm -rf build

# DATASHEET TABLE OF THE DRAWN CORE
# From the last signoff run of csa_core; RUN names that run in the table's caption. The channel's rows
# are the README's results table.
RUN ?= the last signoff run
.PHONY: results
results:
	$(PYTHON) tools/results_table.py build/signoff/csa_core/spec/values.csv --runs build/signoff/csa_core/spec \
	    --config signoff/csa_core.toml --run "signoff run signoff/csa_core.toml, $(RUN)" --output doc/results_core.rst
