* Model fit, shaper from FB to OUT: a 10 MeV charge for the transfer, large charges for OUT's knee, 200 MeV for its floor
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=10 tq=6u

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* as in the gain bench: bias on, WAKE and the shaper reset held for the first microsecond
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Vsh sh_a 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

* CHARGE
Iq 0 det pulse(0 {qmev*44.26e-15/10n} {tq} 1n 1n 9n 1)

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.fb) v(xdut.vbl) v(xdut.vcm)

* TRANSFER
tran 2n 12u 0 5n
let out = v(out)
let fb = v(xdut.fb)
wrdata transfer.dat out fb

* REFERENCES FOR THE CSA DECK
meas tran vbl_v find v(xdut.vbl) at=5.9u
meas tran vcm_v find v(xdut.vcm) at=5.9u

* LARGE STEPS
* OUT's fall at its peak for each charge; the first charge sets the small-signal line. 50 MeV is
* left out because the model bench compares the model with the transistors there. The charges reach
* past FB's own limit, because at slow_hot int2's sink bends OUT only once FB is near it.
echo "charge_mev peak_v" > out_steps.dat
foreach charge 30 80 100 110 120 130 140 150 170 200
  alterparam qmev = $charge
  reset
  tran 2n 8u 0 5n
  meas tran base find v(out) at=5.95u
  meas tran bottom min v(out) from=6u to=8u
  let peak = base - bottom
  echo "$charge $&peak" >> out_steps.dat
end

* CLIP
alterparam qmev=200
reset
tran 2n 8u 0 5n
let out = v(out)
let fb = v(xdut.fb)
wrdata clip_out.dat out fb
.endc
.end
