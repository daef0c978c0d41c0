* drive_lo: stepped-drive transient, low range
.include ../cells/oshtide.spice
.include supplies.spice
.include fixture.spice
.include stepped_source.spice
.include drive.control

.param vdd=1.8
* The first step lies 22 dB below the least input P1dB (6.1 dBm at ff_1v98_m40), so it is small-signal,
* and 2.7 dB steps carry the last one, +19.1 dBm, 10 dB past the largest (8.4 dBm at fs_1v62_85).
.param pstart=-16 pstep=2.7 tstep=40n
Vrange range_src 0 0
.end
