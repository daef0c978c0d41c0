* kick: a 20 ps pulse at rfin with both ports terminated, high range at quiescent bias
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice

.param vdd=1.8
Vrange range_src 0 {vdd}

* the pulse's spectrum is flat within 3 dB to about 20 GHz
Vs vs 0 pulse(0 0.5 1n 10p 10p 10p 1)
Rsrc vs src_pad 50
Lbw_in src_pad rfin 1n
Lbw_out rfout load 1n
Rload load 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(load) v(rfin)
tran 2p 21n 0 2p
linearize
let vout = v(load)
let vin = v(rfin)
wrdata kick.txt vout vin
.endc
.end
