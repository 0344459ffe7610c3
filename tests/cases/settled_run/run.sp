* Amplifier bench as signoff composes it
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4 gmin=1e-15
.temp -40
.param vdd=3.0
.param ileak=7e-08
.include cells.spice
.param vdd=3.3 ileak=0
Vdda vdda 0 {vdd}
.subckt stage VDDA VSSA IN OUT
Xamp VDDA VSSA IN OUT leaf
.ends stage
Xdut vdda 0 in out stage
.control
tran 1n 1u
.endc
.param vdd=3.0
.param ileak=7e-08
.param signoff_spare0=0 signoff_spare1=0
.end
