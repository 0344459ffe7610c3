.subckt opamp VDDA VSSA INP INN OUT IB EN ENB

* BIAS
XMB IB IB VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1          ; reference diode, one 4 um finger per IB
XMT TAIL IB VSSA VSSA sg13_hv_nmos w=120u l=2u ng=30     ; tail 30 x IB
XMS OUT NS VSSA VSSA sg13_hv_nmos w=48u l=2u ng=12       ; second-stage sink 12 x IB

* INPUT PAIR
* Each side is four instances, one for each drawn finger group. The model lumps 35 ohm of gate
* resistance (rgo) into every instance, which as a single device adds about 0.9 nV/sqrt(Hz).
XM1A D1 INN TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50     ; weak inversion for gm, 2000 um^2 against flicker
XM1B D1 INN TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM1C D1 INN TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM1D D1 INN TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM2A D2 INP TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM2B D2 INP TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM2C D2 INP TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM2D D2 INP TAIL VSSA sg13_hv_nmos w=500u l=2u ng=50
XM3 D1 D1 VDDA VDDA sg13_hv_pmos w=96u l=8u ng=3         ; high Vov keeps the load's gm low, long against flicker
XM4 D2 D1 VDDA VDDA sg13_hv_pmos w=96u l=8u ng=3

* SECOND STAGE
XM6 OUT D2 VDDA VDDA sg13_hv_pmos w=120u l=1u ng=12      ; short L for gm, costs about 6 mV of systematic offset

* POWER-DOWN
* Both output devices are held off, so OUT floats. With D2 left to float near VDDA less a threshold,
* M6 leaked tens of nA into OUT, which the shaper network carried to FB against the keeper. With the
* sink still biased while NS discharged, OUT pulled FB to ground through X when PD was asserted.
XMPD D2 EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMND NS ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* CLASS AB SINK
* D2 drives the sink gate through CAB above about 100 kHz, so the sink follows the Miller current
* when OUT falls fast. A class A sink of 12 x IB runs out at IB = 5 uA and the loop then relaxes.
XRAB IB NS VSSA rppd w=0.5u l=780u b=0                     ; 400 kOhm
XCAB D2 NS cap_cmim w=52u l=52u                          ; 4 pF

* COMPENSATION
* D2 follows VDDA, so Cc carries VDDA's ripple into OUT and the loop must take it out again. The
* output ripple goes with the square of Cc, so Cc is the smallest that keeps the margin.
XRZ D2 CZ VSSA rppd w=2u l=13.6u b=0                     ; 1.8 kOhm, a left-half-plane zero near the crossing
XCC1 CZ OUT cap_cmim w=60u l=60u
XCC2 CZ OUT cap_cmim w=60u l=60u                         ; 2 x 5.4 pF

* WIRES
XCW1 D2 VSSA cparasitic c=20f
XCW2 OUT VSSA cparasitic c=30f
XCW3 TAIL VSSA cparasitic c=20f

.ends opamp
