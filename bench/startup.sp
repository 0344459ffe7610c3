* bias start-up after a supply ramp and PD release
.param vdd=3.3 vddd=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice

* SUPPLY AND CONTROLS
* Power-up into power-down as the sequencer holds it, WAKE closed, for 2 ms while the reference
* string charges the filters, then PD release at 2 ms and WAKE open 3 us later (warm start).
.param trel=2m
Vdda vdda 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
Venb enb 0 pwl(0 0 1u {vdd} {trel} {vdd} {trel+5n} 0)
Vwake wake 0 pwl(0 0 1u {vdd} {trel+3u} {vdd} {trel+3.005u} 0)
Vwakeb wakeb 0 pwl(0 0 1u 0 {trel+3u} 0 {trel+3.005u} {vdd})

* REFERENCE CURRENT
Iref 0 iref dc 10u
Rref iref 0 10meg
Cref iref 0 2p

Xbias vdda 0 iref en enb wake wakeb ib_csa ib_ka ib_int1 ib_int2 vbl vcm bias

* RECEIVER DIODES
Vcsa ib_csa load_csa 0
XLcsa load_csa load_csa 0 0 sg13_hv_nmos w=10u l=2u
Vka ib_ka load_ka 0
XLka1 load_ka load_ka ka1 0 sg13_hv_nmos w=1u l=4u
XLka2 ka1 load_ka ka2 0 sg13_hv_nmos w=1u l=4u
XLka3 ka2 load_ka ka3 0 sg13_hv_nmos w=1u l=4u
XLka4 ka3 load_ka 0 0 sg13_hv_nmos w=1u l=4u
Vint1 ib_int1 load_int1 0
XLint1 load_int1 load_int1 0 0 sg13_hv_nmos w=10u l=2u
* int2's current is sunk by the bias cell, so its receiver is a PMOS diode
Vint2 load_int2 ib_int2 0
XLint2 load_int2 load_int2 vdda vdda sg13_hv_pmos w=8u l=2u

* GATE LOADS
XGbl 0 vbl 0 0 sg13_hv_nmos w=20u l=20u
XGcm1 0 vcm 0 0 sg13_hv_nmos w=20u l=20u
XGcm2 0 vcm 0 0 sg13_hv_nmos w=20u l=20u
XGcm3 0 vcm 0 0 sg13_hv_nmos w=20u l=20u

.save v(vbl) v(vcm) i(Vcsa) i(Vka) i(Vint1) i(Vint2) i(Vdda)

.control
set num_threads=1
tran 10n 2.02m 0 2u

* last time each output sits outside a 2 % band around its end value
let outputs = 0
let last = 0
foreach out v(vbl) v(vcm) i(Vcsa) i(Vka) i(Vint1) i(Vint2)
  let wave = $out
  let final = wave[length(wave)-1]
  let outside = abs(wave - final) gt 0.02*abs(final)
  let exit = vecmax(time*outside*(time ge 1.9m))
  if exit gt last
    let last = exit
  end
end
let settle = (last - 2m)*1e6
echo settle_us = $&settle

let ib_csa_ua = i(Vcsa)[length(time)-1]*1e6
let ib_ka_ua = i(Vka)[length(time)-1]*1e6
let ib_int1_ua = i(Vint1)[length(time)-1]*1e6
let ib_int2_ua = i(Vint2)[length(time)-1]*1e6
let vbl_v = v(vbl)[length(time)-1]
let vcm_v = v(vcm)[length(time)-1]

* REFERENCES AGAINST THEIR POWER-DOWN VALUES
meas tran vbl_held find v(vbl) at=1.999m
meas tran vcm_held find v(vcm) at=1.999m
let vbl_shift_mv = (vbl_v - vbl_held)*1e3
let vcm_shift_mv = (vcm_v - vcm_held)*1e3
let supply_ua = -i(Vdda)[length(time)-1]*1e6
echo ib_csa_ua = $&ib_csa_ua
echo ib_ka_ua = $&ib_ka_ua
echo ib_int1_ua = $&ib_int1_ua
echo ib_int2_ua = $&ib_int2_ua
echo vbl_v = $&vbl_v
echo vcm_v = $&vcm_v
echo vbl_shift_mv = $&vbl_shift_mv
echo vcm_shift_mv = $&vcm_shift_mv
echo supply_ua = $&supply_ua
.endc
.end
