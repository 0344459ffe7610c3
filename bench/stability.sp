* Loop stability of the shaper amplifiers by Tian's method
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/csa_core.spice
.include ../spice/csa_amp.spice
.include ../spice/cr_pz.spice
.include ../spice/integrator.spice

.param vdd=3.3 vddd=1.2 cdet=32p ileak=0
.param tv=1 ti=0

* SHAPER NETWORKS, AS IN THE CHANNEL
* int1's op-amp takes its bias current from a source, int2's PMOS-input op-amp from a sink
.param int1_rin=1.642k int1_rf=5.04k int1_cf=57.3p
.param int2_rin=1.848k int2_rf=4k int2_cf=72.1p int2_rsh=7.06k

* CR RESISTOR, INT1'S INPUT RESISTOR TO ITS VIRTUAL GROUND
.subckt cr_load X VCM r=1.642k
.param seg={(r/4-35)*2.006u/260}
XR1 X R1 0 rppd w=2u l={seg} b=0
XR2 R1 R2 0 rppd w=2u l={seg} b=0
XR3 R2 R3 0 rppd w=2u l={seg} b=0
XR4 R3 VCM 0 rppd w=2u l={seg} b=0
.ends cr_load

* OUTPUT POLE AND LOAD, AS IN THE CHANNEL
.subckt out_load S2 OUT
XRo S2 OUT 0 rppd w=4u l=6.82u b=0
XCo1 OUT 0 cap_cmim w=125.8u l=125.8u
XCo2 OUT 0 cap_cmim w=125.8u l=125.8u
XCo3 OUT 0 cap_cmim w=125.8u l=125.8u
XCo4 OUT 0 cap_cmim w=125.8u l=125.8u
CL OUT 0 20p
.ends out_load

* Every loop is broken by a pair VP_<loop> and IP_<loop> at node tp_<loop>. The voltage source runs
* from the amplifier output (minus) to the feedback side tp_<loop> (plus), and the current source
* injects into tp_<loop>. Add the loop's name to the list at the start of the measurement.

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
* detector bias of the servo loops, whose leakage runs through Mf as in the channel
VHV hv 0 20
.model dleak d(is={ileak+1f} n=1 xti=0 eg=0.1)
VVBL vbl 0 1.5
VVCM1 vcm1 0 1.5
VVCM2 vcm2 0 1.8
VVCM3 vcm3 0 1.8
VRST rst 0 0
VRSTB rstb 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* CSA LOOP, BROKEN AT THE FOLLOWER OUTPUT
Cdet_csa in_csa 0 {max(cdet,1f)}
Vrst_csa rst_csa 0 0
Vrstb_csa rstb_csa 0 {vdd}
Vwake_csa wake_csa 0 0
Vwakeb_csa wakeb_csa 0 {vdd}
Ibcsa_csa vdda ibcsa_csa dc 10u
Ibka_csa vdda ibka_csa dc 0.25u
Xcore_csa vdda 0 in_csa d_csa tp_csa vgf_csa srv_csa vgrep_csa rst_csa rstb_csa wake_csa wakeb_csa csa_core
Xamp_csa vdda 0 d_csa aout_csa tp_csa srv_csa vgf_csa vgrep_csa vbl ibcsa_csa ibka_csa en enb wake_csa wakeb_csa csa_amp
VP_CSA tp_csa aout_csa dc 0 ac {tv}
IP_CSA 0 tp_csa dc 0 ac {ti}
IIN_CSA 0 in_csa dc 0 ac 0
Xcr_csa 0 tp_csa x_csa vgf_csa cr_pz
XR_csa x_csa vcm1 cr_load r={int1_rin}

* CSA LOOP WITH THE RESET SWITCH CLOSED
Cdet_csa_reset in_csa_reset 0 {max(cdet,1f)}
Vrst_csa_reset rst_csa_reset 0 {vdd}
Vrstb_csa_reset rstb_csa_reset 0 0
Vwake_csa_reset wake_csa_reset 0 0
Vwakeb_csa_reset wakeb_csa_reset 0 {vdd}
Ibcsa_csa_reset vdda ibcsa_csa_reset dc 10u
Ibka_csa_reset vdda ibka_csa_reset dc 0.25u
Xcore_csa_reset vdda 0 in_csa_reset d_csa_reset tp_csa_reset vgf_csa_reset srv_csa_reset vgrep_csa_reset rst_csa_reset rstb_csa_reset wake_csa_reset wakeb_csa_reset csa_core
Xamp_csa_reset vdda 0 d_csa_reset aout_csa_reset tp_csa_reset srv_csa_reset vgf_csa_reset vgrep_csa_reset vbl ibcsa_csa_reset ibka_csa_reset en enb wake_csa_reset wakeb_csa_reset csa_amp
VP_CSA_RESET tp_csa_reset aout_csa_reset dc 0 ac {tv}
IP_CSA_RESET 0 tp_csa_reset dc 0 ac {ti}
Xcr_csa_reset 0 tp_csa_reset x_csa_reset vgf_csa_reset cr_pz
XR_csa_reset x_csa_reset vcm1 cr_load r={int1_rin}

