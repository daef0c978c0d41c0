# oshtide-relay

oshtide-relay is a 1.95 GHz linear power-amplifier driver for the uplink transmitter of a fixed multi-hop relay node, on SKY130. A pin selects one of two ranges. The high range drives the relay-to-base-station hop (12 dBm output P1dB or more), and the low range serves the short user-to-relay hop at a few milliwatts of supply power.

A common-source driver with a resistive 50 ohm input match feeds a cascode class-AB output stage (nfet_01v8 common-source under a g5v0d10v5 common-gate whose gate sits at the supply). The output stage is linearized by adaptive bias. A source-follower detector at the stage's gate senses the drive, and a pair steers an envelope-proportional current into the reference of the stage's bias mirror, so the class-AB bias rises with signal level. Both stages are split into segments, and the range pin switches the segments' cascodes. The coils are lumped (Q = 10) and off the core.

```
 rfin ─ Cin ─┬─ driver (CS, lo/hi segments) ─┬─ Lint ─ vdd_drv
             │                               Cc, Rg
      Rmatch 50 ohm                          │
      to vb_drv (decoupled)              pa_gate ──── output stage ──── drain ─┬─ Lch ─ vdd_pa
                                          │   ▲       CS nfet_01v8,            │
                                     Cdet │   │ Rb    CG g5v0d10v5            Cblk ─ Lm ─┬─ rfout
                                          ▼   │                                          Cm
                                  env_detector ─► bias_gen ◄─ ibias, range_hi            │
                                                                                        vss_pa
```

The driver returns to vss_drv and everything else to vss_pa, each through its own pair of 1 nH bondwires.

## Results

Every figure below is from the schematic, with estimated wire loads on the core's nets, taken from `signoff run signoff/oshtide.toml` before the core was drawn (its `build/signoff/oshtide/spec/values.csv`). The drawn core has replaced those loads, and every row now runs on its extracted netlist, where three locked rows miss (see Figures on the extracted core). The worst corner is the least favourable of tt, ss_1v62_m40, ss_1v62_85 and ff_1v98_m40.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| High-range gain at 1.95 GHz | at least 15 dB | 22.2 dB | 19.6 dB (ss_1v62_85) | met |
| High-range output P1dB | at least 12 dBm | 14.8 dBm | 12.6 dBm (ss_1v62_85) | met |
| High-range PAE at P1dB | at least 20 % | 33.2 % | 27.9 % (ss_1v62_85) | met |
| Low-range output P1dB | at least 2 dBm | 11.0 dBm | 3.2 dBm (ss_1v62_85) | met |
| Low-range quiescent power, 20 mismatch samples | at most 7 mW | 5.57 to 6.80 mW | (tt only) | met |
| mu, high range, 0.1 to 10 GHz | above 1.001 | 1.0091 | 1.0081 (ss_1v62_m40) | met |
| mu, low range, 0.1 to 10 GHz | above 1.001 | 1.0048 | 1.0033 (ff_1v98_m40) | met |
| Envelope path corner at pa_gate | above 20.01 MHz | 35.0 MHz | 20.7 MHz (ss_1v62_85) | met |
| Envelope step overshoot | at most 10 % | 2.8 % | 9.6 % (ff_1v98_m40) | met |
| Whole IP, high-range gain in the top transient | at least 15 dB | 23.7 dB | (tt only) | met |
| Whole IP, settling after a range-pin edge | at most 1000 ns | 60 ns | 70 ns (ss_1v62_m40) | met |
| High-range PAE at 6 dB back-off (stretch) | at least 10 % | 15.3 % | 11.7 % (ss_1v62_85) | met |
| ACLR at 5 MHz and the model's agreement | see the limits | | | model not built, pending |

The drive benches also print figures that no row holds. At the high range's P1dB the whole IP draws 50 mA at tt and 40 mA at ss_1v62_85, and the output network loses 1.04 to 1.28 dB over the corners.

Each drive bench also prints stress_max_v, the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive (which ends about 10 dB past P1dB), and a `stress_worst` line that names the device, the pair and the instant. The figure is above the 1.98 V that thin oxide takes at every sign-off corner, and the circuit has not been changed for it yet.

