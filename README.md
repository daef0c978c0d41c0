# oshtide-relay

oshtide-relay is a 1.95 GHz linear power-amplifier driver for the uplink transmitter of a fixed multi-hop relay node, on SKY130. A pin selects one of two ranges. The high range drives the relay-to-base-station hop (12 dBm output P1dB or more), and the low range serves the short user-to-relay hop at a few milliwatts of supply power.

A common-source driver with a resistive 50 ohm input match feeds a cascode class-AB output stage (nfet_01v8 common-source under a g5v0d10v5 common-gate whose gate sits at the supply). The output stage is linearized by adaptive bias. A source-follower detector at the stage's gate senses the drive, and a pair steers an envelope-proportional current into the reference of the stage's bias mirror, so the class-AB bias rises with signal level. Both stages are split into segments, and the range pin switches the segments' cascodes. The coils are lumped (Q = 10) and off the core.

The low range meets every row of the specification, but on its 7 mW it rests deep in class AB and is not linear: on the model its ACLR is 26 to 33 dB at 3 dB below its P1dB and 19 to 22 dB at -1 dBm average output, against the 33 dB of the project's own rows, which stay listed in `signoff/pending` with the analysis in the design notes.

At every sign-off corner the IP is unconditionally stable from 0.01 to 20 GHz, also with each ground bondwire 30 % shorter or longer, although over mismatch 3 of 20 samples at ff_1v98_m40 with the longer bondwires reach only 0.994 (listed in `signoff/pending`). Above 10 GHz the output stage's gate current returns through both stages' ground bondwires, which makes the driver's load inductive, so a damper (60 ohm and 0.14 pF to vss_drv) sits on the interstage and the high driver switch has 50 ohm in its gate. A 20 kohm resistor holds rfout at ground for DC.

```
 rfin ─ Cin ─┬─ driver (CS, lo/hi segments) ─┬─ Lint ─ vdd_drv
             │                               Cc, Rg 25 ohm, damper
      Rmatch 50 ohm                          │
      to vb_drv (decoupled)              pa_gate ──── output stage ──── drain ─┬─ Lch ─ vdd_pa
                                          │   ▲       CS nfet_01v8,            │
                                     Cdet │   │ Rb    CG g5v0d10v5            Cblk ─ Lm ─┬─ rfout
                                          ▼   │                                          Cm
                                  env_detector ─► bias_gen ◄─ ibias, range_hi            │
                                                                                        vss_pa
```

The driver returns to vss_drv and everything else to vss_pa, each through its own pair of 1 nH bondwires.

A Verilog-A model of each range (`model/oshtide_pa.va`, compiled by OpenVAF) carries the AM-AM and AM-PM of the transistors and the memory of the adaptive bias. The model bench fits it at every corner to the transistors of that corner, checks it at five drive levels that it leaves out of the fit, and finds the ACLR from a QPSK record. The datasheet (`doc/datasheet.rst`) gives the IP's pins, conditions and results for a designer who uses it.

## Results

Every figure in this section comes from `signoff run signoff/oshtide.toml` at commit 15c2c36 (run outside CI on the machine of the CI runs), taken from its `build/signoff/oshtide/spec/values.csv` and the benches' logs; the clean-clone CI run named under "Run time" gave the same values. The core (output stage, detector and bias generator) is simulated as its merged extracted netlist, and the driver, the coils and the interstage as schematics. signoff's own table calls these rows "schematic", because the driver and the coils have no layout. The model rows are judged on the Verilog-A model, fitted at each corner to those transistors. The same runs' envelope corner equals `core_env_corner` of `signoff/pa_core.toml`, which signoff labels as layout. Rows marked "own" are the project's, not the specification's.

