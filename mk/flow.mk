# SEQUENCER THROUGH OPENROAD
.PHONY: flow
flow:
	flow/run.sh

# ROUTED BLOCK FOR THE DATASHEET
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

.PHONY: flow-png
flow-png:
	@test -f $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	klayout -zz -r doc/sequencer_routed_layout.py -rd gds=$(FLOW_GDS) \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/sequencer_routed_layout.png
