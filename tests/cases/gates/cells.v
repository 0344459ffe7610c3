//**********************************************
// two cells, each banner line as in the kit's file
//**********************************************
module cell_inv (Y, A);
	output Y;
	input A;
endmodule

//**********************************************
module cell_dff (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;  /* reset active low */
endmodule
