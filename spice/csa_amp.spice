.subckt csa_amp VDDA VSSA D AOUT FB VSRV VGF VGREP VBL IB_CSA IB_KA EN ENB WAKE WAKEB

* ACTIVE BIAS
* IB_CSA of 10 uA, unit NMOS 5u/2u
XMbn IB_CSA IB_CSA VSSA VSSA sg13_hv_nmos w=5u l=2u
XMbsw IB_CSA ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
* 20 uA into the PMOS reference of the fold source
XMbp1 VBPD IB_CSA VSSA VSSA sg13_hv_nmos w=10u l=2u
XMbp2 VBPD VBPD VDDA VDDA sg13_hv_pmos w=20u l=1u
* Fold cascode gate, 10 uA into rppd, so that M1's drain is held against VSSA, not VDDA. The source
* is cascoded and gated from the filtered VBP, because IB_CSA and a plain mirror's output conductance
* both put several percent of VDDA's ripple on VCP.
XMbc2 VCPM VBP VDDA VDDA sg13_hv_pmos w=10u l=1u
XMbc6 VCP VCS VCPM VDDA sg13_hv_pmos w=40u l=0.4u ng=2
XRcp VCP VSSA VSSA rppd w=0.5u l=290u b=0
* fold source cascode gate, referenced to VDDA, so the source's drain follows VDDA and its gate
* capacitance loads VBP with no division against ground
XMbs1 VCS VBNF VSSA VSSA sg13_hv_nmos w=5u l=2u
XMbs2 VCS VCS VDDA VDDA sg13_hv_pmos w=2u l=1u
XCbs VCS VDDA cap_cmim w=81.6u l=81.6u
XMbc3 VCN VCN VSSA VSSA sg13_hv_nmos w=1.25u l=2u
XMbc4 VCN VBPD VDDA VDDA sg13_hv_pmos w=10u l=1u

* BIAS FILTERS
* M1's drain current takes the fold cascode's gate noise almost whole, and the fold source and sink
* gates with their own gm, so each gate sits behind 14 MOhm of rhigh and 13 pF (below 1 kHz). WAKE
* bypasses the resistors, so the generators refill the capacitors within the bias phase.
* fold source gate, resistors over an n-well on VDDA and the capacitor to VDDA, so VBP follows VDDA
XRfp1 VBPD RFP1 VDDA rhigh w=0.5u l=1184u b=0
XRfp2 RFP1 RFP2 VDDA rhigh w=0.5u l=1184u b=0
XRfp3 RFP2 RFP3 VDDA rhigh w=0.5u l=1184u b=0
XRfp4 RFP3 VBP VDDA rhigh w=0.5u l=1184u b=0
XMwbp VBPD WAKEB VBP VDDA sg13_hv_pmos w=4u l=0.4u
* 52 pF, because the fold source's gm is the largest on these gates; its diode refills it in 0.3 us
XCbp1 VBP VDDA cap_cmim w=93u l=93u
XCbp2 VBP VDDA cap_cmim w=93u l=93u
XCbp3 VBP VDDA cap_cmim w=93u l=93u
XCbp4 VBP VDDA cap_cmim w=93u l=93u
* fold cascode gate, opened in power-down so that the filter keeps VCPF for the wake-up
XMenc VCP EN VCPH VSSA sg13_hv_nmos w=2u l=0.45u
XRfc1 VCPH RFC1 VSSA rhigh w=0.5u l=1184u b=0
XRfc2 RFC1 RFC2 VSSA rhigh w=0.5u l=1184u b=0
XRfc3 RFC2 RFC3 VSSA rhigh w=0.5u l=1184u b=0
XRfc4 RFC3 VCPF VSSA rhigh w=0.5u l=1184u b=0
XMwbc VCPH WAKE VCPF VSSA sg13_hv_nmos w=2u l=0.45u
XCbc VCPF VSSA cap_cmim w=93u l=93u
* fold sink gate
XRfn1 IB_CSA RFN1 VSSA rhigh w=0.5u l=1184u b=0
XRfn2 RFN1 RFN2 VSSA rhigh w=0.5u l=1184u b=0
XRfn3 RFN2 RFN3 VSSA rhigh w=0.5u l=1184u b=0
XRfn4 RFN3 VBNF VSSA rhigh w=0.5u l=1184u b=0
XMwbn IB_CSA WAKE VBNF VSSA sg13_hv_nmos w=2u l=0.45u
XCbn VBNF VSSA cap_cmim w=93u l=93u

