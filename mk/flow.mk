# SEQUENCER THROUGH OPENROAD
.PHONY: flow
flow:
	flow/run.sh

# ROUTED BLOCK FOR THE DATASHEET
FLOW_GDS := $(foreach block,sequencer_core sequencer_always_on,build/flow/results/ihp-sg13g2/$(block)/base/6_final.gds)

.PHONY: flow-png
flow-png:
	@for gds in $(FLOW_GDS); do test -f $$gds || { echo "no $$gds: run make flow first"; exit 1; }; done
	klayout -zz -r doc/sequencer_routed_layout.py -rd core=$(word 1,$(FLOW_GDS)) -rd always_on=$(word 2,$(FLOW_GDS)) \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/sequencer_routed_layout.png
