* RC low-pass driven at 1.95 GHz, stopped 1 ps short of the last whole step of linearize
* Generates rc_tran_short.txt: ngspice -b rc_tran_short.cir, run in this folder
v1 in 0 dc 0 sin(0 1 1.95g)
r1 in out 50
c1 out 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 0.999n
linearize
wrdata rc_tran_short.txt v(in) v(out)
.endc
.end
