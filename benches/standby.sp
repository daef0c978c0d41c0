* standby: supply power with the reference current at 0
.include ../cells/oshtide.spice
.include fixture.spice

.param vdd=1.8

* supplies as in the other benches, with the reference current source off
Vdrv sup_drv 0 {vdd}
Vpa sup_pa 0 {vdd}
Vbias sup_bias 0 {vdd}
Ibias sup_bias ibias 0
Vrange range_src 0 0

* 50 ohm terminations behind the RF bondwires
Lbw_in src_pad rfin 1n
Rsrc src_pad 0 50
Lbw_out rfout load 1n
Rload load 0 50

.include idle.control
.end
