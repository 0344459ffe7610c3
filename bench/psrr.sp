* Supply rejection: VDDA to OUT at the operating point of the noise bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* active, WAKE open and the shaper running, as in the noise bench
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 0
Vsh sh_a 0 0
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
* The operating point with the gate and VCM on their pseudo-resistors converges at the default reltol
* only, and with many more Newton steps than the default. A gmin factor of 3 solves tt, slow_hot and
* fast_cold; 2 and 1.5 each lose other corners (see the pending list).
option reltol=1e-3 itl1=5000 gminfactor=3
* 1 V of ripple on VDDA alone; VDDD, IREF and the detector bias stay quiet
alter vdda acmag=1
ac dec 40 10k 10meg
let gain = mag(v(out))
meas ac psrr_100k find gain at=100k
meas ac psrr_400k find gain at=400k
meas ac psrr_1m find gain at=1meg
let gain_fb = mag(v(xdut.fb))
meas ac fb_400k find gain_fb at=400k
print psrr_100k psrr_400k psrr_1m fb_400k
.endc
.end
