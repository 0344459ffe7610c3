# SEQUENCER THROUGH OPENROAD
.PHONY: flow
flow:
	flow/run.sh
