* Power-down hold: FB against VBL after a cold start, 2 ms of power-down and a warm wake-up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param ramp=1
.param cold=1m pd=2m

.include fixture.inc
.include ../spice/channel.spice

* TIMELINE
* the sequencer's states with no clock: bias 5 us, cold reset 20 us, cold WAKE of 1 ms, 200 us active,
* power-down, then bias 5 us and WAKE 3 us with WAKE held through power-down, RST_SH 0.1 us later,
* READY 5 us on. The cold WAKE is 1 ms, not the sequencer's 5 ms: with 5 ms the 70 nA run stalled at
* the release (timestep too small), and at 70 nA FB is still settling when power-down starts.
.param ten=2u
.param trst=ten+5u
.param tcold=trst+20u
.param tactive=tcold+cold
.param tpd=tactive+200u
.param trelease=tpd+pd
.param twake=trelease+8u
.param tready=twake+5.1u
.param tlate=tready+1m

* CONTROLS
Ven en_a 0 pwl(0 0 {ten} 0 {ten+2n} {vddd} {tpd} {vddd} {tpd+2n} 0 {trelease} 0 {trelease+2n} {vddd})
Vrst rst_a 0 pwl(0 0 {trst} 0 {trst+2n} {vddd} {tcold} {vddd} {tcold+2n} 0)
Vwake wake_a 0 pwl(0 0 {ten} 0 {ten+2n} {vddd} {tactive} {vddd} {tactive+2n} 0 {tpd} 0 {tpd+2n} {vddd}
+ {twake} {vddd} {twake+2n} 0)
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

.control
set num_threads=1
option reltol=1e-3
save v(err) v(xdut.fb) v(xdut.vbl) v(in) v(xdut.xcsa.xcore.g) v(xdut.x)
* stop time: tlate with cold=1m and pd=2m, plus 10 us; a 100 ns step limit carries the wake-up, where longer steps stalled
tran 10n 4.25m 0 100n uic
.endc
.end