| Figure | Limit | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 | Status |
|---|---|---|---|---|---|---|---|
| High-range gain at 1.95 GHz | at least 15 dB | 21.0 dB | 20.2 dB | 18.5 dB | 26.7 dB | 16.5 dB | met |
| High-range output P1dB | at least 12 dBm | 14.56 dBm | 13.92 dBm | 12.82 dBm | 13.34 dBm | 12.76 dBm | met |
| High-range PAE at P1dB | at least 20 % | 28.9 % | 31.2 % | 25.3 % | 25.3 % | 24.9 % | met |
| Low-range output P1dB | at least 2 dBm | 13.2 dBm | 11.0 dBm | 6.3 dBm | 15.5 dBm | 4.9 dBm | met |
| Low-range quiescent power, 20 mismatch samples | at most 7 mW | 5.28 to 6.03 mW | | | | | met |
| mu, high range, 0.1 to 10 GHz | above 1.001 | 1.0505 | 1.0577 | 1.0576 | 1.0439 | 1.0576 | met |
| mu, low range, 0.1 to 10 GHz | above 1.001 | 1.0504 | 1.0577 | 1.0576 | 1.0438 | 1.0575 | met |
| mu, both ranges, 0.01 to 20 GHz (own) | above 1.001 | 1.0057 | 1.0054 | 1.0051 | 1.0065 | 1.0051 | met |
| mu, both ranges, 0.01 to 20 GHz, ground bondwires 0.7 and 1.3 nH (own) | above 1.001 | 1.0057 | 1.0054 | 1.0051 | 1.0065 | 1.0051 | met |
| Ring-down after a kick at rfin (own) | at least 40 dB | 104 dB | 99 dB | 108 dB | 101 dB | 107 dB | met |
| ACLR at 5 MHz, high range, on the model | at least 33 dB | 34.6 dB | 36.0 dB | 38.0 dB | 34.9 dB | 36.6 dB | met |
| ACLR at 5 MHz, low range, 3 dB below its P1dB, on the model (own) | at least 33 dB | 26.0 dB | 26.5 dB | 26.4 dB | 32.6 dB | 26.3 dB | missed, listed |
| ACLR at 5 MHz, low range, -1 dBm average output, on the model (own) | at least 33 dB | 18.9 dB | 19.4 dB | 21.4 dB | 22.0 dB | 22.5 dB | missed, listed |
| Envelope path corner at pa_gate, high range | above 20.01 MHz | 29.8 MHz | 25.7 MHz | 25.0 MHz | 33.6 MHz | 25.0 MHz | met |
| Envelope step overshoot, high range | at most 10 % | 0.0053 % | 0.027 % | 0.11 % | 0.0013 % | 0.012 % | met |
| Envelope path corner at pa_gate, low range | above 20.01 MHz | 33.7 MHz | 32.9 MHz | 26.6 MHz | 47.7 MHz | 25.7 MHz | met |
| Envelope step overshoot, low range | at most 10 % | 1.3 % | 0.58 % | 0.41 % | 6.4 % | 0.43 % | met |
| Whole IP, high-range gain in the top transient | at least 15 dB | 21.6 dB | | | | | met |
| Whole IP, settling after a range-pin edge | at most 1000 ns | 88 ns | 141 ns | 141 ns | 55 ns | 145 ns | met |
| Model against transistors, high range, output power | at most 0.5 dB | 0.05 dB | 0.03 dB | 0.02 dB | 0.05 dB | 0.05 dB | met |
| Model against transistors, high range, phase | at most 3 deg | 0.59 deg | 0.93 deg | 0.59 deg | 0.53 deg | 0.58 deg | met |
| Model against transistors, low range, output power | at most 0.5 dB | 0.07 dB | 0.09 dB | 0.08 dB | 0.12 dB | 0.08 dB | met |
| Model against transistors, low range, phase | at most 3 deg | 0.91 deg | 0.18 deg | 0.24 deg | 0.67 deg | 0.28 deg | met |
| High-range PAE at 6 dB back-off (stretch) | at least 10 % | 14.1 % | 15.0 % | 11.3 % | 10.7 % | 11.2 % | met |

The wide mu rows find their least value at 10 MHz, where the IP is passive and nearly lossless, so mu is about one over abs(S22) and a 20 kohm bleed on rfout sets it. Above 0.1 GHz the same records give 1.032 or more in every case, the least at 11.2 GHz at ff_1v98_m40 with the bondwires at 1.3 nH. The kick bench drives a 20 ps pulse into rfin from the 50 ohm source and reads how far the ringing at rfout has fallen between 1.2 to 4 ns and 16 to 21 ns after it.