* GATE SERVO LOOP, WAKE OPEN, BROKEN AT THE SERVO OUTPUT
Cdet_servo in_servo 0 {max(cdet,1f)}
Dleak_servo in_servo hv dleak
Vrst_servo rst_servo 0 0
Vrstb_servo rstb_servo 0 {vdd}
Vwake_servo wake_servo 0 0
Vwakeb_servo wakeb_servo 0 {vdd}
Ibcsa_servo vdda ibcsa_servo dc 10u
Ibka_servo vdda ibka_servo dc 0.25u
Xcore_servo vdda 0 in_servo d_servo fb_servo vgf_servo tp_servo vgrep_servo rst_servo rstb_servo wake_servo wakeb_servo csa_core
Xamp_servo vdda 0 d_servo fb_servo fb_servo srv_servo vgf_servo vgrep_servo vbl ibcsa_servo ibka_servo en enb wake_servo wakeb_servo csa_amp
VP_SERVO tp_servo srv_servo dc 0 ac {tv}
IP_SERVO 0 tp_servo dc 0 ac {ti}
Xcr_servo 0 fb_servo x_servo vgf_servo cr_pz
XR_servo x_servo vcm1 cr_load r={int1_rin}

* GATE SERVO LOOP WITH WAKE CLOSED
Cdet_servo_wake in_servo_wake 0 {max(cdet,1f)}
Dleak_servo_wake in_servo_wake hv dleak
Vrst_servo_wake rst_servo_wake 0 0
Vrstb_servo_wake rstb_servo_wake 0 {vdd}
Vwake_servo_wake wake_servo_wake 0 {vdd}
Vwakeb_servo_wake wakeb_servo_wake 0 0
Ibcsa_servo_wake vdda ibcsa_servo_wake dc 10u
Ibka_servo_wake vdda ibka_servo_wake dc 0.25u
Xcore_servo_wake vdda 0 in_servo_wake d_servo_wake fb_servo_wake vgf_servo_wake tp_servo_wake vgrep_servo_wake rst_servo_wake rstb_servo_wake wake_servo_wake wakeb_servo_wake csa_core
Xamp_servo_wake vdda 0 d_servo_wake fb_servo_wake fb_servo_wake srv_servo_wake vgf_servo_wake vgrep_servo_wake vbl ibcsa_servo_wake ibka_servo_wake en enb wake_servo_wake wakeb_servo_wake csa_amp
VP_SERVO_WAKE tp_servo_wake srv_servo_wake dc 0 ac {tv}
IP_SERVO_WAKE 0 tp_servo_wake dc 0 ac {ti}
Xcr_servo_wake 0 fb_servo_wake x_servo_wake vgf_servo_wake cr_pz
XR_servo_wake x_servo_wake vcm1 cr_load r={int1_rin}

* GATE SERVO LOOP WITH WAKE AND RESET CLOSED
Cdet_servo_wake_reset in_servo_wake_reset 0 {max(cdet,1f)}
Dleak_servo_wake_reset in_servo_wake_reset hv dleak
Vrst_servo_wake_reset rst_servo_wake_reset 0 {vdd}
Vrstb_servo_wake_reset rstb_servo_wake_reset 0 0
Vwake_servo_wake_reset wake_servo_wake_reset 0 {vdd}
Vwakeb_servo_wake_reset wakeb_servo_wake_reset 0 0
Ibcsa_servo_wake_reset vdda ibcsa_servo_wake_reset dc 10u
Ibka_servo_wake_reset vdda ibka_servo_wake_reset dc 0.25u
Xcore_servo_wake_reset vdda 0 in_servo_wake_reset d_servo_wake_reset fb_servo_wake_reset vgf_servo_wake_reset tp_servo_wake_reset vgrep_servo_wake_reset rst_servo_wake_reset rstb_servo_wake_reset wake_servo_wake_reset wakeb_servo_wake_reset csa_core
Xamp_servo_wake_reset vdda 0 d_servo_wake_reset fb_servo_wake_reset fb_servo_wake_reset srv_servo_wake_reset vgf_servo_wake_reset vgrep_servo_wake_reset vbl ibcsa_servo_wake_reset ibka_servo_wake_reset en enb wake_servo_wake_reset wakeb_servo_wake_reset csa_amp
VP_SERVO_WAKE_RESET tp_servo_wake_reset srv_servo_wake_reset dc 0 ac {tv}
IP_SERVO_WAKE_RESET 0 tp_servo_wake_reset dc 0 ac {ti}
Xcr_servo_wake_reset 0 fb_servo_wake_reset x_servo_wake_reset vgf_servo_wake_reset cr_pz
XR_servo_wake_reset x_servo_wake_reset vcm1 cr_load r={int1_rin}