| Bench | Worst device | tt | ff_1v98_m40 | Least over the corners |
|---|---|---|---|---|
| drive_hi | driver switch-gate inverter, Msw_n drain to source | 2.35 V | 2.58 V | 2.02 V (ss_1v62_m40) |
| drive_lo | driver bias pfet Mdrv in bias_gen, source to drain | 2.83 V | 3.26 V | 2.36 V (fs_1v62_85) |

In the high range the switch gate sw_hi should sit at vdd_drv, but the thick switch's gate capacitance couples the interstage swing into it and the small inverter cannot hold it (1.07 to 2.41 V at tt). In the low range the input swing reaches vb_drv through the 50 ohm match and pulls it to -0.9 V at the last step.

![Output power, gain and PAE of both ranges at tt](doc/drive_tt.png)

The plot is drawn by `make plots` (doc/plot_drive.py) from the stepped-drive records of `signoff sim signoff/oshtide.toml drive_hi drive_lo --corner tt` on the schematic. The low range rests deep in class AB, so its gain expands by about 8 dB before it compresses.

Every open item, with its reason, is in `signoff/pending`, which CI prints. Two corner crossings outside the sign-off corners miss a P1dB row (see the design notes), and the Verilog-A model, the envelope bench on the extracted core and the planted fault that moves a model figure are not built yet.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole IP at the typical corner (`signoff sim ... --corner tt`) and prints its figures |
| `make test` | builds the sizing tables, draws and extracts the core, runs pytest and `signoff run` on every configuration in `signoff/`; this is what CI calls |
| `make plots` | redraws doc/drive_tt.png from both drive benches at tt |
| `make crossings` | runs four benches once at six corner crossings outside the sign-off corners (see the design notes); not part of CI |
| `make gds` | draws the core into `build/gds/pa_core.gds` (layout/pa_core.py) |
| `make layout-plot` | redraws doc/layout.png from the drawn core |
| `make extract` | extracts the drawn core with Magic (`signoff extract`) and merges its parallel fingers into `build/extracted/pa_core_merged.spice` |
| `make tables` | sweeps nfet_01v8 and nfet_g5v0d10v5 in ngspice and writes gm/ID tables under `build/gmid/` |
| `python3 design/gmid.py query nfet_01v8 --l 0.15 --id-per-um 20 --corner tt` | one row of the tables |

The project needs these tools on the machine: ngspice (45), the SKY130 PDK under `$PDK_ROOT`, GNU make, patch, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest and gdstk, pinned in `requirements.txt`) are installed by `make` into `.venv`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC coupled |
| rfout | output | RF output, 50 ohm, AC coupled |
| vdd_drv, vdd_pa | supply | 1.62 to 1.98 V, each pin with its own bondwire |
| vss_drv, vss_pa | ground | each through a pair of parallel 1 nH bondwires |
| ibias | input | 50 uA reference current into a diode-connected nfet |
| range_hi | input | CMOS level, 1 selects the high range |

## Drawn core

The core (`pa_core`: output stage, envelope detector and adaptive bias) is drawn by `layout/pa_core.py` and checked by `signoff run signoff/pa_core.toml`. The cell is 721 by 195 um.

![Plan view of the drawn core](doc/layout.png)

The picture is drawn by `make layout-plot` (doc/plot_layout.py) from build/gds/pa_core.gds.

### Output stage

The output stage is one slice, 591 um long. From south to north it holds the vss strap, the CS gate bus, the CS row, a substrate tie row, the CG row, the drain's met5 bar over the CG gate sheet, and the two 140 um bypass MIMs with the drain exit between them. The CS fingers sit in 30 clusters of eight, each centred under its own 19.6 um of CG row, so that the current runs straight up from a cluster into its share of CG fingers. The reference diode's four fingers sit as two pairs inside the CS clusters at a quarter and three quarters of the row, so they run at the stage's temperature.

We keep the RF nets apart in plan, because most of the first extraction's coupling came from metal of one net lying over or beside metal of another.

