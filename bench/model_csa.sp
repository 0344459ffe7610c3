* Model fit, CSA: charge to FB, Mf decay and recovery, FB's knee, and Mf's drop at 70 nA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=5 tq=4u
* the model bench sets the references to the channel's own at the corner
.param vbl_v=1.5 vcm_v=1.5

.include fixture.inc
.include ../spice/csa.spice
.include ../spice/cr_pz.spice

* BIAS AND CONTROLS
* the bias cell's currents and references from sources, as in the CSA step bench
Ibcsa vdda ibcsa dc 10u
Ibka vdda ibka dc 0.25u
Vbl vbl 0 {vbl_v}
Vcm vcm 0 {vcm_v}
Ven en 0 {vdd}
Venb enb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vwake wake 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vwakeb wakeb 0 pwl(0 0 1u 0 1.005u {vdd})

* CHARGE
Iq 0 det pulse(0 {qmev*44.26e-15/10n} {tq} 1n 1n 9n 1)

Xcsa vdda 0 in fb vgf vbl ibcsa ibka en enb rst rstb wake wakeb csa
Xcr 0 fb x vgf cr_pz
* INT1 INPUT RESISTOR
* 1.475 kOhm in four segments as in the channel, into int1's virtual ground
XR1 x r1a 0 rppd w=2u l=2.575u b=0
XR2 r1a r1b 0 rppd w=2u l=2.575u b=0
XR3 r1b r1c 0 rppd w=2u l=2.575u b=0
XR4 r1c vcm 0 rppd w=2u l=2.575u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) v(in)

* SMALL CHARGE
tran 1n 60u 0 10n
let v = v(fb)
wrdata small.dat v

* 100 MEV RECOVERY
alterparam qmev=100
reset
tran 20n 300u 0 20n
let v = v(fb)
wrdata large.dat v

* LARGE STEPS
* FB's deepest drop for each charge; the first charge sets the small-signal line. The drop is taken
* from 250 ns after the charge, because on large charges FB overshoots into the CR for about 200 ns,
* which the model's rise does not have (at slow_cold in the model bench, 140 MeV lay 5% above the line).
echo "charge_mev drop_v" > fb_steps.dat
foreach charge 50 100 120 130 140 150 170 185 200
  alterparam qmev = $charge
  reset
  tran 2n 6u 0 5n
  meas tran base find v(fb) at=3.9u
  meas tran low min v(fb) from=4.25u to=6u
  let drop = base - low
  echo "$charge $&drop" >> fb_steps.dat
end

* MF DROP AT 70 NA
* WAKE closed in the operating point, so the servo holds FB at VBL and Mf carries the leakage
alterparam qmev=0
alterparam ileak=70n
reset
op
let mf_drop_v = v(in) - v(fb)
print mf_drop_v
.endc
.end
