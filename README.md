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

The drive benches also print figures that no row holds. At the high range's P1dB the whole IP draws 50 mA at tt and 40 mA at ss_1v62_85, the output network loses 1.04 to 1.28 dB over the corners, and no thin-oxide device sees more than 1.54 V across any pair of its terminals (driver CS drain at ff_1v98_m40).

![Output power, gain and PAE of both ranges at tt](doc/drive_tt.png)

The plot is drawn by `make plots` (doc/plot_drive.py) from the stepped-drive records of `signoff sim signoff/oshtide.toml drive_hi drive_lo --corner tt` on the schematic. The low range rests deep in class AB, so its gain expands by about 8 dB before it compresses.

Every open item, with its reason, is in `signoff/pending`, which CI prints. Two corner crossings outside the sign-off corners miss a P1dB row on the schematic (see the design notes), both P1dB rows and the high-range mu miss on the extracted core, and the Verilog-A model and two planted faults are not built yet. The bypass fault's patch edits only the schematic, so it no longer reaches the simulated core.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole IP at the typical corner (`signoff sim ... --corner tt`) and prints its figures |
| `make test` | builds the sizing tables, draws and extracts the core, runs pytest and `signoff run` on every configuration in `signoff/`; this is what CI calls |
| `make plots` | redraws doc/drive_tt.png from both drive benches at tt |
| `make crossings` | runs four benches once at six corner crossings outside the sign-off corners (see the design notes); not part of CI |
| `make gds` | draws the core into `build/gds/pa_core.gds` (layout/pa_core.py) |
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

The core (`pa_core`: output stage, envelope detector and adaptive bias) is drawn by `layout/pa_core.py` and checked by `signoff run signoff/pa_core.toml`. The cell is 695 by 186 um.

The output stage is one slice, 591 um long. The CS fingers sit in 30 clusters of eight along the lower side, each cluster centred under its own 19.6 um of CG row, so that the current runs straight up from the vss strap through a CS cluster and its CG fingers into the drain plates. Substrate ties run between the clusters, between the two rows and round the stage. The CG gates are joined along the far side of the CG row and carry on up in met4 into the two 140 um bypass MIMs, the low range's on the left and the high range's on the right. The drain leaves upwards through the gap between them. The reference diode's four fingers sit as two pairs inside the CS clusters at a quarter and three quarters of the row, so they run at the stage's temperature.

The detector and the bias generator form a quiet group to the left of the stage, beside the end where the CS gate bus is fed, with its own tie ring. It holds the divider resistors, an nfet row (the follower and its replica in pairs of fingers, ABBA ABBA, with a shorted dummy at each end, then the sinks and the inverters' nfets), the pfet mirror as one row with a dummy at each end, and the switches and the pair (the rep side between the two halves of the det side, a dummy at each end) in the same n-well. Its MIMs share one vss plate above the rows, with room above them for more bias decoupling. Its nets meet each other and the stage on a column of met3 tracks between the group and the stage. Rb and Cdet sit at the foot of that column, a few um from where the CS gate bus leaves the stage.

| Port | Metal | Place |
|---|---|---|
| drain | met5 | upper edge, centre of the stage, on the drain exit |
| vss_pa | met5 | lower edge, centre of the stage, on the vss strap |
| vdd_pa | met4 | upper edge of the low-range CG MIM's top plate |
| pa_gate, ibias, range_hi, range_hi_b, vb_drv | met3 | lower edge, on their tracks between the quiet group and the stage |

The straps are sized for the 110 mA peak at P1dB. The peak drop below is from the label to the farthest finger, with the current spread evenly along the row and 0.125, 0.047, 0.047 and 0.0285 ohm/sq for met2 to met5.

| Strap | Metal | Peak drop |
|---|---|---|
| drain | met2 to met5 over the CG drain half (6.2 um), fed at the centre by a 60 um exit (met3 to met5 above the gate bus) | 16 mV |
| vss_pa | 18.2 um of met5 over the CS sources and gate bus, with met2 to met4 of the source plate and the tie ring, fed at the centre of the lower edge | 10 mV |

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| `signoff extract -D merged= signoff/pa_core.toml pa_core` | 59 s of wall time; 1,067 devices (one a finger, six shorted dummies among them) and 143 capacitors |

Magic finds more wiring capacitance than the wire loads that the schematic carried. Most of it on the CS and CG nets is sidewall capacitance between the interleaved source and drain strips of the rows. Magic also extracts a plate capacitance of about 0.09 fF/um2 between the MIMs' met3 and met4 on top of the MIM devices themselves.

| Net | Estimated load | Extracted |
|---|---|---|
| pa_gate | 60 fF | 340 fF (271 fF of it to vss_pa) |
| drain | 120 fF | 1.90 pF (1.19 pF of it to the CS drains) |
| CS drains, low and high range | 30 fF each | 1.38 pF and 0.69 pF |
| vref | none | 287 fF (139 fF of it across XCref) |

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
| `meas/` | measurement code run after each deck: P1dB and PAE, mu, envelope fit, settling, quiescent power |
| `design/` | `gmid.py`, the sizing tables, and `crossings.toml`, the corner crossings run by `make crossings` |
| `layout/` | `pa_core.py`, the gdstk script that draws the core, and `merge_fingers.py`, which merges the fingers of its extracted netlist |
| `signoff/` | the locked limits, the configurations (`oshtide.toml` for the whole IP, `pa_core.toml` for the drawn core) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, and the drive plot with its generator `plot_drive.py` |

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