A run of 300 mismatch samples at tt outside CI (commit 15c2c36) gives a low-range quiescent power of 5.72 mW mean and 0.221 mW sigma, so the mean plus three sigma is 6.38 mW. Over 20 mismatch samples of sparam and sparam_pkg at ff_1v98_m40, fs_1v62_85 and ss_1v62_85 (the circuit of commit 4fb089b, outside CI), the in-band mu_hi stays at 1.0438 or more, the high-range gain has a sigma of 0.6 dB and its least sample is 15.19 dB at fs_1v62_85, and three samples at ff_1v98_m40 with the ground bondwires at 1.3 nH reach only 0.994, which is listed in `signoff/pending`. Rerun after the low range's rework (commit ca630d1), the same 20 samples give 0.993 at worst there (at 11.7 GHz), 1.0438 or more in the band, and a least high-range gain of 15.62 dB at fs_1v62_85. The design notes give these runs, the comparison with Magic's unmerged netlist, and the seventeen corner crossings run by `make crossings`.

The low range rests deep in class AB on its 7 mW, and the common-gate rows sized for the high range's 110 mA peak put its cascode node's corner below 1 GHz at the low range's rest current. Its small-signal gain is therefore low, and its gain expands and its phase turns as the drive raises the common gate's gm; the design notes ("The low range") work the chain at each corner and record three attempts to linearize it inside the budget. The table gives S21 from the sparam bench, the gain of drive_lo's first step (-16 dBm available), the expansion from there to the peak gain (the gain at P1dB plus 1 dB), the phase turn from the first step to P1dB, the available input power at P1dB, the PAE at P1dB and the model's ACLR.

| Low range | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 |
|---|---|---|---|---|---|
| S21 at 1.95 GHz | -13.0 dB | -14.6 dB | -18.7 dB | -3.4 dB | -19.9 dB |
| Gain at -16 dBm in | -11.4 dB | -11.9 dB | -17.3 dB | -0.4 dB | -18.7 dB |
| Expansion up to the peak gain | 18.0 dB | 17.7 dB | 16.6 dB | 10.8 dB | 16.3 dB |
| Phase turn up to P1dB (AM-PM) | 82 deg | 88 deg | 98 deg | 46 deg | 98 deg |
| Input power at P1dB | 7.6 dBm | 6.2 dBm | 8.1 dBm | 6.1 dBm | 8.4 dBm |
| PAE at P1dB | 20.3 % | 16.2 % | -6.1 % | 29.6 % | -12.3 % |
| ACLR, 3 dB below P1dB and at -1 dBm out | 26.0 and 18.9 dB | 26.5 and 19.4 dB | 26.4 and 21.4 dB | 32.6 and 22.0 dB | 26.3 and 22.5 dB |

The drive benches print figures that no row holds. At the high range's P1dB the whole IP draws 54 mA at tt and 43 to 48 mA at the other corners, and the output network loses 1.68 to 1.82 dB. Both also print stress_max_v, the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive (which ends about 10 dB past P1dB), and a `stress_worst` line naming the device, the pair and the instant. Extracted devices are named by Magic's numbers, so the table names them by what they are.

| Bench | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 | Worst device |
|---|---|---|---|---|---|---|
| drive_hi | 1.83 V | 1.65 V | 1.64 V | 2.014 V | 1.64 V | the envelope pair's det side, body to source, which spans the rails |
| drive_lo | 3.54 V | 3.75 V | 3.88 V | 3.17 V | 3.86 V | driver input transistors, gate to source (Mlo) or gate to drain (Mhi) |

The goal is 1.98 V. At ff_1v98_m40 the supply itself is 1.98 V and its on-chip bounce just after a drive step takes the devices that span the rails to 2.014 V; three attempts at more decoupling brought it to 1.992 V at best. At the crossings the high range reaches 2.017 V (fs_1v98_m40_rctyp). In the low range the last step drives the input pin at +19.1 dBm, 10 dB past the range's largest input P1dB (8.4 dBm at fs_1v62_85), which swings the driver's gate by 2.8 V by itself. Step by step it stays at or below 1.98 V up to +8.3 dBm in at the slow corners and +11.0 dBm at tt, just past P1dB, while at ff_1v98_m40 the supply's own bounce puts 1.98 to 2.02 V on the devices that span the rails at every step. Both are listed in `signoff/pending`, and the design notes give the reasons.