* power-down clamps
XMpdp1 VBP EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMpdn2 VBNF ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMpdn1 VCN ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMpdp4 VCS EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* FOLD SOURCE
* 1.65 mA, long and wide for low gm and a 0.25 V overdrive
XMps E VBP VDDA VDDA sg13_hv_pmos w=1650u l=1u ng=66
XMpsc D VCS E VDDA sg13_hv_pmos w=1650u l=0.4u ng=66
* PMOS cascode, 0.25 mA of fold current, well on its source so VDDA does not move it through the body
XMpc A VCPF D D sg13_hv_pmos w=400u l=0.4u ng=20

* FOLD SINK
* 0.3 mA, the fold current and the level shift, large overdrive for low noise
XMns NS VBNF VSSA VSSA sg13_hv_nmos w=150u l=2u ng=6
XMnc A VCN NS VSSA sg13_hv_nmos w=120u l=0.45u ng=12
* compensation, keeps the crossing below the fold-node pole
XCa A VSSA cap_cmim w=81.6u l=81.6u
* node A held low in power-down so the follower is off
XMpda A ENB VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* LEVEL SHIFT
* 25 uA through 24 kOhm puts node A 0.6 V below the follower gate, which leaves the fold 0.6 V more at 3.0 V
XMls AG VBP VDDA VDDA sg13_hv_pmos w=25u l=1u
XRls AG A VSSA rppd w=2u l=184u b=0
* bypass, keeps the shift's pole out of the CSA loop
XCls AG A cap_cmim w=36.5u l=36.5u

* FOLLOWER
* 0.72 mA sink covers the CR resistor current of the largest pulse
XMfo VDDA AG AOUT VSSA sg13_hv_nmos w=400u l=0.5u ng=40
XMfs AOUT IB_CSA VSSA VSSA sg13_hv_nmos w=360u l=2u ng=18

* GATE SERVO
* finite gain, so Rp Cc is the only integrator; 20 uA tail and a 1:4 mirror give
* +-40 uA into the gate while WAKE is closed, enough to charge Cc in a few microseconds
XMst ST IB_CSA VSSA VSSA sg13_hv_nmos w=10u l=2u
XMs1 SP SVG ST VSSA sg13_hv_nmos w=20u l=1u
* lag network on the servo input, a third of the gain above 160 kHz, so the higher DC gain does not
* push the WAKE loop's crossing into the CSA's own poles
XRsv1 FB SVG VSSA rppd w=0.5u l=385u b=0
XRsv2 SVG SVZ VSSA rppd w=0.5u l=192u b=0
XCsv SVZ VSSA cap_cmim w=81.6u l=81.6u
XMs2 SN VBL ST VSSA sg13_hv_nmos w=20u l=1u
XMsl1 SP SP VDDA VDDA sg13_hv_pmos w=4u l=2u
XMsl2 SN SN VDDA VDDA sg13_hv_pmos w=4u l=2u
XMsm VSRV SP VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4
* A fixed 28 uA sink leaves 12 uA of the 40 uA in the output diode. The diode's lower current raises
* the servo's gain about threefold, so the gate that the fold needs costs FB a few millivolts at any
* corner instead of 75 mV; less current moves the diode's pole into the WAKE loop's crossing.
XMsk VSRV IB_CSA VSSA VSSA sg13_hv_nmos w=14u l=2u ng=2
XMsd VSRV VSRV SDS VSSA sg13_hv_nmos w=192u l=0.45u ng=24
* opened in power-down so that VGHOLD alone sets VSRV
XMsdsw SDS EN VSSA VSSA sg13_hv_nmos w=100u l=0.45u ng=10
XMpdp3 SP EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* KEEP-ALIVE BIAS
* IB_KA of 0.25 uA stays on in power-down. The diode is four units of XMkt's size in series, which
* holds the gate within 2 mV of one unit at 1 uA. A single 1u/16u device sat up to 17 mV higher at
* -40 C and raised every mirrored current by up to 12 %.
XMka1 IB_KA IB_KA KA1 VSSA sg13_hv_nmos w=1u l=4u
XMka2 KA1 IB_KA KA2 VSSA sg13_hv_nmos w=1u l=4u
XMka3 KA2 IB_KA KA3 VSSA sg13_hv_nmos w=1u l=4u
XMka4 KA3 IB_KA VSSA VSSA sg13_hv_nmos w=1u l=4u

