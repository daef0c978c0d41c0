* Adaptive bias generator

.subckt bias_gen ibias vref pa_gate vb_drv det rep range_hi range_hi_b vdd_pa vss_pa

* ibias diode and the nfet sink into the pfet diode, at L = 0.5 for matching (gm/gds 112)
XMib ibias ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink pd ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpd pd pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* driver bias: 100 uA
XMdrv vb_drv pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* quiescent current into the reference: 10 uA, and 80 uA more in the high range
XMq_lo vref pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq_hi q_hi pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMq_sw vref range_hi_b q_hi vdd_pa sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pair tail: 250 uA, and 450 uA more in the high range
XMtail_lo tail pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMtail_hi tail_hi pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMtail_sw tail range_hi_b tail_hi vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* envelope V-to-I
* The rep side is an eighth of the det side, so at rest it takes little of the tail and the
* quiescent point hardly depends on the pair. As det rises above rep the tail steers into vref.
XMpair_det vss_pa det tail vdd_pa sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMpair_rep vref rep tail vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* reference, 1/60 of the CS width, and the feed to the CS gate
* 3 pF keeps most of the RF off the reference diode, whose exponential would rectify it and pull
* vref down at high drive, and the 300 ohm feed into it also damps the interstage
XMref vref vref vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCref vref vss_pa sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRb vref pa_gate vss_pa sky130_fd_pr__res_high_po_2p85 l=1.37

* range inverter
XMinv_p range_hi_b range_hi vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_n range_hi_b range_hi vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_gen
