* lossless L-C ladder between 50 ohm ports, S-parameters for the wrdata reader tests
* Generates ladder_sp.txt: ngspice -b ladder_sp.cir, run in this folder
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
l1 p1 mid 3n
c1 mid 0 1.5p
l2 mid p2 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
sp lin 5 1g 3g
wrdata ladder_sp.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
