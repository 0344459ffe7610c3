* Loop stability of the shaper amplifiers by Tian's method
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/csa_core.spice
.include ../spice/csa_amp.spice
.include ../spice/cr_pz.spice
.include ../spice/integrator.spice
.include ../spice/buffer.spice

.param vdd=3.3 vddd=1.2 cdet=32p ileak=0
.param tv=1 ti=0

* SHAPER NETWORKS, AS IN THE CHANNEL
.param int1_rin=2.73k int1_rf=7.67k int1_cf=31.32p
.param int2_rin=3.2k int2_rf=8k int2_cf=30p int2_rsh=14.12k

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
Ibka_csa vdda ibka_csa dc 1u
Xcore_csa vdda 0 in_csa d_csa tp_csa vgf_csa srv_csa vgrep_csa rst_csa rstb_csa wake_csa wakeb_csa csa_core
Xamp_csa vdda 0 d_csa aout_csa tp_csa srv_csa vgf_csa vgrep_csa vbl ibcsa_csa ibka_csa en enb wake_csa wakeb_csa csa_amp
VP_CSA tp_csa aout_csa dc 0 ac {tv}
IP_CSA 0 tp_csa dc 0 ac {ti}
IIN_CSA 0 in_csa dc 0 ac 0
Xcr_csa 0 tp_csa x_csa vgf_csa cr_pz
XR1_csa x_csa r1_csa 0 rppd w=2u l=13.54u b=0
XR2_csa r1_csa vcm1 0 rppd w=2u l=13.54u b=0

* CSA LOOP WITH THE RESET SWITCH CLOSED
Cdet_csa_reset in_csa_reset 0 {max(cdet,1f)}
Vrst_csa_reset rst_csa_reset 0 {vdd}
Vrstb_csa_reset rstb_csa_reset 0 0
Vwake_csa_reset wake_csa_reset 0 0
Vwakeb_csa_reset wakeb_csa_reset 0 {vdd}
Ibcsa_csa_reset vdda ibcsa_csa_reset dc 10u
Ibka_csa_reset vdda ibka_csa_reset dc 1u
Xcore_csa_reset vdda 0 in_csa_reset d_csa_reset tp_csa_reset vgf_csa_reset srv_csa_reset vgrep_csa_reset rst_csa_reset rstb_csa_reset wake_csa_reset wakeb_csa_reset csa_core
Xamp_csa_reset vdda 0 d_csa_reset aout_csa_reset tp_csa_reset srv_csa_reset vgf_csa_reset vgrep_csa_reset vbl ibcsa_csa_reset ibka_csa_reset en enb wake_csa_reset wakeb_csa_reset csa_amp
VP_CSA_RESET tp_csa_reset aout_csa_reset dc 0 ac {tv}
IP_CSA_RESET 0 tp_csa_reset dc 0 ac {ti}
Xcr_csa_reset 0 tp_csa_reset x_csa_reset vgf_csa_reset cr_pz
XR1_csa_reset x_csa_reset r1_csa_reset 0 rppd w=2u l=13.54u b=0
XR2_csa_reset r1_csa_reset vcm1 0 rppd w=2u l=13.54u b=0

* GATE SERVO LOOP, WAKE OPEN, BROKEN AT THE SERVO OUTPUT
Cdet_servo in_servo 0 {max(cdet,1f)}
Dleak_servo in_servo hv dleak
Vrst_servo rst_servo 0 0
Vrstb_servo rstb_servo 0 {vdd}
Vwake_servo wake_servo 0 0
Vwakeb_servo wakeb_servo 0 {vdd}
Ibcsa_servo vdda ibcsa_servo dc 10u
Ibka_servo vdda ibka_servo dc 1u
Xcore_servo vdda 0 in_servo d_servo fb_servo vgf_servo tp_servo vgrep_servo rst_servo rstb_servo wake_servo wakeb_servo csa_core
Xamp_servo vdda 0 d_servo fb_servo fb_servo srv_servo vgf_servo vgrep_servo vbl ibcsa_servo ibka_servo en enb wake_servo wakeb_servo csa_amp
VP_SERVO tp_servo srv_servo dc 0 ac {tv}
IP_SERVO 0 tp_servo dc 0 ac {ti}
Xcr_servo 0 fb_servo x_servo vgf_servo cr_pz
XR1_servo x_servo r1_servo 0 rppd w=2u l=13.54u b=0
XR2_servo r1_servo vcm1 0 rppd w=2u l=13.54u b=0