![Output power, gain and PAE of both ranges at tt](doc/drive_tt.png)

The plot is drawn by doc/plot_drive.py (`make plots` redraws it) from the stepped-drive records of `make plots` run on the circuit and layout of commit 15c2c36. The datasheet holds the same curves at fs_1v62_85, the S-parameters, and the model's AM-AM, AM-PM, step response and ACLR spectrum.

With the core extracted with resistance as well (`make rc` at commit 431f3e7, before the exact netlist and the stability fixes), the high range missed its P1dB row at ss_1v62_85 (11.74 dBm; PAE 20.71 % was met); see "Resistance" below. It has not been rerun on the present circuit.

Every open item, with its reason, is in `signoff/pending`, which CI prints: the low range's two ACLR rows of the project's own, with the analysis and the three attempts, the two stress figures above, with the attempts made on the high range's, the long-bondwire stability over mismatch, the model's ACLR against the transistors, the figures with resistance extracted and the driver's layout. Every row of the specification is met.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole IP at the typical corner side by side on the machine's cores (`signoff sim ... --corner tt -j N`) and prints its figures |
| `make test` | builds the sizing tables, draws and extracts the core, runs pytest and `signoff run` on every configuration in `signoff/`; this is what CI calls |
| `make plots` | reruns sparam and both drive benches at tt and fs_1v62_85 and the model bench at tt, and redraws the datasheet's plots |
| `make model` | compiles the Verilog-A model into `build/model/oshtide_pa.osdi` with OpenVAF |
| `make model-plots` | reruns the model bench at tt and redraws its three plots |
| `make datasheet-table RUN="CI run of commit abc1234"` | writes the datasheet's table of sign-off rows from `build/signoff/oshtide/spec/values.csv` |
| `make crossings` | runs six benches once at seventeen corner crossings outside the sign-off corners, on the extracted core (see the design notes); not part of CI |
| `make unmerged` | sparam and drive_hi at the five corners, and 20 mismatch samples of sparam and idle at tt, on Magic's unmerged netlist of the core and on the merged one (about 20 minutes); not part of CI |
| `make standby` | supply power with ibias at 0 at the five sign-off corners; not part of CI |
| `make qpsk` | the model bench at tt, then a QPSK record of 96 chips on the whole IP's transistors in each range at the level where the model printed its ACLR, beside the model on the same record (about 30 minutes); not part of CI |
| `make rc` | drive_hi at ss_1v62_m40 and ss_1v62_85 with the core extracted with resistance as well, unmerged (one to two hours); not part of CI |
| `make gds` | draws the core into `build/gds/pa_core.gds` (layout/pa_core.py) |
| `make layout-plot` | redraws doc/layout.png from the drawn core |
| `make extract` | extracts the drawn core with Magic (`signoff extract`) and merges its parallel fingers into `build/extracted/pa_core_merged.spice` |
| `make tables` | sweeps nfet_01v8 and nfet_g5v0d10v5 in ngspice and writes gm/ID tables under `build/gmid/` |
| `python3 design/gmid.py query nfet_01v8 --l 0.15 --id-per-um 20 --corner tt` | one row of the tables, with gm2 and gm3 (the second and third Taylor coefficients of the drain current); `build/gmid/thresholds.csv` gives where each table's gm3 changes sign |

The project needs these tools on the machine: ngspice (45), OpenVAF, the SKY130 PDK under `$PDK_ROOT`, GNU make, patch, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest and gdstk, pinned in `requirements.txt`) are installed by `make` into `.venv`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC coupled |
| rfout | output | RF output, 50 ohm, AC coupled |
| vdd_drv, vdd_pa | supply | 1.62 to 1.98 V, each pin with its own bondwire |
| vss_drv, vss_pa | ground | each through a pair of parallel 1 nH bondwires |
| ibias | input | 50 uA reference current into a diode-connected nfet; 0 turns the IP off |
| range_hi | input | CMOS level, 1 selects the high range |

