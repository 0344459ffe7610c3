* CSA core: input noise density referred to IN through Cc, M1 at its channel operating point
.param vdd=3.3 vddd=1.2

* OPERATING POINT
* From the channel's operating point at tt (noise bench, WAKE open): M1 carries
* 1.436 mA (179.5 uA a group) with D at 2.998 V and IN and FB at 1.457 V.
.param id_m1=1.436m vd_m1=2.998 vbl=1.457 vgf=0.470 vgrep=0.147

Vdda vdda 0 {vdd}
Vin in 0 dc {vbl} ac 1
Vfb fb 0 {vbl}
Vgf vgf 0 {vgf}
Vgrep vgrep 0 {vgrep}

* reset and WAKE open
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vwake wake 0 0
Vwakeb wakeb 0 {vdd}

Xcore vdda 0 in d fb vgf vsrv vgrep rst rstb wake wakeb csa_core

* DRAIN
* D is held at its channel voltage, and its current read as a voltage (1 V per A).
Vd dsupply 0 {vd_m1}
Vsense dsupply d 0
Hsense sense 0 Vsense 1

* GATE SERVO
* VSRV sets the drain current through the pseudo-resistor, which is far too slow to act at 500 kHz.
Bsrv vsrv 0 v = 0.53 + 1e4 * ({id_m1} - i(Vsense))

.control
set num_threads=1
op
let id_ma = i(Vsense) * 1e3
let vsrv_v = v(vsrv)
print id_ma vsrv_v
noise v(sense) Vin lin 1 500k 500k
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
.endc
.end
