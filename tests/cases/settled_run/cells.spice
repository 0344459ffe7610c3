.subckt leaf VDDA VSSA IN OUT
XR1 IN OUT VSSA rppd w=2u l=10u b=0
.ends leaf
.subckt sg13g2_buf_1 X A VDD VSS
XR1 A X VSS rppd w=2u l=1u b=0
.ends