- Inside the rows every source and drain strip has li over the whole finger, but met1 only over one part of it. CS sources carry met1 over the lower 3.5 um and CS drains over the upper 3.5 um. CG sources carry it over the lower 5.5 um and CG drains from 4.5 um up, so the two kinds of met1 face each other over 1 um only. The rest of each strip carries its current on li (12.8 ohm/sq). At the 110 mA peak that drops up to 23 mV at the far end of a CG strip (7 mV averaged over the finger) and up to 15 mV on a CS strip.
- The CS drains rise on narrow met2 fingers to a met2 bar between the rows, and narrow met2 fingers rise from that bar onto the CG source strips. Neither the bar nor the fingers lie over a CG drain strip, and no met3 or higher is used on these nets.
- The CG drains climb on a met2 and met3 comb into a met4 plate over the drain half of the CG row only. The met5 bar sits above it and carries on north over the CG gate sheet (an AC ground), never over the CS drains or CG sources.
- The CS gate bus is met1, with met2 and met3 inset inside its edges. The CS sources stack up to met5 over each cluster, and met5 alone crosses the bus to the vss strap, at the clusters only. No other supply metal lies over the bus.
- The tie row and the ties between the clusters are li only, so that no met1 on vss lies under the CS-drain metal.

The CG gates are joined by a met1 sheet north of the CG row, which is stacked up to met4 along its far edge (clear of the drain exit) and continues on met4 into the MIM top plates. The MIM bottom plates reach the vss strap through met3 bands outside the tie ring.

### Quiet group

The detector and the bias generator form a quiet group to the left of the stage, beside the end where the CS gate bus is fed, with its own tie ring. It holds the divider resistors, an nfet row and two pfet rows, and the MIMs. The nfet row holds the follower and its replica in pairs of fingers (ABBA ABBA, a shorted dummy at each end), the sinks, the ibias diode, the pd sink, the divider's foot switch and the two thick-oxide nfets of the inverter and the cg_hi switch. The first pfet row is the mirror with a dummy at each end (XMtail_hi is split into two islands, so that every finger lies within 15 um of a well tie). The second pfet row holds the pair (the rep side between the two halves of the det side, a dummy at each end) in the mirror's thin-oxide well, and the thick-oxide range switches, the inverter's pfet and the cg_hi switch's pfet in an n-well of their own under hvi, 2 um clear of the thin one. The five MIMs (XCvfb, XChold, XCrep, XCref and XCib) share one vss plate above the rows. The group's nets meet each other and the stage on a column of met3 tracks between the group and the stage. Rb and Cdet sit at the foot of that column, a few um from where the CS gate bus leaves the stage.

| Port | Metal | Place |
|---|---|---|
| drain | met5 | upper edge, centre of the stage, on the drain exit |
| vss_pa | met5 | lower edge, centre of the stage, on the vss strap |
| vdd_pa | met4 | upper edge of the low-range CG MIM's top plate |
| pa_gate, ibias, range_hi, range_hi_b, vb_drv | met3 | lower edge, on their tracks between the quiet group and the stage |

### Straps

The straps are sized for the 110 mA peak at P1dB. The drops below are printed by `python3 layout/strap_drop.py` from the script's dimensions. They run from the label to the farthest finger, with the current spread evenly along the row and 0.125, 0.047, 0.047 and 0.0285 ohm/sq for met2 to met5.

| Strap | Metal | Peak drop |
|---|---|---|
| drain | met4 over the CG drain half (3.2 um) and 13.2 um of met5 from there over the CG gate sheet, fed at the centre by a 60 um exit of met4 and met5 | 17.1 mV (12.4 along the bar, 4.7 in the exit) |
| vss_pa | 13.5 um of met5 with met2 to met4 of the tie ring, fed at the centre of the lower edge, and a met5 crossing at each cluster | 14.4 mV |

### Checks

The results below are from `signoff run signoff/pa_core.toml -j 2`, which ends SIGNOFF OPEN because the core_envelope bench is not written yet (see `signoff/pending`). Its checks took 103 s (DRC), 36 s (LVS), 31 s (extraction) and 35 s (the planted fault).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| `signoff extract signoff/pa_core.toml pa_core` | 1,149 devices (one a finger, six shorted dummies among them) and 158 capacitors |
| planted fault `tests/faults/cs_drain_bar_shorted.patch` | caught by LVS |

