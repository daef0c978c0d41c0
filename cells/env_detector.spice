* Envelope detector: AC-coupled source follower and its replica

.subckt env_detector gate det rep vbn vdd_pa vss_pa

* follower gate bias at 0.65 vdd, so the sinks keep 0.15 V at ss, -40 C and the pair's tail 0.4 V at ff
XRtop vdd_pa vfb vss_pa sky130_fd_pr__res_high_po_0p69 l=73
XRbot vfb div_foot vss_pa sky130_fd_pr__res_high_po_0p69 l=137
XCvfb vfb vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider foot switch: with ibias at 0 the divider draws nothing, and on it adds about 1 kohm to 68 kohm
XMdiv_foot div_foot vbn vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* RF follower: 0.2 pF into 3 kohm puts the coupling corner near 270 MHz
XCdet gate fg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRdet fg vfb vss_pa sky130_fd_pr__res_high_po_0p69 l=5.26
XMdet vdd_pa fg det vss_pa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* the follower row's end dummies, off, each sharing its drain with a follower finger
XMdet_dummy vdd_pa vss_pa vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* 75 uA into 1 pF: the hold falls at 75 mV/ns after a drop in drive, with 40 mV of ripple at 2 f0
* The sinks mirror the L = 1 ibias diode.
XMdet_sink det vbn vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XChold det vss_pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica without RF, the DC reference
XRrep fr vfb vss_pa sky130_fd_pr__res_high_po_0p69 l=5.26
XMrep vdd_pa fr rep vss_pa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMrep_sink rep vbn vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XCrep rep vss_pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends env_detector
