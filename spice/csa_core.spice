.subckt csa_core VDDA VSSA IN D FB VGF VSRV VGREP RST RSTB WAKE WAKEB

* INPUT DEVICE
* eight finger groups of 120 x 10 um, the ENC script choice for 32 pF
XM1_1 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_2 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_3 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_4 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_5 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_6 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_7 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120
XM1_8 D G VSSA VSSA sg13_hv_nmos w=1200u l=0.45u ng=120

* COUPLING CAPACITOR
* 16 units of 7.5 pF, about ten times the gate capacitance of M1
XCc1 IN G cap_cmim w=70.7u l=70.7u
XCc2 IN G cap_cmim w=70.7u l=70.7u
XCc3 IN G cap_cmim w=70.7u l=70.7u
XCc4 IN G cap_cmim w=70.7u l=70.7u
XCc5 IN G cap_cmim w=70.7u l=70.7u
XCc6 IN G cap_cmim w=70.7u l=70.7u
XCc7 IN G cap_cmim w=70.7u l=70.7u
XCc8 IN G cap_cmim w=70.7u l=70.7u
XCc9 IN G cap_cmim w=70.7u l=70.7u
XCc10 IN G cap_cmim w=70.7u l=70.7u
XCc11 IN G cap_cmim w=70.7u l=70.7u
XCc12 IN G cap_cmim w=70.7u l=70.7u
XCc13 IN G cap_cmim w=70.7u l=70.7u
XCc14 IN G cap_cmim w=70.7u l=70.7u
XCc15 IN G cap_cmim w=70.7u l=70.7u
XCc16 IN G cap_cmim w=70.7u l=70.7u

* FEEDBACK
* Cf of four 1.1 pF units, 10.06 mV/MeV at FB
XCf1 FB IN cap_cmim w=27.08u l=27.08u
XCf2 FB IN cap_cmim w=27.08u l=27.08u
XCf3 FB IN cap_cmim w=27.08u l=27.08u
XCf4 FB IN cap_cmim w=27.08u l=27.08u
* Mf long triode PMOS, about 5.6 MOhm at the VGF bias
XMf IN VGF FB IN sg13_hv_pmos w=0.5u l=40u

* RESET
* 20 kOhm in series keeps the reset-mode loop stable
XMrn FB RST RMID VSSA sg13_hv_nmos w=2u l=0.45u
XMrp FB RSTB RMID VDDA sg13_hv_pmos w=4u l=0.4u
XRr RMID IN VSSA rppd w=0.5u l=38.5u

* GATE SERVO PATH
* pseudo-resistor in weak inversion, gate from a replica at VSRV, about 30 GOhm. Its well is on G,
* because the servo rails VSRV to ground for tens of microseconds after a large charge, and with the
* well on VSRV the drain junction on G then conducted at 125 C and moved IN by 11 mV.
XMp G VGREP VSRV G sg13_hv_pmos w=0.5u l=140u
* WAKE bypass, small devices to keep leakage off G
XMwn VSRV WAKE G VSSA sg13_hv_nmos w=1u l=0.45u
XMwp VSRV WAKEB G VDDA sg13_hv_pmos w=2u l=0.4u

.ends csa_core
