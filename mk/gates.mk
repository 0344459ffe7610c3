# SEQUENCER CELLS FOR THE TRANSISTOR BENCHES
# The routed netlists of both blocks, from a flow run in its own folder so that the flow bench can
# rerun beside it, each written as a subcircuit of the kit's cells.
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATES := build/gates
GATES_RESULTS := $(GATES)/flow/results/ihp-sg13g2
GATES_SPICE := $(PYTHON) tools/gates_spice.py --cells-spice $(CELLS)/spice/sg13g2_stdcell.spice \
    --cells-verilog $(CELLS)/verilog/sg13g2_stdcell.v

.PHONY: gates
gates: $(GATES)/sequencer_core.spice $(GATES)/sequencer_always_on.spice

$(GATES)/flow.txt: rtl/sequencer.sv $(wildcard flow/*)
	mkdir -p $(GATES)
	FLOW_WORK=$(abspath $(GATES))/flow flow/run.sh > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(GATES)/sequencer_core.spice: $(GATES)/flow.txt tools/gates_spice.py
	$(GATES_SPICE) $(GATES_RESULTS)/sequencer_core/base/6_final.v --top sequencer_core --name sequencer_core \
	    --ports clk released init_pending en rst_csa wake rst_sh ready cold_done --output $@

$(GATES)/sequencer_always_on.spice: $(GATES)/flow.txt tools/gates_spice.py
	$(GATES_SPICE) $(GATES_RESULTS)/sequencer_always_on/base/6_final.v --top sequencer_always_on \
	    --name sequencer_always_on --ports clk rst_n pd core_en core_rst_csa core_wake core_rst_sh core_ready \
	    core_cold_done released init_pending en rst_csa wake rst_sh ready --output $@
