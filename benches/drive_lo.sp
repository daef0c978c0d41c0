* drive_lo: stepped-drive transient, low range
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice
.include stepped_source.spice
.include drive.control

.param vdd=1.8
.param pstart=-10 pstep=2 tstep=40n
Vrange range_src 0 0
.end
