* run at tt, 3.3 V, 27 C
.lib KIT/corner.lib typ
.param vdd=3.3 ileak=0
.include cells.spice
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Rs in 0 50
Xdut in out vdd stage
Cload out 0 1p
.control
set num_threads=1
option reltol=1e-3
noise v(out) Iin dec 20 1 1g
setplot noise2
print onoise_total
.endc
.param ileak=0.0
.end