With ibias at 0 no bias branch draws current. The testbench's 1 Mohm across the reference source still pushes 1.25 uA into the pin, which the mirrors scale up, so `make standby` reads 0.23 mW at tt and 0.11 to 0.31 mW over the five corners.

## Drawn core

The core (`pa_core`: output stage, envelope detector and adaptive bias) is drawn by `layout/pa_core.py` and checked by `signoff run signoff/pa_core.toml`. The cell is 748 by 195 um.

![Plan view of the drawn core](doc/layout.png)

The picture is drawn by `make layout-plot` (doc/plot_layout.py) from build/gds/pa_core.gds.

### Output stage

The output stage is one slice, 591 um long. From south to north it holds the vss strap, the CS gate bus, the CS row, a substrate tie row, the CG row, the drain's met5 bar over the CG gate sheet, and the two 140 um bypass MIMs with the drain exit between them. The CS fingers sit in 30 clusters of eight, each centred under its own 19.6 um of CG row, so that the current runs straight up from a cluster into its share of CG fingers. The reference diode's six fingers sit as three pairs inside the CS clusters at a sixth, a half and five sixths of the row, so they run at the stage's temperature.

We keep the RF nets apart in plan, because most of the first extraction's coupling came from metal of one net lying over or beside metal of another.

- Inside the rows every source and drain strip has li over the whole finger, but met1 only over one part of it. CS sources carry met1 over the lower 3.5 um and CS drains over the upper 3.5 um. CG sources carry it over the lower 5.5 um and CG drains from 4.5 um up, so the two kinds of met1 face each other over 1 um only. The rest of each strip carries its current on li (12.8 ohm/sq). At the 110 mA peak that drops up to 23 mV at the far end of a CG strip (7 mV averaged over the finger) and up to 15 mV on a CS strip.
- The CS drains rise on narrow met2 fingers to a met2 bar between the rows, and narrow met2 fingers rise from that bar onto the CG source strips. Neither the bar nor the fingers lie over a CG drain strip, and no met3 or higher is used on these nets.
- The CG drains climb on a met2 and met3 comb into a met4 plate over the drain half of the CG row only. The met5 bar sits above it and carries on north over the CG gate sheet (an AC ground), never over the CS drains or CG sources.
- The CS gate bus is met1, with met2 and met3 inset inside its edges and the met3 widened down toward the reference track. pa_gate reaches the bus's left end on a met3 and met4 plate and crosses the vss band on met4. The CS sources stack up to met5 over each cluster, and met5 alone crosses the bus to the vss strap, at the clusters only. No other supply metal lies over the bus.
- The ties between the clusters carry met1 and join the clusters' outer source strips, so the bodies reach the vss strap through the source stacks. The tie row between the rows carries met1 from gap to gap and keeps to li under the clusters, so that no met1 on vss lies under the CS-drain metal.

The CG gates are joined by a met1 sheet north of the CG row, which is stacked up to met4 along its far edge (clear of the drain exit) and continues on met4 into the MIM top plates. The MIM bottom plates reach the vss strap through met3 bands outside the tie ring.

### Quiet group

The detector and the bias generator form a quiet group to the left of the stage, beside the end where the CS gate bus is fed, with its own tie ring. It holds the divider resistors, an nfet row and two pfet rows, and the MIMs. The nfet row holds the follower and its replica in pairs of fingers (ABBA ABBA, with a dummy at each end whose gate and outer side are on vss_pa), the sinks, the ibias diode, the pd sink, the divider's foot switch, the low range's reference segment, and the thick-oxide nfets of the inverter, the cg_hi switch, the driver bias's gate switch and the reference segment's switch. The first pfet row is the mirror with a dummy at each end (XMtail_hi is split into two islands, so that every finger lies within 15 um of a well tie). The second pfet row holds the pair (the rep side between the two halves of the det side, a dummy at each end) in the mirror's thin-oxide well, and the thick-oxide range switches, the driver bias's gate pull-up, the inverter's pfet and the cg_hi switch's pfet in an n-well of their own under hvi, 2 um clear of the thin one. The five MIMs (XCvfb, XChold, XCrep, XCref and XCib) share one vss plate above the rows. The group's nets meet each other and the stage on a column of met3 tracks between the group and the stage. Rb and Cdet sit at the foot of that column, a few um from where the CS gate bus leaves the stage.

