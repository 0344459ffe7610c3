* Sequencer on its switched supply: wake-up from power-down and power-down again, routed cells into the level shifters
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/gates/sequencer_core.spice
.include ../build/gates/sequencer_always_on.spice
.include ../spice/sequencer_gates.spice
.include ../spice/lvlshift.spice
.param vdd=3.3 vddd=1.2

* SUPPLIES AND INPUTS
* Everything starts from zero, as the macro powers up, because the core's nodes float with its rail
* off and give no operating point in the cold. RST_N is released in power-down, PD 30 ns later, and
* the clock's first edge comes 20 ns after that. PD is asserted again 60 ns after the fourth edge,
* while EN is high.
Vdda vdda 0 pwl(0 0 20n {vdd})
Vddd vddd 0 pwl(0 0 20n {vddd})
Vrstn rst_n_in 0 pwl(0 0 30n 0 30.5n {vddd})
Vpd pd_in 0 pwl(0 0 20n {vddd} 60n {vddd} 60.5n 0 440n 0 440.5n {vddd})
Vclk clk_in 0 pulse(0 {vddd} 80n 0.5n 0.5n 49.5n 100n)
* The chip's drivers as 200 ohm sources; kit buffers here stalled ngspice's step control as the
* core's rail came up.
Rrstn rst_n_in rst_n 200
Rpd pd_in pd 200
Rclk clk_in clk 200

Xseq vddd 0 clk rst_n pd en rst_csa wake rst_sh ready sequencer_gates

* NEXT STAGES
Xlsen vdda vddd 0 en en_a enb_a lvlshift
Xlsrst vdda vddd 0 rst_csa rst_a rstb_a lvlshift
Xlswake vdda vddd 0 wake wake_a wakeb_a lvlshift
Xlssh vdda vddd 0 rst_sh sh_a shb_a lvlshift
Cready ready 0 10f

.control
set num_threads=1
save v(vddd) v(clk) v(pd) v(en) v(wake) v(rst_sh) v(ready) v(xseq.vdds) v(xseq.released) i(vddd)
tran 0.5n 520n 0 0.5n uic

* THRESHOLDS
let vddd_v = maximum(v(vddd))
let half = vddd_v/2
let rail = 0.9*vddd_v

* RAIL AFTER PD RELEASE
meas tran t_pd_fall when v(pd)=$&half fall=1
meas tran t_rail_up when v(xseq.vdds)=$&rail rise=1 td=50n
let rail_up_ns = (t_rail_up - t_pd_fall)*1e9
print rail_up_ns

* CORE OUT OF RESET
* released and EN each rise on a clock edge: the second and third after PD's release
meas tran t_released when v(xseq.released)=$&half rise=1
meas tran t_en when v(en)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1
let released_edge = 1 + floor((t_released - t_edge1)/100n + 0.5)
let en_edge = 1 + floor((t_en - t_edge1)/100n + 0.5)
print released_edge en_edge

* WAKE AND RST_SH HELD, READY LOW
meas tran wake_min min v(wake) from=40n to=520n
meas tran rst_sh_min min v(rst_sh) from=40n to=520n
meas tran ready_max max v(ready) from=40n to=520n
let wake_min_pct = 100*wake_min/vddd_v
let rst_sh_min_pct = 100*rst_sh_min/vddd_v
let ready_max_pct = 100*ready_max/vddd_v
print wake_min_pct rst_sh_min_pct ready_max_pct

* RAIL DROOP AT THE CLOCK EDGES
meas tran rail_min min v(xseq.vdds) from=120n to=440n
let rail_droop_pct = 100*(1 - rail_min/vddd_v)
print rail_droop_pct

* EN DROPPED BY PD
meas tran t_pd_rise when v(pd)=$&half rise=1 td=100n
meas tran t_en_fall when v(en)=$&half fall=1
let en_off_ns = (t_en_fall - t_pd_rise)*1e9
print en_off_ns
.endc
.end
