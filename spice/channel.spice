* Analog channel: level shifters, bias, CSA, CR-RC^2 shaper and output pole
.include lvlshift.spice
.include bias.spice
.include csa.spice
.include cr_pz.spice
.include integrator.spice

.subckt channel VDDA VSSA VDDD IN OUT IREF EN_IN RST_CSA_IN WAKE_IN RST_SH_IN

* CONTROLS
Xlsen VDDA VDDD VSSA EN_IN EN ENB lvlshift
Xlsrst VDDA VDDD VSSA RST_CSA_IN RST RSTB lvlshift
Xlswake VDDA VDDD VSSA WAKE_IN WAKE WAKEB lvlshift
Xlssh VDDA VDDD VSSA RST_SH_IN RSH RSHB lvlshift

* BIAS
Xbias VDDA VSSA IREF EN ENB WAKE WAKEB IB_CSA IB_KA IB_INT1 IB_INT2 VBL VCM bias

* CSA AND DIFFERENTIATOR
Xcsa VDDA VSSA IN FB VGF VBL IB_CSA IB_KA EN ENB RST RSTB WAKE WAKEB csa
Xcr VSSA FB X VGF cr_pz

* POWER-DOWN HOLD
* With int1 off, X would float and the pole-zero copies would move FB, so X is tied to FB in power-down.
* Tied to VCM, the copies closed a loop through the keeper and the string, which raised VCM by 0.2 V.
XMXH X ENB FB VSSA sg13_hv_nmos w=1u l=0.45u

* INTEGRATORS
* Most of the gain sits in int1, ahead of the noisier stages; int1 also sets the channel sensitivity.
* int1's input resistor is the CR resistor, scaled with Cd. int2 drives OUT and lifts its baseline to
* about 2.35 V, so OUT falls from there by 16.6 mV/MeV.
Xint1 VDDA VSSA X S1 VCM IB_INT1 RSH RSHB EN ENB integrator rin=1.642k rf=5.04k cf=57.3p
Xint2 VDDA VSSA S1 S2 VCM IB_INT2 RSH RSHB LIFT EN ENB integrator_lifted rin=1.848k rf=4k cf=72.1p rsh=7.06k

* The lift draws its current only while the shaper runs. During the bias phase the shaper is in reset,
* and int2's source, at half its bias, could not carry the lift as well.
XMLIFT LIFT RSHB VSSA VSSA sg13_hv_nmos w=80u l=0.45u ng=8    ; about 15 ohm in series with 7 kOhm

* OUTPUT POLE
* 460 ohm into 95 pF and the 20 pF load, near 3 MHz, takes out int2's noise above the shaper band
XRo S2 OUT VSSA rppd w=4u l=6.82u b=0
XCo1 OUT VSSA cap_cmim w=125.8u l=125.8u
XCo2 OUT VSSA cap_cmim w=125.8u l=125.8u
XCo3 OUT VSSA cap_cmim w=125.8u l=125.8u
XCo4 OUT VSSA cap_cmim w=125.8u l=125.8u

* WIRE LOADS
XCwfb FB VSSA cparasitic c=300f
XCws1 S1 VSSA cparasitic c=100f
XCws2 S2 VSSA cparasitic c=100f
XCwo OUT VSSA cparasitic c=200f
.ends channel
