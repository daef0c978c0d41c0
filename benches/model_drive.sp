* model: stepped drive of one range on the transistors, for the model's fit and comparison
.include @header@
.include @netlist@
.include @top@
.include @benches@/supplies.spice
.include @benches@/fixture.spice
.include @benches@/stepped_source.spice

.param pstart=@pstart@ pstep=2 tstep=40n
Vrange range_src 0 @range@

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vs) v(load)
let sample = 1/(64*1.95e9)
tran $&sample 560n 0 $&sample
linearize
let vout = v(load)
wrdata @record@ vs vout
.endc
.end
