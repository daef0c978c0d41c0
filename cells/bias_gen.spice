* Adaptive bias generator

.subckt bias_gen ibias vref pa_gate vbn vb_drv det rep range_hi range_hi_b vdd_pa vss_pa

* ibias diode and the nfet sink into the pfet diode
XMib ibias ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink pd ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpd pd pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* quiescent current into the reference: 25 uA always, 75 uA more in the high range
XMq_lo vref pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMq_hi q_hi pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMq_sw vref range_hi_b q_hi vdd_pa sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* driver bias current
XMdrv vb_drv pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* envelope V-to-I: the pair steers its tail into the reference as det rises above rep
XMtail tail pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMpair_det vss_pa det tail vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMpair_rep vref rep tail vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* reference, 1/60 of the CS width, and the feed to the CS gate
XMref vref vref vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCref vref vss_pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRb vref pa_gate vss_pa sky130_fd_pr__res_high_po w=1.41 l=4

* range inverter
XMinv_p range_hi_b range_hi vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_n range_hi_b range_hi vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_gen
