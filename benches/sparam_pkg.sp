* sparam_pkg: S-parameters of both ranges, 0.01 to 20 GHz, with the ground bondwires 30 % short and long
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
alterparam lgnd=0.7n
reset
sp lin 2000 0.01e9 20e9
wrdata sparam_short_hi.txt S_1_1 S_1_2 S_2_1 S_2_2
alter vrange dc=0
sp lin 2000 0.01e9 20e9
wrdata sparam_short_lo.txt S_1_1 S_1_2 S_2_1 S_2_2
alterparam lgnd=1.3n
reset
sp lin 2000 0.01e9 20e9
wrdata sparam_long_hi.txt S_1_1 S_1_2 S_2_1 S_2_2
alter vrange dc=0
sp lin 2000 0.01e9 20e9
wrdata sparam_long_lo.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
