* oshtide: 1.95 GHz linear PA driver, two ranges
.include coil.spice
.include driver.spice
.include pa_core.spice

.subckt oshtide rfin rfout vdd_drv vdd_pa vss_drv vss_pa ibias range_hi

* driver and interstage
* Lint puts the interstage resonance below the band and the 25 ohm gate resistor damps it, because
* a gate network resonant in band turns the CS's bondwire degeneration into a negative output resistance
Xdriver rfin drv_out vb_drv range_hi_b vdd_drv vss_drv driver
Xlint drv_out vdd_drv coil l=8n
XCc drv_out gser sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRg gser pa_gate sky130_fd_pr__res_generic_po w=4 l=2.07

* interstage damper, 60 ohm and 0.14 pF to the driver's ground
* Above 10 GHz the PA's gate current returns through both stages' ground bondwires, so the driver's
* cascode sees an inductive load and shows a negative input resistance near 14 GHz. The damper gives
* that current a resistive path there and is about 600 ohm at 1.95 GHz. A larger capacitor damps more
* but takes the high range's gain at fs_1v62_85, 0.5 dB for each 0.1 pF.
XRdamp_is gser damp_is sky130_fd_pr__res_generic_po w=2 l=2.49
XCdamp_is damp_is vss_drv sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* core
Xcore pa_gate drain ibias range_hi vb_drv range_hi_b vdd_pa vss_pa pa_core

* output network: 1.6 nH choke, DC block, then a 1.6 nH series coil and 1.6 pF shunt
* The choke is 1.6 nH rather than 2 nH to tune out the drawn drain's wiring capacitance.
* Lm is half the 3.2 nH first used, because the stage's AM-PM sets the ACLR: with 3.2 nH the
* phase swung 18 to 20 degrees up to P1dB and ACLR was 29.7 dB at tt.
* The 6 ohm in series with the shunt MIM costs about 0.3 dB at f0 and keeps mu above 1 up to 10 GHz,
* with room for the spread that mismatch gives the high range's quiescent current.
* The load line sits above the 20 ohm first planned, because the stage runs out of current before swing at ss, 85 C.
Xlch drain vdd_pa coil l=1.6n
XCblk drain blk sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xlm blk rfout coil l=1.6n
XRcm rfout cm_esr sky130_fd_pr__res_generic_po w=20 l=2.4
XCm cm_esr vss_pa sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* 20 kohm bleed: rfout sits at ground for DC, and the output keeps some loss below the band
XRbleed rfout vss_pa vss_pa sky130_fd_pr__res_high_po_0p69 l=41

* supply decoupling: 39 pF undamped at the coils' cold ends, and an 80 pF, 5 ohm damper for the bondwire
XCdec_drv vdd_drv vss_drv sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCdamp_drv vdd_drv damp_drv sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XRdamp_drv damp_drv vss_drv sky130_fd_pr__res_generic_po w=10 l=1
XCdec_pa vdd_pa vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCdamp_pa vdd_pa damp_pa sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XRdamp_pa damp_pa vss_pa sky130_fd_pr__res_generic_po w=10 l=1
.ends oshtide
