* Settled stage: its operating point
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=3.3 ileak=0

.include settled_parts.inc

Xdut vdda 0 in out stage

.control
op
let settled_out_v = v(out)
print settled_out_v
.endc
.end
