* Analog channel: level shifters, bias, CSA, CR-RC^2 shaper and output buffer
.include lvlshift.spice
.include bias.spice
.include csa.spice
.include cr_pz.spice
.include integrator.spice
.include buffer.spice

.subckt channel VDDA VSSA VDDD IN OUT IREF EN_IN RST_CSA_IN WAKE_IN RST_SH_IN

* CONTROLS
Xlsen VDDA VDDD VSSA EN_IN EN ENB lvlshift
Xlsrst VDDA VDDD VSSA RST_CSA_IN RST RSTB lvlshift
Xlswake VDDA VDDD VSSA WAKE_IN WAKE WAKEB lvlshift
Xlssh VDDA VDDD VSSA RST_SH_IN RSH RSHB lvlshift

* BIAS
Xbias VDDA VSSA IREF EN ENB WAKE WAKEB IB_CSA IB_KA IB_INT1 IB_INT2 IB_BUF VBL VCM bias

* CSA AND DIFFERENTIATOR
Xcsa VDDA VSSA IN FB VGF VBL IB_CSA IB_KA EN ENB RST RSTB WAKE WAKEB csa
Xcr VSSA FB X VGF cr_pz

* POWER-DOWN HOLD
* With int1 off, X would float and the pole-zero copies would move FB, so X is tied to FB in power-down.
* Tied to VCM, the copies closed a loop through the keeper and the string, which raised VCM by 0.2 V.
XMXH X ENB FB VSSA sg13_hv_nmos w=1u l=0.45u

* INTEGRATORS
* Most of the gain sits in int1, ahead of the noisier stages; int1 also sets the channel sensitivity.
* int2 lifts its baseline to 2.35 V so that the unity buffer puts OUT near 0.65 V. Its resistors are
* scaled up twofold to halve the 0.2 mA that the lift draws.
Xint1 VDDA VSSA X S1 VCM IB_INT1 RSH RSHB EN ENB integrator rin=2.73k rf=7.67k cf=31.32p
Xint2 VDDA VSSA S1 S2 VCM IB_INT2 RSH RSHB LIFT EN ENB integrator_lifted rin=3.2k rf=8k cf=30p rsh=14.12k

XMLIFT LIFT EN VSSA VSSA sg13_hv_nmos w=40u l=0.45u ng=4    ; about 30 ohm in series with 14 kOhm

* OUTPUT BUFFER
* Inverting unity gain around VCM, 6 kOhm each side. Cb sets its noise band at 2.4 MHz.
XRb1 S2 RB1 VSSA rppd w=2u l=11.30u b=0
XRb2 RB1 RB2 VSSA rppd w=2u l=11.30u b=0
XRb3 RB2 RB3 VSSA rppd w=2u l=11.30u b=0
XRb4 RB3 BN VSSA rppd w=2u l=11.30u b=0
XRb5 BN RB5 VSSA rppd w=2u l=11.30u b=0
XRb6 RB5 RB6 VSSA rppd w=2u l=11.30u b=0
XRb7 RB6 RB7 VSSA rppd w=2u l=11.30u b=0
XRb8 RB7 OUT VSSA rppd w=2u l=11.30u b=0
Xbuf VDDA VSSA VCM BN OUT IB_BUF EN ENB buffer
XCb1 BN OUT cap_cmim w=42.82u l=42.82u
XCb2 BN OUT cap_cmim w=42.82u l=42.82u
XCb3 BN OUT cap_cmim w=42.82u l=42.82u
XCb4 BN OUT cap_cmim w=42.82u l=42.82u

* WIRE LOADS
XCwfb FB VSSA cparasitic c=300f
XCws1 S1 VSSA cparasitic c=100f
XCws2 S2 VSSA cparasitic c=100f
XCwo OUT VSSA cparasitic c=200f
.ends channel
