* Power-down supply current: the channel and the sequencer's routed cells on their supplies with PD asserted, VDDA and VDDD, from a transient
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/gates/sequencer_core.spice
.include ../build/gates/sequencer_always_on.spice
.include ../spice/sequencer_gates.spice
.param vdd=3.3 vddd=1.2 ileak=0 cdet=32p

.include fixture.inc
.include ../spice/channel.spice
* power up from zero, after the fixture's own default
.param ramp=1

* SEQUENCER
* PD held from the start, the clock stopped low, RST_N released after the supply ramp
Vpd pd 0 pwl(0 0 1u {vddd})
Vclk clk 0 0
Vrstn rst_n 0 pwl(0 0 2u 0 2.01u {vddd})
Xseq vddd 0 clk rst_n pd en rst_csa wake rst_sh ready sequencer_gates
Cready ready 0 50f

Xdut vdda 0 vddd in out iref en rst_csa wake rst_sh channel
Cload out 0 20p

.control
set num_threads=1
save i(vdda) i(vddd) v(xseq.vdds) v(xdut.x) v(xdut.fb) v(xdut.vcm) v(en) v(wake) v(rst_sh) v(ready)
* the keep-alive string charges the reference filters and the op-amp inputs for about 100 us
tran 10n 1m 0 1u uic

* SUPPLY CURRENT
meas tran ianalog avg i(vdda) from=800u to=1m
meas tran idigital avg i(vddd) from=800u to=1m
let vdda_ua = -1e6 * ianalog
let vddd_ua = -1e6 * idigital
let supply_ua = vdda_ua + vddd_ua
print vdda_ua vddd_ua supply_ua

* SEQUENCER OUTPUTS IN POWER-DOWN
meas tran en_pd_v avg v(en) from=800u to=1m
meas tran wake_pd_v avg v(wake) from=800u to=1m
meas tran rst_sh_pd_v avg v(rst_sh) from=800u to=1m
meas tran ready_pd_v avg v(ready) from=800u to=1m
meas tran vdds_pd_v avg v(xseq.vdds) from=800u to=1m

* X HELD AT ITS OPERATING LEVEL
meas tran x_pd_v avg v(xdut.x) from=800u to=1m
meas tran fb_pd_v avg v(xdut.fb) from=800u to=1m
meas tran vcm_pd_v avg v(xdut.vcm) from=800u to=1m
let x_vcm_mv = (x_pd_v - vcm_pd_v)*1e3
print x_vcm_mv
.endc
.end