### Extracted loads

The table sums every capacitor of the extracted netlist (`signoff extract signoff/pa_core.toml pa_core`, then `python3 layout/netcap.py build/extracted/pa_core.spice NET`) that touches the net (the CS drains are named xstage_dcs_lo and xstage_dcs_hi there). The first drawn core is the layout before the rows and straps were rearranged for these loads.

| Net | Estimated in the schematic | First drawn core | Present core |
|---|---|---|---|
| pa_gate, total | 60 fF | 340 fF | 262 fF (213 fF of it to vss_pa) |
| drain to the CS drains | | 1,193 fF | 420 fF |
| drain, all else | 120 fF | 708 fF | 654 fF (345 fF to vdd_pa, 179 fF to cg_hi, 130 fF to vss_pa) |
| dcs_lo, total | 30 fF | 1,382 fF | 633 fF |
| dcs_hi, total | 30 fF | 693 fF | 318 fF |
| vref, total | none | 287 fF | 267 fF |

Most of what is left sits in the fingers themselves and cannot be moved by the straps. Magic puts about 34 aF per um of finger length between two li strips 0.62 um apart, and a 40-finger CG test row, extracted alone with met1 only at its strip ends, gives 43 aF per um of width between source and drain and 32 aF per um from each strip to the gate. Over the 7.44 mm of CG that is about 320 fF from the drain to the CS drains, and about 240 fF from each of the two to the CG gates, before any strap is drawn. The same holds for pa_gate, whose 1.2 mm of CS fingers, poly bars and 591 um bus give about 170 fF.

An li strip over every CG gate, tied to the gate, would shield the drain from the CG sources. Drawn and extracted, it brought the drain-to-CS-drain coupling to 141 fF but raised the drain's other load to 1.15 pF and dcs_lo to 776 fF, so it is not used.

### Simulated netlist

Magic's netlist has one MOS device for every finger, which would make the whole-IP benches far slower than the schematic. `make extract` therefore runs `signoff extract` and then `python3 -m layout.merge_fingers`, which writes `build/extracted/pa_core_merged.spice`. Fingers with the same model, L and finger width on the same four nets (drain and source either way round) become one device, with w, ad, as, pd and ps summed and nf set to the number of fingers. Capacitors, MIMs, resistors, the subcircuit header and its ports are copied unchanged. Fingers of different width are kept as separate devices, because nf tells the model that every finger is w/nf wide. ngspice picks the model bin by that finger width, so the merged CG devices of 4.96 and 2.48 mm simulate the same current density as the schematic's 620 um devices.

| Netlist | MOS devices | MIMs and resistors | Wiring capacitors |
|---|---|---|---|
| Schematic (pa_stage, env_detector, bias_gen) | 35 | 12 | none |
| Magic's extraction | 1,055 | 12 | 143 (7.83 pF) |
| Merged | 28 | 12 | 143 (7.83 pF) |

The merged netlist holds fewer devices than the schematic because the twelve CG devices become two and the six shorted dummies become three.

Both configurations give this file as `extracted` for pa_core, so every row is judged on it, with the driver, the coils and the interstage as schematics. signoff matches it against the schematic in netgen and checks that it keeps at least half of Magic's wiring capacitance. The merge step is not run by signoff, so `make test` runs `make extract` first. Once `extracted` is set, `signoff extract` writes that netlist instead of Magic's, so `make extract` clears it with `-D merged=`. Below the unlisted top, signoff does not rename probes of the core's inner nets, so the drive benches probe the flat names of the extracted netlist (`xdut.xcore.xstage_dcs_hi`) and can't run on the schematic with `--schematic`.

### Figures on the extracted core

