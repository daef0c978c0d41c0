* envelope: carrier stepped up and down, bias at pa_gate followed through the step
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice

.param vdd=1.8
.param plow=-25 phigh=-9
Vrange range_src 0 {vdd}

* carrier steps up at 40 ns and down at 160 ns, each in 1 ns
Vamp amp 0 pwl(0 {sqrt(400*10**((plow-30)/10))} 40n {sqrt(400*10**((plow-30)/10))}
+ 41n {sqrt(400*10**((phigh-30)/10))} 160n {sqrt(400*10**((phigh-30)/10))}
+ 161n {sqrt(400*10**((plow-30)/10))})
Bsrc vs 0 v=v(amp)*sin(2*pi*1.95e9*time)
Rsrc vs src_pad 50
Lbw_in src_pad rfin 1n
Lbw_out rfout load 1n
Rload load 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vs) v(load) v(xdut.pa_gate)
let sample = 1/(64*1.95e9)
tran $&sample 280n 0 $&sample
linearize
let vg = v(xdut.pa_gate)
let vout = v(load)
wrdata envelope.txt vs vout vg
.endc
.end
