* Pulse train: ten charges 50 us apart (20 kHz) on the channel with static controls
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=100

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* bias on, WAKE and the shaper reset held for the first microsecond, as in the gain bench
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Vsh sh_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

* CHARGES
* 44.26 fC per MeV in 10 ns, the first at 20 us
Iq 0 det pulse(0 {qmev*44.26e-15/10n} 20u 1n 1n 9n 50u 10)

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
save v(out) v(xdut.fb)
tran 20n 520u 0 20n

* EACH PULSE
* OUT falls from its baseline, so each peak is the baseline less OUT's minimum
meas tran baseline find v(out) at=19.9u
let peak_first_mv = 0
let peak_last_mv = 0
let fb_low_v = 10
let index = 0
while index < 10
  let start = 20u + index * 50u
  let stop = start + 3u
  let next = start + 49.9u
  meas tran low min v(out) from=$&start to=$&stop
  meas tran bottom min v(xdut.fb) from=$&start to=$&next
  let peak_mv = 1000 * (baseline - low)
  echo pulse $&index peak_mv $&peak_mv fb_low_v $&bottom
  if index = 0
    let peak_first_mv = peak_mv
  end
  let peak_last_mv = peak_mv
  if bottom < fb_low_v
    let fb_low_v = bottom
  end
  let index = index + 1
end
let droop_pct = 100 * (peak_last_mv - peak_first_mv) / peak_first_mv
print peak_first_mv peak_last_mv droop_pct fb_low_v

set wr_singlescale
set wr_vecnames
wrdata train.dat v(out) v(xdut.fb)
.endc
.end
