.subckt sequencer_gates VDDD VSSD CLK RST_N PD EN RST_CSA WAKE RST_SH READY

* SWITCHED SUPPLY
Xswitch VDDD VDDS PD VSSD power_switch

* ALWAYS-ON BLOCK
* Both blocks are the flow's routed netlists, written as subcircuits by make gates.
Xon VDDD VSSD CLK RST_N PD core_en core_rst_csa core_wake core_rst_sh core_ready core_cold_done
+ released init_pending EN RST_CSA WAKE RST_SH READY sequencer_always_on

* CORE ON VDDS
Xcore VDDS VSSD CLK released init_pending core_en core_rst_csa core_wake core_rst_sh core_ready
+ core_cold_done sequencer_core
.ends sequencer_gates