* KEEPER
* 1 uA follower of VBL on FB, sinks the leakage in power-down, and IN follows FB through Mf. The
* pair is 4 um long because its drains sit 1 V apart, and at 1 um the difference in threshold left FB
* 8 mV above VBL at fast_cold. It is wide for weak inversion, since 70 nA of leakage costs I/gm.
XMkt KT IB_KA VSSA VSSA sg13_hv_nmos w=1u l=4u
XMk1 KP VBL KT VSSA sg13_hv_nmos w=32u l=4u
XMk2 FB FB KT VSSA sg13_hv_nmos w=32u l=4u
XMkl1 KP KP VDDA VDDA sg13_hv_pmos w=1u l=4u
XMkl2 FB KP VDDA VDDA sg13_hv_pmos w=1u l=4u

* GATE HOLD IN POWER-DOWN
* 0.25 uA replica near M1's density, drives VSRV while the servo is off. Its width puts it within
* about 6 mV of the operating gate at the four corners, which the charge on Cc sees at wake-up.
XMgh1 GHP GHP VDDA VDDA sg13_hv_pmos w=1u l=4u
XMgh2 GHP IB_KA VSSA VSSA sg13_hv_nmos w=0.5u l=8u
XMgh3 VGHOLD GHP VDDA VDDA sg13_hv_pmos w=1u l=4u
XMgh4 VGHOLD VGHOLD VSSA VSSA sg13_hv_nmos w=2.7u l=0.45u
XMghn VGHOLD ENB VSRV VSSA sg13_hv_nmos w=1u l=0.45u
XMghp VGHOLD EN VSRV VDDA sg13_hv_pmos w=2u l=0.4u

* PSEUDO-RESISTOR BIAS
* 10 nA weak-inversion replica at VSRV; the gate pseudo-resistor is this device scaled down to about
* 3 GOhm. At 55 GOhm the gate node's own leakage put 60 to 70 mV across it at 125 C and at -40 C.
* The replica's shot noise reaches the gate through the pseudo-resistor's gate capacitance, so it
* runs at 10 nA, at the current density of the earlier 25 nA replica. At 5 nA every operating point
* needed five times the Newton steps.
XMpq VSRV VGREP VGREP VSRV sg13_hv_pmos w=0.5u l=2.5u
XMpqs VGREP IB_KA VSSA VSSA sg13_hv_nmos w=0.5u l=200u

* MF GATE BIAS
* replica of Mf at 25 nA from FB; VGF moves with FB, which keeps Mf and its copies alike
XMfr FB VGF VGF FB sg13_hv_pmos w=0.5u l=40u
XMfrs VGF IB_KA VSSA VSSA sg13_hv_nmos w=0.5u l=80u

* WIRE LOADS
XCwa A VSSA cparasitic c=100f
XCwag AG VSSA cparasitic c=50f
XCwo AOUT VSSA cparasitic c=200f
XCws VSRV VSSA cparasitic c=100f
.ends csa_amp
