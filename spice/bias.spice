.subckt bias VDDA VSSA IREF EN ENB WAKE WAKEB IB_CSA IB_KA IB_INT1 IB_INT2 VBL VCM

* REFERENCE DIODE
XMN0 IREF IREF VSSA VSSA sg13_hv_nmos w=48u l=4u ng=20    ; 10 uA at about 0.7 V, 20 fingers of the mirror unit
XCWIREF IREF VSSA cparasitic c=20f

* KEEP-ALIVE BRANCH
* 0.5 uA from four parallel stacks of four units, the unit ratio at sixteen times the area, because
* this current alone sets VCM and its flicker reached OUT below 10 Hz
XMNK1a gate_keep IREF keep1a VSSA sg13_hv_nmos w=2.48u l=4u
XMNK1b keep1a IREF keep1b VSSA sg13_hv_nmos w=2.48u l=4u
XMNK1c keep1b IREF keep1c VSSA sg13_hv_nmos w=2.48u l=4u
XMNK1d keep1c IREF VSSA VSSA sg13_hv_nmos w=2.48u l=4u
XMNK2a gate_keep IREF keep2a VSSA sg13_hv_nmos w=2.48u l=4u
XMNK2b keep2a IREF keep2b VSSA sg13_hv_nmos w=2.48u l=4u
XMNK2c keep2b IREF keep2c VSSA sg13_hv_nmos w=2.48u l=4u
XMNK2d keep2c IREF VSSA VSSA sg13_hv_nmos w=2.48u l=4u
XMNK3a gate_keep IREF keep3a VSSA sg13_hv_nmos w=2.48u l=4u
XMNK3b keep3a IREF keep3b VSSA sg13_hv_nmos w=2.48u l=4u
XMNK3c keep3b IREF keep3c VSSA sg13_hv_nmos w=2.48u l=4u
XMNK3d keep3c IREF VSSA VSSA sg13_hv_nmos w=2.48u l=4u
XMNK4a gate_keep IREF keep4a VSSA sg13_hv_nmos w=2.48u l=4u
XMNK4b keep4a IREF keep4b VSSA sg13_hv_nmos w=2.48u l=4u
XMNK4c keep4b IREF keep4c VSSA sg13_hv_nmos w=2.48u l=4u
XMNK4d keep4c IREF VSSA VSSA sg13_hv_nmos w=2.48u l=4u
XMPK gate_keep gate_keep VDDA VDDA sg13_hv_pmos w=20u l=20u
XMPKA IB_KA gate_keep VDDA VDDA sg13_hv_pmos w=10u l=20u    ; 0.25 uA
XMPKS tap_top gate_keep VDDA VDDA sg13_hv_pmos w=20u l=20u    ; 0.5 uA into the string
XMPKB bl_top gate_keep VDDA VDDA sg13_hv_pmos w=20u l=20u    ; 0.5 uA into the VBL string
XCWKEEP gate_keep VSSA cparasitic c=20f

* REFERENCE FILTER
* The IREF diode's noise, mirrored into the op-amp and CSA currents, reached OUT from 100 kHz to
* 10 MHz. The active mirrors take their gate behind 14 MOhm and 13 pF (about 900 Hz). The mirrors'
* gates kick the filter by 6 mV at EN, so WAKE bypasses it as it does the fold filters.
XMWIF IREF WAKE IREFF VSSA sg13_hv_nmos w=2u l=0.45u
XRIF1 IREF RIF1 VSSA rhigh w=0.5u l=1184u b=0
XRIF2 RIF1 RIF2 VSSA rhigh w=0.5u l=1184u b=0
XRIF3 RIF2 RIF3 VSSA rhigh w=0.5u l=1184u b=0
XRIF4 RIF3 IREFF VSSA rhigh w=0.5u l=1184u b=0
XCIF IREFF VSSA cap_cmim w=93u l=93u

* ACTIVE BRANCH
XMNA active_drain IREFF VSSA VSSA sg13_hv_nmos w=48u l=4u ng=20
XMNE gate_active EN active_drain VSSA sg13_hv_nmos w=4u l=0.45u
XMPE gate_active EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u    ; parks the mirror gate at VDDA while EN is low
XMPA gate_active gate_active VDDA VDDA sg13_hv_pmos w=16.6u l=4u ng=2    ; 10 uA, two 5 uA units widened 4 % for the outputs at higher drain voltage
XMPCSA IB_CSA gate_active VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2
XMPINT1 IB_INT1 gate_active VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2
XCWACTIVE gate_active VSSA cparasitic c=20f

* INT2 CURRENT
* sunk straight from the IREF diode for int2's PMOS tail
XMNINT2 int2_drain IREFF VSSA VSSA sg13_hv_nmos w=36u l=4u ng=15    ; 7.5 uA, int2 sinks the output pole on a 100 MeV pulse
XMEINT2 IB_INT2 EN int2_drain VSSA sg13_hv_nmos w=4u l=0.45u

