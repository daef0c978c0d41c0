* idle: quiescent supply power of the low range, no drive
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice

.param vdd=1.8
Vrange range_src 0 0

* 50 ohm terminations behind the RF bondwires
Lbw_in src_pad rfin 1n
Rsrc src_pad 0 50
Lbw_out rfout load 1n
Rload load 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sup_drv) v(sup_pa) v(sup_bias) i(vdrv) i(vpa) i(vbias)
tran 1n 2u 0 1n
linearize
let v_drv = v(sup_drv)
let i_drv = -i(vdrv)
let v_pa = v(sup_pa)
let i_pa = -i(vpa)
let v_bias = v(sup_bias)
let i_bias = -i(vbias)
wrdata idle.txt v_drv i_drv v_pa i_pa v_bias i_bias
.endc
.end
