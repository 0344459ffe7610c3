# SEQUENCER TESTBENCH AND RESET TEST
TB_BUILD := build/tb

.PHONY: tb
tb:
	@mkdir -p $(TB_BUILD)
	tb/run.sh > $(TB_BUILD)/figures.txt
	@cat $(TB_BUILD)/figures.txt
	@grep -qx 'failures = 0' $(TB_BUILD)/figures.txt && grep -qx 'unknown_outputs = 0' $(TB_BUILD)/figures.txt
