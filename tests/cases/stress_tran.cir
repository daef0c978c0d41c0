* stand-in kit devices on driven nets, a transient for the stress tests
* tests/conftest.py runs it (ngspice -b stress_tran.cir) and the tests read its stress_tran.raw

* The stand-ins carry the kit's names, so the reader sees thin and thick devices as in a bench.
.subckt sky130_fd_pr__nfet_01v8 d g s b
R1 d s 1meg
R2 g b 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
R1 d s 1meg
R2 g b 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
R1 d s 1meg
R2 g b 1meg
.ends
.model sky130_fd_pr__nfet_01v8__model nmos level=1

* rf swings from -0.5 V to 1.5 V
Vhigh high 0 2.0
Vmid mid 0 1.2
Vtop top 0 5.0
Vrf rf 0 sin(0.5 1.0 1.95g)
Xdut high rf mid gnd block
Xthick top rf 0 0 sky130_fd_pr__nfet_g5v0d10v5

.subckt block supply input bias ground
Vinner inner ground 0.3
Xsw supply input inner ground sky130_fd_pr__nfet_01v8
Xleaf input inner bias leaf
.ends

.subckt leaf gate drain source
Xp drain gate source source sky130_fd_pr__pfet_01v8_hvt
Mn gate source 0 0 sky130_fd_pr__nfet_01v8__model w=1u l=1u
.ends

.control
set num_threads=1
save all nointernals
let sample = 1/(64*1.95e9)
tran $&sample 2.0512821n 0 $&sample
let lin-tstep = 1/(32*1.95e9)
linearize
set filetype=binary
write stress_tran.raw
.endc
.end
