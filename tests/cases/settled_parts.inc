* Supply and the stage around its leaf cell
Vdda vdda 0 {vdd}

.subckt leaf VDDA VSSA IN OUT
XR1 IN OUT VSSA rppd w=2u l=20u b=0
.ends leaf

.subckt stage VDDA VSSA IN OUT
Xamp VDDA VSSA IN OUT leaf
.ends stage
