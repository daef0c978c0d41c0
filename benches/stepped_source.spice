* Stepped 1.95 GHz carrier: 14 steps of pstep dB from pstart dBm available, each tstep long

* each new amplitude is reached 1 ns into its step
Vamp amp 0 pwl(0 {sqrt(400*10**((pstart+0*pstep-30)/10))}
+ {1*tstep} {sqrt(400*10**((pstart+0*pstep-30)/10))} {1*tstep+1n} {sqrt(400*10**((pstart+1*pstep-30)/10))}
+ {2*tstep} {sqrt(400*10**((pstart+1*pstep-30)/10))} {2*tstep+1n} {sqrt(400*10**((pstart+2*pstep-30)/10))}
+ {3*tstep} {sqrt(400*10**((pstart+2*pstep-30)/10))} {3*tstep+1n} {sqrt(400*10**((pstart+3*pstep-30)/10))}
+ {4*tstep} {sqrt(400*10**((pstart+3*pstep-30)/10))} {4*tstep+1n} {sqrt(400*10**((pstart+4*pstep-30)/10))}
+ {5*tstep} {sqrt(400*10**((pstart+4*pstep-30)/10))} {5*tstep+1n} {sqrt(400*10**((pstart+5*pstep-30)/10))}
+ {6*tstep} {sqrt(400*10**((pstart+5*pstep-30)/10))} {6*tstep+1n} {sqrt(400*10**((pstart+6*pstep-30)/10))}
+ {7*tstep} {sqrt(400*10**((pstart+6*pstep-30)/10))} {7*tstep+1n} {sqrt(400*10**((pstart+7*pstep-30)/10))}
+ {8*tstep} {sqrt(400*10**((pstart+7*pstep-30)/10))} {8*tstep+1n} {sqrt(400*10**((pstart+8*pstep-30)/10))}
+ {9*tstep} {sqrt(400*10**((pstart+8*pstep-30)/10))} {9*tstep+1n} {sqrt(400*10**((pstart+9*pstep-30)/10))}
+ {10*tstep} {sqrt(400*10**((pstart+9*pstep-30)/10))} {10*tstep+1n} {sqrt(400*10**((pstart+10*pstep-30)/10))}
+ {11*tstep} {sqrt(400*10**((pstart+10*pstep-30)/10))} {11*tstep+1n} {sqrt(400*10**((pstart+11*pstep-30)/10))}
+ {12*tstep} {sqrt(400*10**((pstart+11*pstep-30)/10))} {12*tstep+1n} {sqrt(400*10**((pstart+12*pstep-30)/10))}
+ {13*tstep} {sqrt(400*10**((pstart+12*pstep-30)/10))} {13*tstep+1n} {sqrt(400*10**((pstart+13*pstep-30)/10))})

* 50 ohm source behind the input bondwire, 50 ohm load behind the output bondwire
Bsrc vs 0 v=v(amp)*sin(2*pi*1.95e9*time)
Rsrc vs src_pad 50
Lbw_in src_pad rfin 1n
Lbw_out rfout load 1n
Rload load 0 50
