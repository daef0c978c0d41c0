* top: whole IP from power-up, then a -20 dBm tone with the range pin toggled high, low, high
.include ../cells/oshtide.spice
.include fixture.spice

.param vdd=1.8
.param ptone=-20

* supplies and reference current ramp up in 200 ns, with no tone
Vdrv sup_drv 0 pwl(0 0 200n {vdd})
Vpa sup_pa 0 pwl(0 0 200n {vdd})
Vbias sup_bias 0 pwl(0 0 200n {vdd})
Ibias sup_bias ibias pwl(0 0 200n 50u)

* range pin follows the supply, then falls at 1.6 us and rises at 2.4 us, with 1 ns edges
Vrange range_src 0 pwl(0 0 200n {vdd} 1.6u {vdd} 1.601u 0 2.4u 0 2.401u {vdd})

* tone from 800 ns, ramped in 1 ns
Vamp amp 0 pwl(0 0 800n 0 801n {sqrt(400*10**((ptone-30)/10))})
Bsrc vs 0 v=v(amp)*sin(2*pi*1.95e9*time)
Rsrc vs src_pad 50
Lbw_in src_pad rfin 1n
Lbw_out rfout load 1n
Rload load 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vs) v(load)
let sample = 1/(64*1.95e9)
tran $&sample 3.2u 0 $&sample
linearize
let vout = v(load)
wrdata top.txt vs vout
.endc
.end
