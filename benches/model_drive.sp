* model: stepped drive of one range on the transistors, for the model's fit and comparison
.include @header@
.include @netlist@
.include @top@
.include @benches@/supplies.spice
.include @benches@/fixture.spice

Vrange range_src 0 @range@

* source amplitude: each level held 40 ns, each step 1 ns long
Vamp amp 0 pwl(@pwl@)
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
tran $&sample @stop@ 0 $&sample
linearize
let vout = v(load)
wrdata @record@ vs vout
.endc
.end