| Port | Metal | Place |
|---|---|---|
| drain | met5 | upper edge, centre of the stage, on the drain exit |
| vss_pa | met5 | lower edge, centre of the stage, on the vss strap |
| vdd_pa | met4 | upper edge of the low-range CG MIM's top plate |
| pa_gate, ibias, range_hi, range_hi_b, vb_drv | met3 | lower edge, on their tracks between the quiet group and the stage |

### Straps

The straps are sized for the 110 mA peak at P1dB. The drops below, of the straps alone, are printed by `python3 -m layout.strap_drop` from the script's dimensions. They run from the label to the farthest finger, with the current spread evenly along the row and 0.125, 0.047, 0.047 and 0.0285 ohm/sq for met2 to met5.

| Strap | Metal | Peak drop |
|---|---|---|
| drain | met4 over the CG drain half (3.2 um) and 13.2 um of met5 from there over the CG gate sheet, fed at the centre by a 60 um exit of met4 and met5 | 17.1 mV (12.4 along the bar, 4.7 in the exit) |
| vss_pa | 13.5 um of met5 with met2 to met4 of the tie ring, fed at the centre of the lower edge, and a met5 crossing at each cluster | 14.4 mV |

### Resistance

`make rc` (outside CI) runs drive_hi at the two slow corners with the core extracted with resistance as well, unmerged. Its run at commit 2d20d20, whose circuit and layout are those of the CI run of commit 845c7b5, gives:

| Figure | ss_1v62_m40, capacitance only | ss_1v62_m40, with resistance | ss_1v62_85, capacitance only | ss_1v62_85, with resistance |
|---|---|---|---|---|
| High-range P1dB (at least 12 dBm) | 13.82 dBm | 12.47 dBm | 12.68 dBm | 11.07 dBm, missed |
| High-range PAE at P1dB (at least 20 %) | 30.9 % | 23.7 % | 24.7 % | 18.1 %, missed |
| Small-signal gain of the stepped drive | 20.8 dB | 18.3 dB | 19.2 dB | 17.0 dB |

The extracted resistance from the pins to the farthest fingers gives 60 mV on vss_pa and 77 mV on the drain at the 110 mA peak, against the 14 and 17 mV of the straps alone in the table above. Most of the lost gain comes from the body ties, which are drawn on li only and reach metal only at the tie ring's sides (about 15 ohm to the stage's bodies), and the rest from the CS gate bus, which is fed from one end (about 22 ohm to the CS gates). The design notes give the runs that found this. The body ties now run on metal and the gate bus is wider (commit 95412b3); with the final circuit, `make rc` at commit 431f3e7 gives 11.74 dBm and 20.71 % at ss_1v62_85, and 12.96 dBm and 26.26 % at ss_1v62_m40, so PAE is met and P1dB at ss_1v62_85 stays listed in `signoff/pending` with the drops.

`python3 -m layout.ir_drop NETLIST --net drain --current 0.110` solves one net of such a netlist for its DC drop at the given peak current, shared by width among the drain or source terminals on the net (`--source-of pa_gate` keeps the CS fingers alone for vss_pa). With Magic's `.res.ext` of the same extraction as `--coordinates` and the device rows as `--rows 20:25,28:38`, it places the worst terminal and shares the drop among contacts and vias, fingers and straps.

### Checks

