.subckt buffer VDDA VSSA INP INN OUT IB EN ENB

* BIAS
XMB IB IB VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1          ; reference diode, one 4 um finger per IB
XMT TAIL IB VSSA VSSA sg13_hv_nmos w=72u l=2u ng=18      ; tail 18 x IB
XMS OUT NS VSSA VSSA sg13_hv_nmos w=144u l=2u ng=36      ; sink 36 x IB: the feedback resistors bring 0.14 mA into OUT, also at half bias

* INPUT PAIR
XM1 D1 INN TAIL VSSA sg13_hv_nmos w=480u l=2u ng=48      ; 960 um^2 against flicker
XM2 D2 INP TAIL VSSA sg13_hv_nmos w=480u l=2u ng=48
XM3 D1 D1 VDDA VDDA sg13_hv_pmos w=64u l=8u ng=2         ; low load gm, long against flicker
XM4 D2 D1 VDDA VDDA sg13_hv_pmos w=64u l=8u ng=2

* OUTPUT STAGE
XM6 OUT D2 VDDA VDDA sg13_hv_pmos w=200u l=0.5u ng=20    ; wide for 0.56 V of headroom at 2.44 V
XMPD D2 EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u            ; output stage off in power-down
XMND NS ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* CLASS AB SINK
* D2 drives the sink gate through CAB above about 100 kHz, so the sink pulls 20 pF down on the
* falling edge and doubles the output transconductance against the load pole.
XRAB IB NS VSSA rppd w=0.5u l=780u b=0                     ; 400 kOhm
XCAB D2 NS cap_cmim w=52u l=52u                          ; 4 pF

* COMPENSATION
XRZ D2 CZ VSSA rppd w=2u l=9.8u b=0                      ; 1.3 kOhm, zero near the 20 pF pole
XCC1 CZ OUT cap_cmim w=70.7u l=70.7u
XCC2 CZ OUT cap_cmim w=70.7u l=70.7u
XCC3 CZ OUT cap_cmim w=70.7u l=70.7u
XCC4 CZ OUT cap_cmim w=70.7u l=70.7u                         ; 4 x 7.5 pF, large against the amplifier noise over its own band

* WIRES
XCW1 D2 VSSA cparasitic c=20f
XCW2 OUT VSSA cparasitic c=50f
XCW3 TAIL VSSA cparasitic c=20f

.ends buffer
