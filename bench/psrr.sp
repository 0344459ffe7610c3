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
* active with WAKE open and the shaper running; WAKE and the shaper reset start closed for the first
* operating point only
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 {vddd}
Vsh sh_a 0 {vddd}
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
* OPERATING POINT
* With WAKE open, VCM and the input gate sit behind pseudo-resistors whose currents are below the
* default abstol, so Newton accepts VCM near 0 V. The operating point is found first with WAKE and the
* shaper reset closed, where every node is well posed, and each later analysis starts from it with a
* tighter abstol. Newton reaches that point at every corner only with 10 TOhm from every node to
* ground, which pulls VCM 30 mV low at 125 C, so a last step starts from there with 1 POhm, which
* leaves VCM within 0.1 mV of its tap.
option rshunt=1e13
op
option reltol=1e-3 abstol=1e-14 itl1=5000
alter vwake dc=0
alter vsh dc=0
op
option rshunt=1e15
op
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
