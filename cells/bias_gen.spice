* Adaptive bias generator

.subckt bias_gen ibias vref pa_gate vb_drv det rep range_hi range_hi_b vdd_pa vss_pa

* ibias diode and the nfet sink into the pfet diode
* Both are 10 by 1 um, because their match sets every pfet current.
* The IP decouples the ibias pin itself, so that no capacitor at the source is needed.
XMib ibias ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCib ibias vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMsink pd ibias vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pfet mirror, 5 um fingers at 2.5 uA/um, L = 0.5
* An L = 1 row matched better but put 5 pF on pd, whose slow recovery cost 2 MHz of envelope corner.
XMpd pd pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* driver bias: 75 uA, and 25 uA more in the high range
* The low range's driver then draws 1.5 mA, whose saving pays for the low range's faster envelope path
* inside 7 mW, while the high range keeps its 100 uA and its driver's segments as they were.
* The range switches the high part's gate, not its drain, so that both parts see the same drain
* voltage: a switch in the drain cost it 7 % of its current and the high range 0.06 dB of gain.
XMdrv vb_drv pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMdrv_hi vb_drv drv_hi_g vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* its gate to pd in the high range, through an nfet since pd sits near 0.4 V, and to vdd_pa in the low range
XMdrv_on drv_hi_g range_hi pd vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrv_off drv_hi_g range_hi vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quiescent current into the reference: 100 uA, and 75 uA more in the high range
* The low range's 100 uA runs into four times the reference's width (XMref_lo below), so its stage
* current stays near 1 mA while the reference's gm, which sets the envelope path's slower edge,
* is four times what 22 uA gave. In the high range the two give the reference the 216 uA at tt
* (with the pair's rest share) of the former single 9 um finger and 65 um: every finger is now 5 um,
* like the reference's, and the narrow finger had carried less per um.
* The range switches here and in the tail are thick-oxide, because their gates swing across the whole supply.
XMq_lo vref pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMq_hi q_hi pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMq_sw ref_top range_hi_b q_hi vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pair tail: 325 uA, and 650 uA more in the high range (975 uA, as before)
* The low range's tail is what the envelope rows need and no more, since the bias it adds with drive
* only adds to the stage's expansion: with the reference's gm raised four times, 150 uA left a step
* of 0.2 mV at ff_1v98_m40, where the reference's rectification takes back most of it.
XMtail_lo tail pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
XMtail_hi tail_hi pd vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66
XMtail_sw tail range_hi_b tail_hi vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* envelope V-to-I
* The rep side is an eighth of the det side, so at rest it takes little of the tail and the
* quiescent point hardly depends on the pair. As det rises above rep the tail steers into vref.
XMpair_det vss_pa det tail vdd_pa sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMpair_rep vref rep tail vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* reference, 1/40 of the CS width, under a replica of the stage's cascode
* The CS drains sit a CG gate-source drop below the supply and rise with it, and the short CS draws
* more as they do. As a plain diode the reference kept its drain at vref, so from 1.62 to 1.98 V the
* stage's rest current rose by 38 % (ff, 85 C) and the high range rested nearly in class A. XMref_cg
* has its gate on vdd_pa like the stage's CGs, so the reference's drain follows the supply too. It
* runs at a few times the CGs' current density, which puts that drain about 50 mV under the CS
* drains at every supply.
XMref ref_cs vref vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMref_cg ref_top vdd_pa ref_cs vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* fold that closes the reference's diode connection
* The cascode's current, less XMq_hi's share that enters at its top, is copied at half and the copy
* sunk from vref at 7/4, 7/8 in all, so vref settles where XMref carries the whole feed. The pfets
* are low-threshold: a plain pfet diode sits 1.2 V under the supply at ss, -40 C and leaves the
* cascode no headroom.
XMsense ref_top ref_top vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMsense_copy fold ref_top vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMfold fold fold vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMfold_sink vref fold vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* feed to the CS gate
* 3 pF keeps most of the RF off the reference, whose exponential would rectify it and pull vref down
* at high drive, and the 250 ohm feed into it also damps the interstage. The reference and its
* currents are 1.5 times what the schematic alone needed, for the envelope corner that the extracted
* core's wiring takes back. The feed is a wide resistor, so that its body and not its heads sets
* its value.
XCref vref vss_pa sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRb vref pa_gate vss_pa sky130_fd_pr__res_high_po_5p73 l=3

* the low range's reference: 2.5 times XMref's width more, a plain diode switched in through its drain
* It stays a diode, so that the low range keeps the rest current and expansion it had; 2.5 times
* gives the low range at tt about the rest current that three times gave before XMref had its cascode.
* The switch sits in the drain, so its resistance leaves the segment's gm whole; off, the segment's
* own channel holds its drain at vss_pa. It is thick-oxide because its gate spans the supply.
XMref_lo ref_lo vref vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMref_sw vref range_hi_b ref_lo vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* range inverter, thick-oxide because it spans the whole supply
XMinv_p range_hi_b range_hi vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinv_n range_hi_b range_hi vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_gen