* GATE SERVO LOOP WITH WAKE CLOSED
Cdet_servo_wake in_servo_wake 0 {max(cdet,1f)}
Dleak_servo_wake in_servo_wake hv dleak
Vrst_servo_wake rst_servo_wake 0 0
Vrstb_servo_wake rstb_servo_wake 0 {vdd}
Vwake_servo_wake wake_servo_wake 0 {vdd}
Vwakeb_servo_wake wakeb_servo_wake 0 0
Ibcsa_servo_wake vdda ibcsa_servo_wake dc 10u
Ibka_servo_wake vdda ibka_servo_wake dc 1u
Xcore_servo_wake vdda 0 in_servo_wake d_servo_wake fb_servo_wake vgf_servo_wake tp_servo_wake vgrep_servo_wake rst_servo_wake rstb_servo_wake wake_servo_wake wakeb_servo_wake csa_core
Xamp_servo_wake vdda 0 d_servo_wake fb_servo_wake fb_servo_wake srv_servo_wake vgf_servo_wake vgrep_servo_wake vbl ibcsa_servo_wake ibka_servo_wake en enb wake_servo_wake wakeb_servo_wake csa_amp
VP_SERVO_WAKE tp_servo_wake srv_servo_wake dc 0 ac {tv}
IP_SERVO_WAKE 0 tp_servo_wake dc 0 ac {ti}
Xcr_servo_wake 0 fb_servo_wake x_servo_wake vgf_servo_wake cr_pz
XR1_servo_wake x_servo_wake r1_servo_wake 0 rppd w=2u l=13.54u b=0
XR2_servo_wake r1_servo_wake vcm1 0 rppd w=2u l=13.54u b=0

* GATE SERVO LOOP WITH WAKE AND RESET CLOSED
Cdet_servo_wake_reset in_servo_wake_reset 0 {max(cdet,1f)}
Dleak_servo_wake_reset in_servo_wake_reset hv dleak
Vrst_servo_wake_reset rst_servo_wake_reset 0 {vdd}
Vrstb_servo_wake_reset rstb_servo_wake_reset 0 0
Vwake_servo_wake_reset wake_servo_wake_reset 0 {vdd}
Vwakeb_servo_wake_reset wakeb_servo_wake_reset 0 0
Ibcsa_servo_wake_reset vdda ibcsa_servo_wake_reset dc 10u
Ibka_servo_wake_reset vdda ibka_servo_wake_reset dc 1u
Xcore_servo_wake_reset vdda 0 in_servo_wake_reset d_servo_wake_reset fb_servo_wake_reset vgf_servo_wake_reset tp_servo_wake_reset vgrep_servo_wake_reset rst_servo_wake_reset rstb_servo_wake_reset wake_servo_wake_reset wakeb_servo_wake_reset csa_core
Xamp_servo_wake_reset vdda 0 d_servo_wake_reset fb_servo_wake_reset fb_servo_wake_reset srv_servo_wake_reset vgf_servo_wake_reset vgrep_servo_wake_reset vbl ibcsa_servo_wake_reset ibka_servo_wake_reset en enb wake_servo_wake_reset wakeb_servo_wake_reset csa_amp
VP_SERVO_WAKE_RESET tp_servo_wake_reset srv_servo_wake_reset dc 0 ac {tv}
IP_SERVO_WAKE_RESET 0 tp_servo_wake_reset dc 0 ac {ti}
Xcr_servo_wake_reset 0 fb_servo_wake_reset x_servo_wake_reset vgf_servo_wake_reset cr_pz
XR1_servo_wake_reset x_servo_wake_reset r1_servo_wake_reset 0 rppd w=2u l=13.54u b=0
XR2_servo_wake_reset r1_servo_wake_reset vcm1 0 rppd w=2u l=13.54u b=0

* INT1 LOOP, LOADED BY INT2
VFB1 fb1 0 1.5
XCD1 fb1 x1 cap_cmim w=242u l=242u
IIB1 vdda ib1 dc 10u
XA1 vdda 0 vcm1 sum1 aout1 ib1 en enb opamp
VP_INT1 tp_int1 aout1 dc 0 ac {tv}
IP_INT1 0 tp_int1 dc 0 ac {ti}
XN1 vdda 0 x1 sum1 tp_int1 rst rstb integrator_network rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB1L vdda ib1l dc 5u
XL1 vdda 0 tp_int1 l1 vcm1 ib1l rst rstb 0 en enb integrator_lifted rin={int2_rin} rf={int2_rf} cf={int2_cf} rsh={int2_rsh}
XRL1 l1 vcm1 0 rppd w=2u l=46.0u b=0

* INT2 LOOP, DRIVEN BY INT1, LOADED BY THE BUFFER
VFB2 fb2 0 1.5
XCD2 fb2 x2 cap_cmim w=242u l=242u
IIB2D vdda ib2d dc 10u
XD2 vdda 0 x2 in2 vcm1 ib2d rst rstb en enb integrator rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB2 vdda ib2 dc 5u
XA2 vdda 0 vcm1 sum2 aout2 ib2 en enb opamp
VP_INT2 tp_int2 aout2 dc 0 ac {tv}
IP_INT2 0 tp_int2 dc 0 ac {ti}
XN2 vdda 0 in2 sum2 tp_int2 rst rstb integrator_network rin={int2_rin} rf={int2_rf} cf={int2_cf}
XLIFT2 sum2 0 0 lift rsh=14.12k
IIB2L vdda ib2l dc 10u
XRI2L tp_int2 inn2l 0 rppd w=2u l=46.0u b=0
XRF2L inn2l l2 0 rppd w=2u l=46.0u b=0
XCF2L inn2l l2 cap_cmim w=85.64u l=85.64u
XL2 vdda 0 vcm1 inn2l l2 ib2l en enb buffer
CL2 l2 0 20p

