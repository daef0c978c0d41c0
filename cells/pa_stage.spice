* Output stage: cascode class-AB, segmented for the two ranges

.subckt pa_stage gate drain range_hi_b vdd_pa vss_pa

* common-source segments on one gate, 800 um always on and 400 um more in the high range
* About 7.5 uA/um at rest in the high range (gm/ID 15 at tt) and 80 uA/um at the P1dB peak (VGS 1.02 V
* at ss, 85 C). The low segment is the wider one, so the low range needs less gate swing for its current.
XMcs_lo dcs_lo gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.4 pd=846.4 ps=857
XMcs_hi dcs_hi gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* common-gate segments in proportion, 4.96 mm and 2.48 mm: 15 uA/um at the 110 mA peak needs VGS 1.29 V
* at ss, -40 C with the source 0.5 V up, which leaves the CS drain about 0.3 V at 1.62 V
* The kit bins nfet_g5v0d10v5 up to 1 mm, so the rows are split into 620 um devices.
XMcg_lo1 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo2 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo3 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo4 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo5 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo6 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo7 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_lo8 drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi1 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi2 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi3 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi4 drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6

* CG gates and their undamped 39 pF bypass, switched by thick-oxide devices that span the supply
XCcg_lo vdd_pa vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XMcg_p cg_hi range_hi_b vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMcg_n cg_hi range_hi_b vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCcg_hi cg_hi vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=140
.ends pa_stage
