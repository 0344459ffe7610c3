# SEQUENCER CELLS FOR THE TRANSISTOR BENCHES
# The routed netlist of the flow, in its own folder so that the flow bench can rerun beside it, written
# as a subcircuit of the kit's cells.
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATES := build/gates
GATES_NETLIST := $(GATES)/flow/results/ihp-sg13g2/sequencer/base/6_final.v

.PHONY: gates
gates: $(GATES)/sequencer_gates.spice

$(GATES_NETLIST): rtl/sequencer.sv $(wildcard flow/*)
	mkdir -p $(GATES)
	FLOW_WORK=$(abspath $(GATES))/flow flow/run.sh > $(GATES)/flow.txt 2>&1 || { cat $(GATES)/flow.txt; exit 1; }

$(GATES)/sequencer_gates.spice: $(GATES_NETLIST) tools/gates_spice.py
	$(PYTHON) tools/gates_spice.py $< --top sequencer --cells-spice $(CELLS)/spice/sg13g2_stdcell.spice \
	    --cells-verilog $(CELLS)/verilog/sg13g2_stdcell.v --name sequencer_gates \
	    --ports clk rst_n pd en rst_csa wake rst_sh ready --output $@
