.subckt cr_pz VSSA FB X VGF

* DIFFERENTIATOR
* Cd of forty 4.4 pF units, N = 40 for the CR resistor noise
XCd1 FB X cap_cmim w=54.16u l=54.16u
XCd2 FB X cap_cmim w=54.16u l=54.16u
XCd3 FB X cap_cmim w=54.16u l=54.16u
XCd4 FB X cap_cmim w=54.16u l=54.16u
XCd5 FB X cap_cmim w=54.16u l=54.16u
XCd6 FB X cap_cmim w=54.16u l=54.16u
XCd7 FB X cap_cmim w=54.16u l=54.16u
XCd8 FB X cap_cmim w=54.16u l=54.16u
XCd9 FB X cap_cmim w=54.16u l=54.16u
XCd10 FB X cap_cmim w=54.16u l=54.16u
XCd11 FB X cap_cmim w=54.16u l=54.16u
XCd12 FB X cap_cmim w=54.16u l=54.16u
XCd13 FB X cap_cmim w=54.16u l=54.16u
XCd14 FB X cap_cmim w=54.16u l=54.16u
XCd15 FB X cap_cmim w=54.16u l=54.16u
XCd16 FB X cap_cmim w=54.16u l=54.16u
XCd17 FB X cap_cmim w=54.16u l=54.16u
XCd18 FB X cap_cmim w=54.16u l=54.16u
XCd19 FB X cap_cmim w=54.16u l=54.16u
XCd20 FB X cap_cmim w=54.16u l=54.16u
XCd21 FB X cap_cmim w=54.16u l=54.16u
XCd22 FB X cap_cmim w=54.16u l=54.16u
XCd23 FB X cap_cmim w=54.16u l=54.16u
XCd24 FB X cap_cmim w=54.16u l=54.16u
XCd25 FB X cap_cmim w=54.16u l=54.16u
XCd26 FB X cap_cmim w=54.16u l=54.16u
XCd27 FB X cap_cmim w=54.16u l=54.16u
XCd28 FB X cap_cmim w=54.16u l=54.16u
XCd29 FB X cap_cmim w=54.16u l=54.16u
XCd30 FB X cap_cmim w=54.16u l=54.16u
XCd31 FB X cap_cmim w=54.16u l=54.16u
XCd32 FB X cap_cmim w=54.16u l=54.16u
XCd33 FB X cap_cmim w=54.16u l=54.16u
XCd34 FB X cap_cmim w=54.16u l=54.16u
XCd35 FB X cap_cmim w=54.16u l=54.16u
XCd36 FB X cap_cmim w=54.16u l=54.16u
XCd37 FB X cap_cmim w=54.16u l=54.16u
XCd38 FB X cap_cmim w=54.16u l=54.16u
XCd39 FB X cap_cmim w=54.16u l=54.16u
XCd40 FB X cap_cmim w=54.16u l=54.16u

* POLE-ZERO CANCELLATION
* forty exact copies of Mf, one across each Cd unit, so Rpz Cd = Rf Cf
XMpz1 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz2 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz3 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz4 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz5 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz6 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz7 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz8 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz9 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz10 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz11 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz12 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz13 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz14 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz15 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz16 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz17 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz18 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz19 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz20 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz21 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz22 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz23 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz24 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz25 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz26 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz27 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz28 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz29 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz30 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz31 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz32 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz33 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz34 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz35 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz36 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz37 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz38 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz39 X VGF FB X sg13_hv_pmos w=0.5u l=40u
XMpz40 X VGF FB X sg13_hv_pmos w=0.5u l=40u

* WIRE LOADS
XCwx X VSSA cparasitic c=500f
.ends cr_pz
