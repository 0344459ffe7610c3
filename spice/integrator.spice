.include opamp.spice
.include opamp_pmos.spice

.subckt integrator VDDA VSSA IN OUT VCM IB RST RSTB EN ENB rin=3.75k rf=5.7k cf=57.9p
X1 VDDA VSSA VCM SUM OUT IB EN ENB opamp
XN VDDA VSSA IN SUM OUT RST RSTB integrator_network rin={rin} rf={rf} cf={cf}
.ends integrator

* The passives sit in their own subcircuit so that the stability testbench can break the loop at
* the amplifier output and still simulate exactly this network.
.subckt integrator_network VDDA VSSA IN SUM OUT RST RSTB rin=3.75k rf=5.7k cf=57.9p

* Each resistor is four 2 um rppd segments; the length leaves out the 35 ohm of the two heads.
.param lin={(rin/4-35)*2.006u/260}
.param lfb={(rf/4-35)*2.006u/260}
.param side={sqrt(cf/4/1.5e-3)}

* INPUT RESISTOR
XRI1 IN RI1 VSSA rppd w=2u l={lin} b=0
XRI2 RI1 RI2 VSSA rppd w=2u l={lin} b=0
XRI3 RI2 RI3 VSSA rppd w=2u l={lin} b=0
XRI4 RI3 SUM VSSA rppd w=2u l={lin} b=0

* FEEDBACK
XRF1 SUM RF1 VSSA rppd w=2u l={lfb} b=0
XRF2 RF1 RF2 VSSA rppd w=2u l={lfb} b=0
XRF3 RF2 RF3 VSSA rppd w=2u l={lfb} b=0
XRF4 RF3 OUT VSSA rppd w=2u l={lfb} b=0
XCF1 OUT SUM cap_cmim w={side} l={side}
XCF2 OUT SUM cap_cmim w={side} l={side}
XCF3 OUT SUM cap_cmim w={side} l={side}
XCF4 OUT SUM cap_cmim w={side} l={side}

* RESET SWITCH
XMRN OUT RST SUM VSSA sg13_hv_nmos w=4u l=0.45u
XMRP OUT RSTB SUM VDDA sg13_hv_pmos w=8u l=0.4u

* WIRES
XCW1 IN VSSA cparasitic c=30f
XCW2 SUM VSSA cparasitic c=40f
XCW3 OUT VSSA cparasitic c=60f

.ends integrator_network

* The resistor from SUM to LOW draws VCM/rsh through rf, which lifts the output baseline by
* VCM rf/rsh. The lift comes from ground, so it adds no reference noise. LOW is switched to VSSA
* while the shaper runs, so the resistor carries no current in power-down or during the bias phase.
.subckt integrator_lifted VDDA VSSA IN OUT VCM IB RST RSTB LOW EN ENB rin=1.74k rf=4k cf=70p rsh=7.06k
* PMOS input pair, so that the Miller capacitors see no VDDA ripple; its source carries the lift
X1 VDDA VSSA VCM SUM OUT IB EN ENB opamp_pmos
XN VDDA VSSA IN SUM OUT RST RSTB integrator_network rin={rin} rf={rf} cf={cf}
XL SUM LOW VSSA lift rsh={rsh}
.ends integrator_lifted

.subckt lift SUM LOW VSSA rsh=7.06k
.param lsh={(rsh/4-35)*2.006u/260}
XRL1 SUM RL1 VSSA rppd w=2u l={lsh} b=0
XRL2 RL1 RL2 VSSA rppd w=2u l={lsh} b=0
XRL3 RL2 RL3 VSSA rppd w=2u l={lsh} b=0
XRL4 RL3 LOW VSSA rppd w=2u l={lsh} b=0
.ends lift
