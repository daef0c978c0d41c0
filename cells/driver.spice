* Driver: common-source stage with a resistive 50 ohm input match

.subckt driver rfin out vb_drv range_hi_b vdd_drv vss_drv

* input coupling and match
* 10 pF, so its 8 ohm reactance hardly moves the match
XCin rfin gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRmatch gate vb_drv sky130_fd_pr__res_generic_po w=2 l=2

* bias diode at 20 uA/um (gm/ID 11.6, fT 30 GHz at tt), 1/60 of the CS width
XMbias vb_drv vb_drv vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCvb vb_drv vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* low segment, always on: 2 mA; its switch at 13 uA/um keeps the CS drain up at the carrier's trough
XMlo dlo gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMlo_sw out vdd_drv dlo vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6

* high segment, 4 mA more; its thick-oxide switch keeps the idle thin device off the interstage swing
XMhi dhi gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMhi_sw out sw_hi dhi vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* switch gate: vdd_drv in the high range, vss_drv in the low range
XMsw_p sw_hi range_hi_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_n sw_hi range_hi_b vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver
