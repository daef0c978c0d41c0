* Output stage: cascode class-AB, segmented for the two ranges, drawn folded in eight halves of slices

* One half of a slice: an eighth of every segment, with cascode nodes of its own, because the
* drawn halves stand on either side of the corridor that carries the spines and are not joined.
.subckt pa_half gate drain cg_hi vdd_pa vss_pa
XMcs_lo dcs_lo gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMcs_hi dcs_hi gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMcg_lo drain vdd_pa dcs_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=620 l=0.5 nf=62 ad=89.9 as=92.8 pd=638 ps=658.6
XMcg_hi drain cg_hi dcs_hi vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=310 l=0.5 nf=31 ad=46.4 as=46.4 pd=329.3 ps=329.3
.ends pa_half

.subckt pa_stage gate drain range_hi_b vdd_pa vss_pa

* common-source segments on one gate, 800 um always on and 400 um more in the high range
* About 7.5 uA/um at rest in the high range (gm/ID 15 at tt) and 80 uA/um at the P1dB peak (VGS 1.02 V
* at ss, 85 C). The low segment is the wider one, so the low range needs less gate swing for its current.
* common-gate segments in proportion, 4.96 mm and 2.48 mm: 15 uA/um at the 110 mA peak needs VGS 1.29 V
* at ss, -40 C with the source 0.5 V up, which leaves the CS drain about 0.3 V at 1.62 V
Xhalf1 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf2 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf3 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf4 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf5 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf6 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf7 gate drain cg_hi vdd_pa vss_pa pa_half
Xhalf8 gate drain cg_hi vdd_pa vss_pa pa_half

* CG gates and their undamped 39 pF bypass, switched by thick-oxide devices that span the supply
* Each bypass is split in two halves, one beside each end of the folded stage, where the gate sheets leave it.
XCcg_lo1 vdd_pa vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=70
XCcg_lo2 vdd_pa vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=70
XMcg_p cg_hi range_hi_b vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMcg_n cg_hi range_hi_b vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCcg_hi1 cg_hi vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=70
XCcg_hi2 cg_hi vss_pa sky130_fd_pr__cap_mim_m3_1 w=140 l=70
.ends pa_stage