* BUFFER LOOP
* An ideal source stands for the int2 output, whose closed-loop impedance is a few ohms.
VIN3 in3 0 2.35
IIB3 vdda ib3 dc 10u
XRI3 in3 inn3 0 rppd w=2u l=46.0u b=0
XA3 vdda 0 vcm1 inn3 aout3 ib3 en enb buffer
CL3 aout3 0 20p
VP_BUF tp_buf aout3 dc 0 ac {tv}
IP_BUF 0 tp_buf dc 0 ac {ti}
XRF3 inn3 tp_buf 0 rppd w=2u l=46.0u b=0
XCF3 inn3 tp_buf cap_cmim w=85.64u l=85.64u
XCW3 inn3 0 cparasitic c=30f
XCW4 aout3 0 cparasitic c=100f

* HALF BIAS
* The same loops with every bias current halved, as while the bias ramps after PD release
* INT1 LOOP, HALF, LOADED BY INT2
VFB1_half fb1_half 0 1.5
XCD1_half fb1_half x1_half cap_cmim w=242u l=242u
IIB1_half vdda ib1_half dc 5u
XA1_half vdda 0 vcm1 sum1_half aout1_half ib1_half en enb opamp
VP_INT1_HALF tp_int1_half aout1_half dc 0 ac {tv}
IP_INT1_HALF 0 tp_int1_half dc 0 ac {ti}
XN1_half vdda 0 x1_half sum1_half tp_int1_half rst rstb integrator_network rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB1L_half vdda ib1l_half dc 2.5u
XL1_half vdda 0 tp_int1_half l1_half vcm1 ib1l_half rst rstb 0 en enb integrator_lifted rin={int2_rin} rf={int2_rf} cf={int2_cf} rsh={int2_rsh}
XRL1_half l1_half vcm1 0 rppd w=2u l=46.0u b=0

* INT2 LOOP, HALF, DRIVEN BY INT1, LOADED BY THE BUFFER
VFB2_half fb2_half 0 1.5
XCD2_half fb2_half x2_half cap_cmim w=242u l=242u
IIB2D_half vdda ib2d_half dc 5u
XD2_half vdda 0 x2_half in2_half vcm1 ib2d_half rst rstb en enb integrator rin={int1_rin} rf={int1_rf} cf={int1_cf}
IIB2_half vdda ib2_half dc 2.5u
XA2_half vdda 0 vcm1 sum2_half aout2_half ib2_half en enb opamp
VP_INT2_HALF tp_int2_half aout2_half dc 0 ac {tv}
IP_INT2_HALF 0 tp_int2_half dc 0 ac {ti}
XN2_half vdda 0 in2_half sum2_half tp_int2_half rst rstb integrator_network rin={int2_rin} rf={int2_rf} cf={int2_cf}
XLIFT2_half sum2_half 0 0 lift rsh=14.12k
IIB2L_half vdda ib2l_half dc 5u
XRI2L_half tp_int2_half inn2l_half 0 rppd w=2u l=46.0u b=0
XRF2L_half inn2l_half l2_half 0 rppd w=2u l=46.0u b=0
XCF2L_half inn2l_half l2_half cap_cmim w=85.64u l=85.64u
XL2_half vdda 0 vcm1 inn2l_half l2_half ib2l_half en enb buffer
CL2_half l2_half 0 20p

* BUFFER LOOP, HALF
* An ideal source stands for the int2 output, whose closed-loop impedance is a few ohms.
VIN3_half in3_half 0 2.35
IIB3_half vdda ib3_half dc 5u
XRI3_half in3_half inn3_half 0 rppd w=2u l=46.0u b=0
XA3_half vdda 0 vcm1 inn3_half aout3_half ib3_half en enb buffer
CL3_half aout3_half 0 20p
VP_BUF_HALF tp_buf_half aout3_half dc 0 ac {tv}
IP_BUF_HALF 0 tp_buf_half dc 0 ac {ti}
XRF3_half inn3_half tp_buf_half 0 rppd w=2u l=46.0u b=0
XCF3_half inn3_half tp_buf_half cap_cmim w=85.64u l=85.64u
XCW3_half inn3_half 0 cparasitic c=30f
XCW4_half aout3_half 0 cparasitic c=100f

.control
set num_threads=1
* The operating point with the gate on its pseudo-resistor converges at the default reltol only.
option reltol=1e-3
set loops = ( csa csa_reset servo servo_wake servo_wake_reset int1 int2 buf int1_half int2_half buf_half )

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
