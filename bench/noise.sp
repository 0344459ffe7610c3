* Channel noise: output noise by .noise and the gain per electron from a 5 MeV charge
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p
.param qmev=5 tq=1u

.include fixture.inc
.include ../spice/channel.spice

* CONTROLS
* active with WAKE open and the shaper running; WAKE and the shaper reset start closed for the first
* operating point only
Ven en_a 0 {vddd}
Vrst rst_a 0 0
Vwake wake_a 0 {vddd}
Vsh sh_a 0 {vddd}
Xben en_in en_a vddd 0 sg13g2_buf_1
Xbrst rst_in rst_a vddd 0 sg13g2_buf_1
Xbwake wake_in wake_a vddd 0 sg13g2_buf_1
Xbsh sh_in sh_a vddd 0 sg13g2_buf_1

* CHARGE
* 44.26 fC per MeV in a 10 ns pulse
Iq 0 det pulse(0 {qmev*44.26e-15/10n} {tq} 1n 1n 9n 1) ac 1

Xdut vdda 0 vddd in out iref en_in rst_in wake_in sh_in channel
Cload out 0 20p

.control
set num_threads=1
* OPERATING POINT
* With WAKE open, VCM and the input gate sit behind pseudo-resistors whose currents are below the
* default abstol, so Newton accepts VCM near 0 V. The operating point is found first with WAKE and the
* shaper reset closed, where every node is well posed, and each later analysis starts from it with a
* tighter abstol. Newton reaches that point at every corner only with 10 TOhm from every node to
* ground, which pulls VCM 30 mV low at 125 C, so a last step starts from there with 1 POhm, which
* leaves VCM within 0.1 mV of its tap.
option rshunt=1e13
op
option reltol=1e-3 abstol=1e-14 itl1=5000
alter vwake dc=0
alter vsh dc=0
op
option rshunt=1e15
op
* the sparse solver, because KLU breaks .noise; each noise run leaves its spectrum in the plot before
* its total, and the plots are found by name because their numbers follow the analyses before them
noise v(out) Iq dec 20 1 1g
let out_noise_v = onoise_total
print out_noise_v
echo "$&out_noise_v" > enc.txt
setplot previous
set spectrum = $curplot
noise v(out) Iq dec 20 0.1 1g
let out_noise_low_v = onoise_total
print out_noise_low_v
echo "$&out_noise_low_v" >> enc.txt

* STAGE SHARES
* ngspice's per-device summary is wrong for the kit's OSDI devices, so the split comes from the noise
* at each stage output and the AC gain from the charge to it (tools/measure.py shares).
noise v(xdut.fb) Iq dec 20 1 1g
setplot previous
set spectrum_csa = $curplot
noise v(xdut.s1) Iq dec 20 1 1g
setplot previous
set spectrum_int1 = $curplot
noise v(xdut.s2) Iq dec 20 1 1g
setplot previous
set spectrum_int2 = $curplot
ac dec 20 1 1g
set gains = $curplot
let g_csa = mag(v(xdut.fb))
let g_int1 = mag(v(xdut.s1))
let g_int2 = mag(v(xdut.s2))
let g_out = mag(v(out))
setplot $spectrum
let noise_out = onoise_spectrum
let noise_csa = {$spectrum_csa}.onoise_spectrum
let noise_int1 = {$spectrum_int1}.onoise_spectrum
let noise_int2 = {$spectrum_int2}.onoise_spectrum
let gain_csa = {$gains}.g_csa
let gain_int1 = {$gains}.g_int1
let gain_int2 = {$gains}.g_int2
let gain_out = {$gains}.g_out
set wr_singlescale
set wr_vecnames
wrdata shares.dat noise_csa noise_int1 noise_int2 noise_out gain_csa gain_int1 gain_int2 gain_out

* GAIN
* last, because an operating point that starts from the pulse's tail takes gmin stepping
tran 2n 4u
meas tran base find v(out) at=0.95u
* OUT falls from its baseline; 5 MeV is 1.381e6 electrons
meas tran top min v(out) from=1u to=4u
let peak_per_electron = (base - top) / 1.381e6
print peak_per_electron
echo "$&peak_per_electron" >> enc.txt
.endc
.end
