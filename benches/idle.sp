* idle: quiescent supply power of the low range, no drive
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice

.param vdd=1.8
Vrange range_src 0 0

* 50 ohm terminations behind the RF bondwires
Lbw_in src_pad rfin 1n
Rsrc src_pad 0 50
Lbw_out rfout load 1n
Rload load 0 50

.include idle.control
.end
