* One slice of the folded output stage, drawn alone (python3 -m layout.pa_core --slice)
.include ../cells/pa_stage.spice

.subckt pa_slice pa_gate drain cg_hi_left cg_hi_right vdd_pa_left vdd_pa_right vss_pa
Xleft pa_gate drain cg_hi_left vdd_pa_left vss_pa pa_half
Xright pa_gate drain cg_hi_right vdd_pa_right vss_pa pa_half
.ends pa_slice
