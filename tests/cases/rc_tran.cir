* RC low-pass driven at 1.95 GHz, a short transient for the wrdata reader tests
* Generates rc_tran_raw.txt and rc_tran.txt: ngspice -b rc_tran.cir, run in this folder
v1 in 0 dc 0 sin(0 1 1.95g)
r1 in out 50
c1 out 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 1n
wrdata rc_tran_raw.txt v(in) v(out)
linearize
wrdata rc_tran.txt v(in) v(out)
.endc
.end
