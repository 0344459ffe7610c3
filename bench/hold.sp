* Power-down hold: FB against VBL and the references through 2 ms of power-down and a warm wake-up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param pd=2m

.include fixture.inc
.include ../spice/channel.spice

* TIMELINE
* The run starts from the operating point with the channel on and WAKE closed, which is where a full
* cold start leaves IN, also with leakage. WAKE opens at 2 us, power-down follows 200 us later, then
* the sequencer's warm wake-up without a clock: bias 10 us, WAKE 3 us with WAKE held through
* power-down, RST_SH 0.1 us later, READY 5 us on.
.param tactive=2u
.param tpd=tactive+200u
.param trelease=tpd+pd
.param twake=trelease+13u
.param tready=twake+5.1u
.param tlate=tready+1m

* CONTROLS
Ven en_a 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0 {trelease} 0 {trelease+2n} {vddd})
Vrst rst_a 0 0
Vwake wake_a 0 pwl(0 {vddd} {tactive} {vddd} {tactive+2n} 0 {tpd} 0 {tpd+2n} {vddd} {twake} {vddd} {twake+2n} 0)
Vsh sh_a 0 pwl(0 {vddd} {tactive+0.1u} {vddd} {tactive+0.102u} 0 {tpd} 0 {tpd+2n} {vddd}
+ {twake+0.1u} {vddd} {twake+0.102u} 0)
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

* FB - VBL in mV, a probe that loads nothing
Berr err 0 v=1000*(v(xdut.fb)-v(xdut.vbl))

.meas tran fb_vbl_active_mv find v(err) at={tpd-1u}
.meas tran fb_vbl_pd_mv find v(err) at={trelease-1u}
.meas tran fb_vbl_ready_mv find v(err) at={tready}
.meas tran fb_vbl_late_mv find v(err) at={tlate}
.meas tran vcm_held find v(xdut.vcm) at={trelease-1u}
.meas tran vcm_ready find v(xdut.vcm) at={tready}
.meas tran vbl_held find v(xdut.vbl) at={trelease-1u}
.meas tran vbl_ready find v(xdut.vbl) at={tready}

.control
set num_threads=1
option reltol=1e-3
save v(err) v(in) v(out) v(xdut.fb) v(xdut.vbl) v(xdut.vcm) v(xdut.x)
tran 10n 3.23m 0 200n
.endc
.end
