.subckt power_switch VDDD VDDS PD VSSD

* HEADER
* Thick oxide, so the switch leaks 31 nA at ff and 125 C where a thin-oxide one of the same
* on-resistance leaks microamps; 70 ohm at 1.08 V and -40 C
XMH VDDS PD VDDD VDDD sg13_hv_pmos w=400u l=0.45u ng=40

* RAIL DECOUPLING
* 19 pF of gate carries the core's clock edges, short so that its channel charges within them;
* it is off with the rail
XMC1 VSSD VDDS VSSD VSSD sg13_hv_nmos w=500u l=2u ng=50
XMC2 VSSD VDDS VSSD VSSD sg13_hv_nmos w=500u l=2u ng=50
XMC3 VSSD VDDS VSSD VSSD sg13_hv_nmos w=500u l=2u ng=50
XMC4 VSSD VDDS VSSD VSSD sg13_hv_nmos w=500u l=2u ng=50

* WIRE LOAD
XCW VDDS VSSD cparasitic c=100f
.ends power_switch