The results below are from the clean-clone CI run of commit c41ec9b (`signoff run signoff/pa_core.toml`, which ends SIGNOFF PASS). Its checks took 37 s (DRC), 20 s (LVS), 18 s (extraction), 31 s (the core_envelope bench at five corners) and 19 s (the two planted faults).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS, Magic and netgen | match (55 devices and 8 ports) |
| `signoff extract -D merged= signoff/pa_core.toml pa_core` | 1,202 devices (1,189 MOS fingers, the four shorted pfet dummies among them, and 13 MIMs and resistors) and 190 wiring capacitors |
| core_env_corner, the envelope corner at pa_gate with the core extracted | 29.8 MHz at tt, 24.96 MHz at fs_1v62_85 (least), 20.01 MHz the limit |
| planted fault `tests/faults/cs_drain_bar_shorted.patch` (the CS drain bar drawn once for both ranges) | caught by LVS |
| planted fault `tests/faults/cg_bypass_missing.patch` (the high-range CG bypass MIM placed from the wrong edge) | caught by LVS |

### Extracted loads

The table sums every capacitor of the extracted netlist that touches the net (`python3 layout/netcap.py build/extracted/pa_core.spice NET` after `make extract`; the CS drains are named xstage_dcs_lo and xstage_dcs_hi there). The present core's column is from the CI run of commit 3a4817e, and the first drawn core is the layout before the rows and straps were rearranged for these loads.

| Net | Estimated in the schematic | First drawn core | Present core |
|---|---|---|---|
| pa_gate, total | 60 fF | 340 fF | 292 fF (244 fF of it to vss_pa) |
| drain to the CS drains | | 1,193 fF | 420 fF |
| drain, all else | 120 fF | 708 fF | 655 fF (345 fF to vdd_pa, 179 fF to cg_hi, 131 fF to vss_pa) |
| dcs_lo, total | 30 fF | 1,382 fF | 643 fF |
| dcs_hi, total | 30 fF | 693 fF | 322 fF |
| vref, total | none | 287 fF | 336 fF |

Most of what is left sits in the fingers themselves and cannot be moved by the straps. Magic puts about 34 aF per um of finger length between two li strips 0.62 um apart, and a 40-finger CG test row, extracted alone with met1 only at its strip ends, gives 43 aF per um of width between source and drain and 32 aF per um from each strip to the gate. Over the 7.44 mm of CG that is about 320 fF from the drain to the CS drains, and about 240 fF from each of the two to the CG gates, before any strap is drawn. The same holds for pa_gate, whose 1.2 mm of CS fingers, poly bars and 591 um bus give about 170 fF.

An li strip over every CG gate, tied to the gate, would shield the drain from the CG sources. Drawn and extracted, it brought the drain-to-CS-drain coupling to 141 fF but raised the drain's other load to 1.15 pF and dcs_lo to 776 fF, so it is not used.

### Simulated netlist

Magic's netlist has one MOS device for every finger, which would make the whole-IP benches far slower than the schematic. `make extract` therefore runs `signoff extract` and then `python3 -m layout.merge_fingers`, which writes `build/extracted/pa_core_merged.spice`. Fingers with the same model, W, L and nf on the same four nets (drain and source either way round) become one finger written with m and the kit's mult set to their count, and the mean of their junction areas and perimeters. Capacitors, MIMs, resistors, the subcircuit header and its ports are copied unchanged. m keeps every finger's own body network: the kit's nfet cards put five 50 ohm body resistors on every instance, and ngspice does not scale them with nf, so a device written with nf = 496 reached its body through about 31 ohm and read the gain 0.5 to 0.8 dB low. mult scales the kit's mismatch with the whole width. `make unmerged` (outside CI, at commit 4fb089b, before the low range's rework) ran sparam and drive_hi on both netlists at the five corners, and they agreed to the last printed digit.

At commit 15c2c36 (`make extract`):

| Netlist | MOS devices | MIMs and resistors | Wiring capacitors |
|---|---|---|---|
| Schematic (pa_stage, env_detector, bias_gen) | 42 | 13 | none |
| Magic's extraction | 1,189 | 13 | 190 (7.46 pF) |
| Merged | 34 | 13 | 190 (7.46 pF) |

The merged netlist holds fewer devices than the schematic because the twelve CG devices become two. The four shorted pfet dummies, which the schematic leaves out, become two.

