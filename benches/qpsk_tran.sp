* qpsk_tran: the whole IP's transistors driven by the QPSK record at 1.95 GHz, one range
.include @header@
.include @netlist@
.include @top@
.include @benches@/supplies.spice
.include @benches@/fixture.spice

Vrange range_src 0 @range@

* incident wave's I and Q from the record, then twice that as the source's open-circuit voltage
a_qpsk %v([in_i in_q]) qpsk
.model qpsk filesource (file="@file@" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Bsrc vs 0 v=2*(v(in_i)*cos(2*pi*1.95e9*time)-v(in_q)*sin(2*pi*1.95e9*time))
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
* binary: at 3.6 million rows the printed time steps drift off their grid in the tenth digit
set filetype=binary
write @record@ vs vout
.endc
.end
