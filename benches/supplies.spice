* Steady supplies and reference current
Vdrv sup_drv 0 {vdd}
Vpa sup_pa 0 {vdd}
Vbias sup_bias 0 {vdd}
Ibias sup_bias ibias 50u
