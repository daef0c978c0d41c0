* Bench fixture: bondwires, the bias source's shunt, the range pin's resistance and the IP

* supply bondwires
Lbw_drv sup_drv vdd_drv 1n
Lbw_pa sup_pa vdd_pa 1n

* a pair of 1 nH bondwires to ground for each stage; sparam_pkg moves lgnd by 30 % either way
.param lgnd=1n
Lgnd_drv1 vss_drv gnd_drv1 {lgnd}
Rgnd_drv1 gnd_drv1 0 0.1
Lgnd_drv2 vss_drv gnd_drv2 {lgnd}
Rgnd_drv2 gnd_drv2 0 0.1
Lgnd_pa1 vss_pa gnd_pa1 {lgnd}
Rgnd_pa1 gnd_pa1 0 0.1
Lgnd_pa2 vss_pa gnd_pa2 {lgnd}
Rgnd_pa2 gnd_pa2 0 0.1

* reference current source's own shunt, with no capacitor, because the IP decouples its bias pin itself
Rbias_src sup_bias ibias 1meg

* range pin through its source resistance
Rrange range_src range_hi 1k

Xdut rfin rfout vdd_drv vdd_pa vss_drv vss_pa ibias range_hi oshtide