Both configurations give this file as `extracted` for pa_core, so every row is judged on it, with the driver, the coils and the interstage as schematics. signoff matches it against the schematic in netgen and checks that it keeps at least half of Magic's wiring capacitance. The merge step is not run by signoff, so `make test` runs `make extract` first. Once `extracted` is set, `signoff extract` writes that netlist instead of Magic's, so `make extract` clears it with `-D merged=`. The benches probe only nets of the top level (pa_gate, drain), which the schematic and the extracted netlist share.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `driver`, `pa_stage`, `env_detector`, `bias_gen`, `pa_core` (the three core blocks), `coil` and the top `oshtide` |
| `benches/` | ngspice decks: `sparam`, `sparam_pkg`, `kick`, `drive_hi`, `drive_lo`, `idle`, `envelope`, `envelope_lo`, `top`, the fixture they share, and the deck templates of the model bench (`model_*.sp`) and of `make qpsk` (`qpsk_tran.sp`) |
| `model/` | the Verilog-A model `oshtide_pa.va`, its fit, the QPSK record, the model bench (`python3 -m model.bench`, run by signoff) and the QPSK record on the transistors (`transistor_qpsk.py`, run by `make qpsk`) |
| `meas/` | measurement code run after each deck: P1dB and PAE, thin-oxide stress, mu, kick ring-down, envelope fit, settling, quiescent power, ACLR |
| `design/` | `gmid.py`, the sizing tables, `crossings.toml` (the corner crossings run by `make crossings`), `unmerged.toml` (`make unmerged`), `rc.toml` (`make rc`), `standby.toml` (`make standby`) and `qpsk.toml` (`make qpsk`) |
| `layout/` | `pa_core.py`, the gdstk script that draws the core, `merge_fingers.py`, which merges the fingers of its extracted netlist, `netcap.py`, which sums an extracted netlist's capacitance per net, `strap_drop.py`, which gives the straps' peak drops, and `ir_drop.py`, which solves a net of the netlist extracted with resistance for its DC drop |
| `signoff/` | the locked limits, the configurations (`oshtide.toml` for the whole IP, `pa_core.toml` for the drawn core) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated table (`datasheet_table.py`), the design review, the design notes, and the plots with their generators (`plot_drive.py`, `plot_sparam.py`, `plot_model.py`, `plot_layout.py`) |

## Run time

CPU time of each bench at tt, taken by rerunning with ngspice alone, with signoff's start-up settings, the run.sp that the CI run of commit 31cae99 wrote (one ngspice thread, the core extracted and merged, with other simulations running beside). The model bench's time is that of its command (`python3 -m model.bench`, with `/usr/bin/time`) rerun in a copy of its run folder from the CI run of commit 3a4817e. A `signoff sim` call adds 30 to 60 s in which signoff extracts the core and matches the merged netlist, and each post script takes 1 to 2 s.

| Bench | CPU time |
|---|---|
| sparam (0.1 to 10 GHz and 0.01 to 20 GHz, both ranges) | 0.5 s |
| sparam_pkg | 0.6 s |
| kick | 2.0 s |
| drive_hi | 17 s |
| drive_lo | 19 s |
| idle (one mismatch sample of the 20) | 0.8 s |
| envelope | 9.1 s |
| envelope_lo | 16 s |
| core_envelope (signoff/pa_core.toml, CI run of commit 845c7b5) | 16 s |
| top | 88 s |
| model (six transistor runs, both ranges side by side, and five runs of the model) | 303 s (172 s of wall time) |

Before the finger merge, the envelope bench took about 890 s on Magic's netlist of the first drawn core against 15 s on the merged one, and gave an envelope corner within 1 % of it.

The latest clean-clone CI run, of commit ec2e427 (`bash .ci/run` on a fresh clone with an empty home folder, the venv built from nothing, no other job on this project's 8-core machine), passed in 14 min 46 s of wall time, 292 tests. `signoff run signoff/oshtide.toml` ended SIGNOFF OPEN (25 of 27 rows; the low range's two ACLR rows of the project's own open and listed; 298 s) with all three planted faults caught (490 s), and `signoff run signoff/pa_core.toml` ended SIGNOFF PASS. Its values.csv equals that of `signoff run` at commit 15c2c36, from which the figures above are taken. The commit after it adds only a design note.