* INT1 LOOP, LOADED BY INT2
VFB1 fb1 0 1.5
XCD1 fb1 x1 cap_cmim w=342.5u l=342.5u
IIB1 vdda ib1 dc 10u
XA1 vdda 0 vcm1 sum1 aout1 ib1 en enb opamp
VP_INT1 tp_int1 aout1 dc 0 ac {tv}
IP_INT1 0 tp_int1 dc 0 ac {ti}
XN1 vdda 0 x1 sum1 tp_int1 rst rstb integrator_network rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB1L ib1l 0 dc 7.5u
XL1 vdda 0 tp_int1 l1 vcm1 ib1l rst rstb 0 en enb integrator_lifted rin={int2_rin} rf={int2_rf} cf={int2_cf} rsh={int2_rsh}
XO1 l1 o1 out_load

* INT2 LOOP, DRIVEN BY INT1, LOADED BY THE OUTPUT POLE AND 20 PF
VFB2 fb2 0 1.5
XCD2 fb2 x2 cap_cmim w=342.5u l=342.5u
IIB2D vdda ib2d dc 10u
XD2 vdda 0 x2 in2 vcm1 ib2d rst rstb en enb integrator rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB2 ib2 0 dc 7.5u
XA2 vdda 0 vcm1 sum2 aout2 ib2 en enb opamp_pmos
VP_INT2 tp_int2 aout2 dc 0 ac {tv}
IP_INT2 0 tp_int2 dc 0 ac {ti}
XN2 vdda 0 in2 sum2 tp_int2 rst rstb integrator_network rin={int2_rin} rf={int2_rf} cf={int2_cf}
XLIFT2 sum2 0 0 lift rsh={int2_rsh}
XO2 tp_int2 o2 out_load

* HALF BIAS
* The same loops with every bias current halved, as while the bias ramps after PD release. The lift
* is off then, because it draws current only once RST_SH releases the shaper after the bias phase.
Rlow_half low_half 0 1t
* INT1 LOOP, HALF, LOADED BY INT2
VFB1_half fb1_half 0 1.5
XCD1_half fb1_half x1_half cap_cmim w=342.5u l=342.5u
IIB1_half vdda ib1_half dc 5u
XA1_half vdda 0 vcm1 sum1_half aout1_half ib1_half en enb opamp
VP_INT1_HALF tp_int1_half aout1_half dc 0 ac {tv}
IP_INT1_HALF 0 tp_int1_half dc 0 ac {ti}
XN1_half vdda 0 x1_half sum1_half tp_int1_half rst rstb integrator_network rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB1L_half ib1l_half 0 dc 3.75u
XL1_half vdda 0 tp_int1_half l1_half vcm1 ib1l_half rst rstb low_half en enb integrator_lifted rin={int2_rin} rf={int2_rf} cf={int2_cf} rsh={int2_rsh}
XO1_half l1_half o1_half out_load

* INT2 LOOP, HALF, DRIVEN BY INT1, LOADED BY THE OUTPUT POLE AND 20 PF
VFB2_half fb2_half 0 1.5
XCD2_half fb2_half x2_half cap_cmim w=342.5u l=342.5u
IIB2D_half vdda ib2d_half dc 5u
XD2_half vdda 0 x2_half in2_half vcm1 ib2d_half rst rstb en enb integrator rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB2_half ib2_half 0 dc 3.75u
XA2_half vdda 0 vcm1 sum2_half aout2_half ib2_half en enb opamp_pmos
VP_INT2_HALF tp_int2_half aout2_half dc 0 ac {tv}
IP_INT2_HALF 0 tp_int2_half dc 0 ac {ti}
XN2_half vdda 0 in2_half sum2_half tp_int2_half rst rstb integrator_network rin={int2_rin} rf={int2_rf} cf={int2_cf}
XLIFT2_half sum2_half low_half 0 lift rsh={int2_rsh}
XO2_half tp_int2_half o2_half out_load

.control
set num_threads=1
* The operating point with the gate on its pseudo-resistor converges at the default reltol only.
option reltol=1e-3
set loops = ( csa csa_reset servo servo_wake servo_wake_reset int1 int2 int1_half int2_half )

* VOLTAGE INJECTION
ac dec 20 1m 1g
set injection = $curplot
foreach loop $loops
  let vv_$loop = v(tp_$loop)
  let iv_$loop = i(vp_$loop)
end

* CURRENT INJECTION
* The injection moves by alter, not by alterparam and reset, so that the second operating point
* starts from the first one's solution; from scratch it fell back on a transient at fast_cold.
foreach loop $loops
  alter vp_$loop acmag=0
  alter ip_$loop acmag=1
end
ac dec 20 1m 1g

* LOOP GAINS
* Tian's combination of the two runs; tools/measure.py reads the files and finds the margins
set wr_singlescale
set wr_vecnames
foreach loop $loops
  let vv = {$injection}.vv_$loop
  let iv = {$injection}.iv_$loop
  let vi = v(tp_$loop)
  let ii = i(vp_$loop)
  let gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let re = real(gain)
  let im = imag(gain)
  wrdata loop_{$loop}.dat re im
end

* CSA CLOSED LOOP
* A current into IN with the CSA's injections off gives its transimpedance, whose peaking is checked
* against the margin that Tian's method finds for the same loop.
alter vp_csa acmag=0
alter ip_csa acmag=0
alter iin_csa acmag=1
ac dec 20 1k 1g
let mag = mag(v(tp_csa))
wrdata closed_csa.dat mag
.endc
.end
