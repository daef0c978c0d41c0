* sparam: S-parameters of both ranges at quiescent bias
.include ../cells/oshtide.spice

.param vdd=1.8

.include supplies.spice
.include fixture.spice
Vrange range_src 0 {vdd}

* 50 ohm ports behind the RF bondwires
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Lbw_in port1 rfin 1n
Lbw_out rfout port2 1n
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50


.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 991 0.1e9 10e9
wrdata sparam_hi.txt S_1_1 S_1_2 S_2_1 S_2_2
sp lin 2000 0.01e9 20e9
wrdata sparam_wide_hi.txt S_1_1 S_1_2 S_2_1 S_2_2
alter vrange dc=0
sp lin 991 0.1e9 10e9
wrdata sparam_lo.txt S_1_1 S_1_2 S_2_1 S_2_2
sp lin 2000 0.01e9 20e9
wrdata sparam_wide_lo.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
