* Drawn core: output stage, envelope detector and adaptive bias
.include pa_stage.spice
.include env_detector.spice
.include bias_gen.spice

.subckt pa_core pa_gate drain ibias range_hi vb_drv range_hi_b vdd_pa vss_pa
Xstage pa_gate drain range_hi_b vdd_pa vss_pa pa_stage
Xdet pa_gate det rep ibias vdd_pa vss_pa env_detector
Xbias ibias vref pa_gate vb_drv det rep range_hi range_hi_b vdd_pa vss_pa bias_gen
.ends pa_core
