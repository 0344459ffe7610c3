* two cells in the kit's pin order: outputs first, then inputs, then the supplies
.subckt cell_inv Y A VDD VSS
MP Y A VDD VDD pmos w=1u l=0.13u
MN Y A VSS VSS nmos w=1u l=0.13u
.ends
.subckt cell_dff Q Q_N CLK D RESET_B VDD VSS
.ends
