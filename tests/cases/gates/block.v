module block (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire _0_;
 wire \state[1] ;

 // a comment
 cell_inv _5_ (.A(d),
    .Y(_0_));
 cell_dff \state[1]$_DFF_  (.RESET_B(d),
    .D(_0_),
    .Q(\state[1] ),
    .CLK(clk));
 cell_inv out_buf (.A(\state[1] ),
    .Y(q));
endmodule
