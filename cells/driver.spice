* Driver: common-source stage with a resistive 50 ohm input match

.subckt driver rfin out vb_drv range_hi_b vdd_drv vss_drv

* input coupling and match
* 10 pF, so its 8 ohm reactance hardly moves the match
XCin rfin gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRmatch gate vb_drv sky130_fd_pr__res_generic_po w=2 l=2

* bias diode at 20 uA/um (gm/ID 11.6, fT 30 GHz at tt), 1/60 of the CS width
XMbias vb_drv vb_drv vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 13 pF: a few ohms at f0 against the 50 ohm match, so the input's RF stays off the bias pfet
XCvb vb_drv vss_drv sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* low segment, always on: 2 mA
* Its switch runs at 7 uA/um, so at fs, 1.62 V, 85 C the CS drain sits 0.6 V up and swings little.
XMlo dlo gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMlo_sw out vdd_drv dlo vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* high segment, 4 mA more; its thick-oxide switch keeps the idle thin device off the interstage swing
XMhi dhi gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMhi_sw out sw_hi_gate dhi vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
* 50 ohm gate resistor: it damps the cascode's negative resistance near 14 GHz; 100 ohm would
* cost 0.3 dB of P1dB at ss_1v62_85, because the gate then follows the drain's swing
XRsw_hi sw_hi sw_hi_gate sky130_fd_pr__res_generic_po w=2 l=2.07

* switch gate: vdd_drv in the high range, vss_drv in the low range
* RF reaches sw_hi through the switch's own capacitance, so it has an undamped 10 pF bypass as the CG
* gates have. The inverter is thick-oxide because its devices span the whole supply.
XMsw_p sw_hi range_hi_b vdd_drv vdd_drv sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_n sw_hi range_hi_b vss_drv vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCsw sw_hi vss_drv sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends driver
