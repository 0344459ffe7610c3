* Power-down supply current: the channel with PD asserted, current from a transient
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param ramp=1

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* power-up into power-down as the sequencer holds it: bias off, WAKE closed, shaper in reset
Ven en_a 0 0
Vrst rst_a 0 0
Vwake wake_a 0 pwl(0 0 1u {vddd})
Vsh sh_a 0 {vddd}
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
save i(vdda) v(xdut.x) v(xdut.fb) v(xdut.vcm)
* the keep-alive string charges the reference filters and the op-amp inputs for about 100 us
tran 10n 1m 0 1u uic
meas tran isupply avg i(vdda) from=800u to=1m
let supply_ua = -1e6 * isupply
print supply_ua

* X HELD AT ITS OPERATING LEVEL
meas tran x_pd_v avg v(xdut.x) from=800u to=1m
meas tran fb_pd_v avg v(xdut.fb) from=800u to=1m
meas tran vcm_pd_v avg v(xdut.vcm) from=800u to=1m
let x_vcm_mv = (x_pd_v - vcm_pd_v)*1e3
print x_vcm_mv
.endc
.end
