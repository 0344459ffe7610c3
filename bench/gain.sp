* Channel gain: one 50 MeV charge with static controls
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=50 tq=6u

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* bias on, WAKE and the shaper reset held for the first microsecond, as the sequencer does
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Vsh sh_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

* CHARGE
* 44.26 fC per MeV in a 10 ns pulse
Iq 0 det pulse(0 {qmev*44.26e-15/10n} {tq} 1n 1n 9n 1)

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
save v(out) v(xdut.fb) v(xdut.vbl)
* a 5 ns step limit keeps the WAKE release from stalling the step control in some mismatch samples
tran 2n 9u 0 5n
set wr_singlescale
set wr_vecnames
let v = v(out)
wrdata gain.dat v

* OFFSETS BEFORE THE CHARGE
meas tran fb_before find v(xdut.fb) at=5.9u
meas tran vbl_before find v(xdut.vbl) at=5.9u
meas tran baseline_v find v(out) at=5.9u
let fb_offset_mv = 1000 * (fb_before - vbl_before)
print fb_offset_mv
.endc
.end
