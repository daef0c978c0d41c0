* drive_hi: stepped-drive transient, high range
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice
.include stepped_source.spice
.include drive.control

.param vdd=1.8
.param pstart=-23 pstep=2 tstep=40n
Vrange range_src 0 {vdd}
.end
