.subckt opamp_pmos VDDA VSSA INP INN OUT IB EN ENB

* BIAS
* IB is sunk by the bias cell, so the tail and the second-stage source hang from VDDA
XMB IB IB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1          ; reference diode, one 8 um finger per IB
XMT TAIL IB VDDA VDDA sg13_hv_pmos w=240u l=2u ng=30     ; tail 30 x IB
XMS OUT NS VDDA VDDA sg13_hv_pmos w=320u l=2u ng=40      ; second-stage source 40 x IB, of which the lift takes 28

* INPUT PAIR
* PMOS, so that D1 and D2 sit against VSSA and the Miller capacitors carry no VDDA ripple into OUT.
* Each side is four instances, one for each drawn finger group; the wells are on the tail.
XM1A D1 INN TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50     ; weak inversion for gm, 2000 um^2 against flicker
XM1B D1 INN TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM1C D1 INN TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM1D D1 INN TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM2A D2 INP TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM2B D2 INP TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM2C D2 INP TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM2D D2 INP TAIL TAIL sg13_hv_pmos w=500u l=2u ng=50
XM3 D1 D1 VSSA VSSA sg13_hv_nmos w=56u l=8u ng=2         ; 0.5 V overdrive keeps the load's gm low, long against flicker
XM4 D2 D1 VSSA VSSA sg13_hv_nmos w=56u l=8u ng=2

* SECOND STAGE
XM6 OUT D2 VSSA VSSA sg13_hv_nmos w=64u l=1u ng=8        ; short L for gm, costs a few mV of systematic offset

* POWER-DOWN
* The tail, the source and M6 are all held off, so OUT floats.
XMPIB IB EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMPNS NS EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMND D2 ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* SOURCE GATE
* no class AB, since this output falls fast and the NMOS takes that; the filter keeps the source's
* current noise and VDDA's ripple on IB out of OUT
XRNS IB NS VSSA rppd w=0.5u l=780u b=0                     ; 400 kOhm
XCNS NS VDDA cap_cmim w=52u l=52u                          ; 4 pF, 100 kHz

* COMPENSATION
XRZ D2 CZ VSSA rppd w=2u l=5.2u b=0                      ; 710 ohm, near 1/(gm6 + gm of the class AB source)
XCC1 CZ OUT cap_cmim w=60u l=60u
XCC2 CZ OUT cap_cmim w=60u l=60u
XCC3 CZ OUT cap_cmim w=60u l=60u
XCC4 CZ OUT cap_cmim w=60u l=60u                         ; 4 x 5.4 pF

* WIRES
XCW1 D2 VSSA cparasitic c=20f
XCW2 OUT VSSA cparasitic c=30f
XCW3 TAIL VSSA cparasitic c=20f

.ends opamp_pmos