These figures are from `signoff run signoff/oshtide.toml -j 2` with the merged netlist in place of the core's schematic. The envelope corner is also `core_env_corner` of `signoff/pa_core.toml`, which gave the same values. The worst corner here is the least favourable of all five sign-off corners, fs_1v62_85 included.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| High-range gain at 1.95 GHz | at least 15 dB | 21.0 dB | 15.3 dB (fs_1v62_85) | met |
| High-range output P1dB | at least 12 dBm | 12.8 dBm | 10.5 dBm (fs_1v62_85) | missed |
| High-range PAE at P1dB | at least 20 % | 24.5 % | 20.8 % (ff_1v98_m40) | met |
| Low-range output P1dB | at least 2 dBm | 7.7 dBm | -5.1 dBm (fs_1v62_85) | missed |
| Low-range quiescent power, 20 mismatch samples | at most 7 mW | 5.78 to 6.997 mW | (tt only) | met |
| mu, high range, 0.1 to 10 GHz | above 1.001 | 0.935 | 0.842 (ff_1v98_m40) | missed |
| mu, low range, 0.1 to 10 GHz | above 1.001 | 1.0090 | 1.0085 (ss_1v62_85) | met |
| Envelope path corner at pa_gate | above 20.01 MHz | 32.6 MHz | 20.04 MHz (ss_1v62_85) | met |
| Envelope step overshoot | at most 10 % | 2.7 % | 8.6 % (ff_1v98_m40) | met |
| Whole IP, high-range gain in the top transient | at least 15 dB | 21.9 dB | (tt only) | met |
| Whole IP, settling after a range-pin edge | at most 1000 ns | 74 ns | 94 ns (fs_1v62_85) | met |
| High-range PAE at 6 dB back-off (stretch) | at least 10 % | 11.5 % | 8.4 % (fs_1v62_85) | missed |

The least mu of the high range, found at 1.84 to 1.94 GHz, is below 1 at every corner but fs_1v62_85, so on the extracted core that range is not unconditionally stable in band.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `driver`, `pa_stage`, `env_detector`, `bias_gen`, `pa_core` (the three core blocks), `coil` and the top `oshtide` |
| `benches/` | ngspice decks: `sparam`, `drive_hi`, `drive_lo`, `idle`, `envelope`, `top`, and the fixture they share |
| `meas/` | measurement code run after each deck: P1dB and PAE, thin-oxide stress, mu, envelope fit, settling, quiescent power |
| `design/` | `gmid.py`, the sizing tables, and `crossings.toml`, the corner crossings run by `make crossings` |
| `layout/` | `pa_core.py`, the gdstk script that draws the core, `merge_fingers.py`, which merges the fingers of its extracted netlist, `netcap.py`, which sums an extracted netlist's capacitance per net, and `strap_drop.py`, which gives the straps' peak drops |
| `signoff/` | the locked limits, the configurations (`oshtide.toml` for the whole IP, `pa_core.toml` for the drawn core) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, the drive plot with its generator `plot_drive.py`, and the layout plot with its generator `plot_layout.py` |

## Run time

CPU time of each bench at one corner (tt, one ngspice thread, `signoff sim`, on this project's 8-core machine):

| Bench | CPU time |
|---|---|
| sparam | 2.2 s |
| drive_hi | 28 s |
| drive_lo | 32 s |
| idle (20 mismatch samples) | 25 s |
| envelope | 15 s |
| top | 163 s |

The core's netlist was compared on two benches at tt, by rerunning the run.sp that `signoff sim` wrote with ngspice alone, so that signoff's own extraction of the core is not counted. The envelope corner came out at 32.55 MHz on the merged netlist and 32.82 MHz on Magic's, against 35.42 MHz on the schematic.

| Bench | Schematic | Merged extraction | Magic's extraction |
|---|---|---|---|
| envelope | 13.4 s | 14.9 s | about 890 s |
| drive_hi | 28.6 s | 28.2 s | not run |

A `signoff sim` call on a configuration with the core's layout adds 40 to 60 s, in which signoff extracts the core and matches the merged netlist.

A whole `signoff run signoff/oshtide.toml -j 8`, with its planted fault, took 3 min 24 s of wall time (16 min of CPU), and the whole CI (`bash .ci/run` on a fresh clone, with the venv built from nothing) took 4 min 38 s. On the extracted core, two runs of `signoff run signoff/oshtide.toml -j 2` took 11.5 and 14 min of wall time (19.5 and 23.5 min of CPU), and `signoff run signoff/pa_core.toml -j 2` took about 3 min.
