* Settled channel: the active operating point that the wake-up baseline is judged against
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* active with WAKE open and the shaper running, as in the noise bench; WAKE and the shaper reset
* start closed for the first operating point only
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
* the noise bench's steps to the operating point with WAKE open
option rshunt=1e13
op
option reltol=1e-3 abstol=1e-14 itl1=5000
alter vwake dc=0
alter vsh dc=0
op
option rshunt=1e15
op
let settled_out_v = v(out)
let settled_fb_vbl_mv = 1000 * (v(xdut.fb) - v(xdut.vbl))
print settled_out_v settled_fb_vbl_mv
.endc
.end
