* CSA step: rise for 5 MeV and recovery after 100 MeV, with the detector and the differentiator
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=5 tq=4u

.include fixture.inc
.include ../spice/csa.spice
.include ../spice/cr_pz.spice

* BIAS AND CONTROLS
* the bias cell's currents and references, from sources; WAKE closed for the first microsecond
Ibcsa vdda ibcsa dc 10u
Ibka vdda ibka dc 0.25u
Vbl vbl 0 1.5
Vcm vcm 0 1.5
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
* int1 input resistor into its virtual ground
XR1 x r1a 0 rppd w=2u l=13.54u b=0
XR2 r1a vcm 0 rppd w=2u l=13.54u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb)
tran 1n 6u
let v = v(fb)
wrdata small.dat v
alterparam qmev=100
reset
tran 20n 400u 0 20n
let v = v(fb)
wrdata large.dat v
.endc
.end