* VCM STRING
* One string serves power-down and operation, so the held reference equals the running one.
* 24 equal units tapped at 20; the unit length sets VCM to 1.500 V at tt.
XRS1 slow1 VSSA VSSA rppd w=0.5u l=288u
XRS2 slow2 slow1 VSSA rppd w=0.5u l=288u
XRS3 slow3 slow2 VSSA rppd w=0.5u l=288u
XRS4 slow4 slow3 VSSA rppd w=0.5u l=288u
XRS5 slow5 slow4 VSSA rppd w=0.5u l=288u
XRS6 slow6 slow5 VSSA rppd w=0.5u l=288u
XRS7 slow7 slow6 VSSA rppd w=0.5u l=288u
XRS8 slow8 slow7 VSSA rppd w=0.5u l=288u
XRS9 slow9 slow8 VSSA rppd w=0.5u l=288u
XRS10 slow10 slow9 VSSA rppd w=0.5u l=288u
XRS11 slow11 slow10 VSSA rppd w=0.5u l=288u
XRS12 slow12 slow11 VSSA rppd w=0.5u l=288u
XRS13 slow13 slow12 VSSA rppd w=0.5u l=288u
XRS14 slow14 slow13 VSSA rppd w=0.5u l=288u
XRS15 slow15 slow14 VSSA rppd w=0.5u l=288u
XRS16 slow16 slow15 VSSA rppd w=0.5u l=288u
XRS17 slow17 slow16 VSSA rppd w=0.5u l=288u
XRS18 slow18 slow17 VSSA rppd w=0.5u l=288u
XRS19 slow19 slow18 VSSA rppd w=0.5u l=288u
XRS20 tap_low slow19 VSSA rppd w=0.5u l=288u
XRS21 slow21 tap_low VSSA rppd w=0.5u l=288u
XRS22 slow22 slow21 VSSA rppd w=0.5u l=288u
XRS23 slow23 slow22 VSSA rppd w=0.5u l=288u
XRS24 tap_top slow23 VSSA rppd w=0.5u l=288u
XCWTOP tap_top VSSA cparasitic c=20f
XCWLOW tap_low VSSA cparasitic c=20f

* VBL STRING
* VBL has its own string and is wired straight to the tap. The servo reaches the input gate only
* through the gate pseudo-resistor, so VBL needs no filter. On a string of its own, VBL does not see
* the charge that the op-amp inputs draw from VCM when the bias starts.
XRB1 bl1 VSSA VSSA rppd w=0.5u l=288u
XRB2 bl2 bl1 VSSA rppd w=0.5u l=288u
XRB3 bl3 bl2 VSSA rppd w=0.5u l=288u
XRB4 bl4 bl3 VSSA rppd w=0.5u l=288u
XRB5 bl5 bl4 VSSA rppd w=0.5u l=288u
XRB6 bl6 bl5 VSSA rppd w=0.5u l=288u
XRB7 bl7 bl6 VSSA rppd w=0.5u l=288u
XRB8 bl8 bl7 VSSA rppd w=0.5u l=288u
XRB9 bl9 bl8 VSSA rppd w=0.5u l=288u
XRB10 bl10 bl9 VSSA rppd w=0.5u l=288u
XRB11 bl11 bl10 VSSA rppd w=0.5u l=288u
XRB12 bl12 bl11 VSSA rppd w=0.5u l=288u
XRB13 bl13 bl12 VSSA rppd w=0.5u l=288u
XRB14 bl14 bl13 VSSA rppd w=0.5u l=288u
XRB15 bl15 bl14 VSSA rppd w=0.5u l=288u
XRB16 bl16 bl15 VSSA rppd w=0.5u l=288u
XRB17 bl17 bl16 VSSA rppd w=0.5u l=288u
XRB18 bl18 bl17 VSSA rppd w=0.5u l=288u
XRB19 bl19 bl18 VSSA rppd w=0.5u l=288u
XRB20 VBL bl19 VSSA rppd w=0.5u l=288u
XRB21 bl21 VBL VSSA rppd w=0.5u l=288u
XRB22 bl22 bl21 VSSA rppd w=0.5u l=288u
XRB23 bl23 bl22 VSSA rppd w=0.5u l=288u
XRB24 bl_top bl23 VSSA rppd w=0.5u l=288u
XCbl VBL VSSA cap_cmim w=115u l=115u
XCWbl VBL VSSA cparasitic c=20f
XCWbltop bl_top VSSA cparasitic c=20f

* VCM FILTER
* The bypass is a PMOS alone with its well on the tap, and the pseudo-resistor well sits on the tap too.
* A full transmission gate leaks from its VDDA well and its NMOS junction into the held node at 125 C,
* which moved the outputs by 170 mV against the pseudo-resistor.
* The pseudo-resistor is a weak-inversion PMOS whose gate comes from a 5 nA replica at the tap,
* about 30 GOhm at every temperature and well above the simulator's gmin. WAKE, closed through
* power-down, bypasses it, so VCM tracks the tap until the sequencer opens WAKE.
XMQlow tap_low gate_plow gate_plow tap_low sg13_hv_pmos w=20u l=0.4u
XMQlows gate_plow IREF VSSA VSSA sg13_hv_nmos w=0.5u l=80u

* One node for int1 and int2. VCM reaches OUT with a gain of 1.6 at DC, so 160 pF keeps the string's
* flicker below 10 Hz out of the noise band at 125 C, where the pseudo-resistor is lowest.
XMRcm VCM gate_plow tap_low tap_low sg13_hv_pmos w=0.5u l=14u
XMWcmP tap_low WAKEB VCM tap_low sg13_hv_pmos w=4u l=0.4u
XCcm1 VCM VSSA cap_cmim w=115u l=115u
XCcm2 VCM VSSA cap_cmim w=115u l=115u
XCcm3 VCM VSSA cap_cmim w=115u l=115u
XCcm4 VCM VSSA cap_cmim w=115u l=115u
XCcm5 VCM VSSA cap_cmim w=115u l=115u
XCcm6 VCM VSSA cap_cmim w=115u l=115u
XCcm7 VCM VSSA cap_cmim w=115u l=115u
XCcm8 VCM VSSA cap_cmim w=115u l=115u
XCWcm VCM VSSA cparasitic c=40f

.ends
