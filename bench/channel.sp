* Whole circuit: the macro and its sequencer through a cold start, 2 ms of power-down, the wake-up and three charges
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p

.include fixture.inc
.include ../spice/syltra.spice

* SUPPLY RAMP
* Set after the fixture, because ngspice keeps the last definition of a parameter and the fixture's
* ramp=0 would otherwise start the supplies at full value under uic.
.param ramp=1

* SEQUENCER
* The cold-start wait counts 100 cycles here instead of the product's 50000, and the clock stops for 5 ms
* inside it, so WAKE stays closed for 5 ms as in a full cold start while IN settles through Mf.
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp" "+cold_cycles=100"] delay=100p

* CLOCK
* Three bursts of the 10 MHz clock. The sequencer holds its outputs while the clock is stopped, in the
* cold-start wait, in power-down and in READY, and the edges are 95% of the run time.
Vclk1 clk_b 0 pulse(0 {vddd} 0 2n 2n 48n 100n 350)
Vclk2 clk_c clk_b pulse(0 {vddd} 5.030m 2n 2n 48n 100n 220)
Vclk3 clk_a clk_c pulse(0 {vddd} 7.045m 2n 2n 48n 100n 250)

* LOGIC INPUTS
* RST_N released at 1 us in power-down, a cold start from 3 us, power-down from 5.05 to 7.05 ms
Vrstn rstn_a 0 pwl(0 0 1u 0 1.002u {vddd})
Vpd pd_a 0 pwl(0 {vddd} 3u {vddd} 3.002u 0 5.05m 0 5.050002m {vddd} 7.05m {vddd} 7.050002m 0)
Xbclk clk clk_a vddd 0 sg13g2_buf_1
Xbrstn rst_n rstn_a vddd 0 sg13g2_buf_1
Xbpd pd pd_a vddd 0 sg13g2_buf_1

* CHARGES
* 5 MeV just after READY (about 7.0684 ms), 50 MeV 20 us later, and 5 MeV 470 us after that, once FB
* has recovered from the 50 MeV step through Mf (70 us after it, that pulse came out 12% low at tt)
* each a 10 ns pulse of 44.26 fC per MeV: 1 ns edges around 9 ns flat
Iq 0 det pwl(0 0 7.0685m 0 7.068501m 22.13u 7.06851m 22.13u 7.068511m 0
+ 7.0885m 0 7.088501m 221.3u 7.08851m 221.3u 7.088511m 0
+ 7.5585m 0 7.558501m 22.13u 7.55851m 22.13u 7.558511m 0)

Xdut vdda 0 vddd 0 in out iref pd clk rst_n ready syltra
Cload out 0 20p

.control
set num_threads=1
* the default reltol, because the clock edges make this the longest run by far
option reltol=1e-3
save v(out) v(ready) v(pd) i(vdda) v(vdda) v(xdut.xchan.fb) v(xdut.xchan.vbl) v(xdut.xchan.vcm)
* a 1 us step limit gives the figures of a 200 ns limit to four digits at tt, in 9 minutes against 11
tran 100n 8.072m 0 1u uic

* SUPPLY AT THE START
* a tenth of the way up the 1 us ramp, so a supply that starts at full value shows
meas tran vdda_start_v find v(vdda) at=100n

* FB AT THE COLD-START READY, AT THE WAKE-UP READY AND 1 MS LATER
meas tran tcold when v(ready)=0.6 rise=1
meas tran fb_cold find v(xdut.xchan.fb) at=tcold
meas tran vbl_cold find v(xdut.xchan.vbl) at=tcold
meas tran tready when v(ready)=0.6 rise=2
let tlate = tready + 1m
meas tran fb_ready find v(xdut.xchan.fb) at=tready
meas tran vbl_ready find v(xdut.xchan.vbl) at=tready
meas tran fb_late find v(xdut.xchan.fb) at=$&tlate
meas tran vbl_late find v(xdut.xchan.vbl) at=$&tlate
let fb_vbl_cold_mv = 1000 * (fb_cold - vbl_cold)
let fb_vbl_ready_mv = 1000 * (fb_ready - vbl_ready)
let fb_vbl_late_mv = 1000 * (fb_late - vbl_late)
print fb_vbl_cold_mv fb_vbl_ready_mv fb_vbl_late_mv

* REFERENCES AT READY AGAINST THEIR HELD VALUES
* held is the end of the power-down, 1 us before the release
let ref_shift_mv = 0
foreach ref vbl vcm
  meas tran held find v(xdut.xchan.$ref) at=7.049m
  meas tran woken find v(xdut.xchan.$ref) at=tready
  let shift = 1000 * abs(woken - held)
  if shift > ref_shift_mv
    let ref_shift_mv = shift
  end
end
print ref_shift_mv

set wr_singlescale
set wr_vecnames
wrdata channel.dat v(out) v(ready) v(pd) i(vdda)
.endc
.end
