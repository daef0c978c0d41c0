* Driver: common-source stage with a resistive 50 ohm input match

.subckt driver rfin out vb_drv range_hi_b vdd_drv vss_drv

* input coupling and match
XCin rfin gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRmatch gate vb_drv sky130_fd_pr__res_generic_po w=2 l=2

* bias diode, 1/40 of the CS width: 100 uA from bias_gen sets 4 mA
XMbias vb_drv vb_drv vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCvb vb_drv vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* low segment, always on
XMlo dlo gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMlo_sw out vdd_drv dlo vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* high segment, switched at its drain
XMhi dhi gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMhi_sw out sw_hi dhi vss_drv sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6

* switch gate: vdd_drv in the high range, vss_drv in the low range
XMsw_p sw_hi range_hi_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_n sw_hi range_hi_b vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver
