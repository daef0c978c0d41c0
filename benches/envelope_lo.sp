* envelope_lo: carrier stepped up and down in the low range, bias at pa_gate followed through the step
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice

.param vdd=1.8
* The levels sit 17 dB and 1 dB below the low range's least input P1dB (6.1 dBm at ff_1v98_m40),
* as the high range's bench places its own, so the upper level stays short of compression at every corner.
.param plow=-10.9 phigh=5.1
Vrange range_src 0 0

* carrier steps up at 40 ns and down at 280 ns, each in 1 ns
* Each level is held for 240 ns, because the falling edge (a time constant near 15 ns at tt)
* must settle to 0.1 % inside its window.
Vamp amp 0 pwl(0 {sqrt(400*10**((plow-30)/10))} 40n {sqrt(400*10**((plow-30)/10))}
+ 41n {sqrt(400*10**((phigh-30)/10))} 280n {sqrt(400*10**((phigh-30)/10))}
+ 281n {sqrt(400*10**((plow-30)/10))})
Bsrc vs 0 v=v(amp)*sin(2*pi*1.95e9*time)
Rsrc vs src_pad 50
Lbw_in src_pad rfin 1n
Lbw_out rfout load 1n
Rload load 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xdut.pa_gate)
let sample = 1/(64*1.95e9)
tran $&sample 520n 0 $&sample
linearize
let vg = v(xdut.pa_gate)
wrdata envelope.txt vg
.endc
.end
