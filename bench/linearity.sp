* Channel linearity: charges from 2 to 100 MeV, each from a settled baseline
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
save v(out)
echo "charge_mev peak_v" > linearity.dat
* OUT falls from its baseline, so the peak is the baseline less the minimum
foreach charge 2 5 10 20 35 50 75 100
  alterparam qmev = $charge
  reset
  tran 2n 9u
  meas tran base find v(out) at=5.95u
  meas tran top min v(out) from=6u to=9u
  let peak = base - top
  echo "$charge $&peak" >> linearity.dat
end
.endc
.end
