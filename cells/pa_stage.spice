* Output stage: cascode class-AB, segmented for the two ranges

.subckt pa_stage gate drain range_hi_b vdd_pa vss_pa

* common-source segments on one gate
XMcs_lo dcs_lo gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
XMcs_hi dcs_hi gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=900 l=0.15 nf=180 ad=130.5 as=131.9 pd=952.2 ps=962.8

* common-gate segments; the kit bins nfet_g5v0d10v5 up to 1 mm, so the rows are split
XMcg_lo1 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo2 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi1 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=940 l=0.5 nf=94 ad=136.3 as=139.2 pd=967.3 ps=987.8
XMcg_hi2 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=940 l=0.5 nf=94 ad=136.3 as=139.2 pd=967.3 ps=987.8
XMcg_hi3 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=940 l=0.5 nf=94 ad=136.3 as=139.2 pd=967.3 ps=987.8
XMcg_hi4 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=940 l=0.5 nf=94 ad=136.3 as=139.2 pd=967.3 ps=987.8

* CG gates and their undamped bypass
XCcg_lo vdd_pa vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XMcg_p cg_hi range_hi_b vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcg_n cg_hi range_hi_b vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcg_hi cg_hi vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* estimated wire loads until the core is drawn
Cwire_gate gate vss_pa 60f
Cwire_dlo dcs_lo vss_pa 20f
Cwire_dhi dcs_hi vss_pa 40f
Cwire_drain drain vss_pa 120f
.ends pa_stage
