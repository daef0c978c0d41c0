# oshtide-relay

oshtide-relay is a 1.95 GHz linear power-amplifier driver for the uplink transmitter of a fixed multi-hop relay node, on SKY130. A pin selects one of two ranges. The high range drives the relay-to-base-station hop (12 dBm output P1dB or more), and the low range serves the short user-to-relay hop at a few milliwatts of supply power.

A common-source driver with a resistive 50 ohm input match feeds a cascode class-AB output stage (nfet_01v8 common-source under a g5v0d10v5 common-gate whose gate sits at the supply). The output stage is linearized by adaptive bias. A source-follower detector at the stage's gate senses the drive, and a pair steers an envelope-proportional current into the reference of the stage's bias mirror, so the class-AB bias rises with signal level. That reference sits under a replica of the stage's cascode, whose gate is at the supply like the stage's, so its drain follows the supply as the CS drains do and the stage's rest current does not rise with the supply. Both stages are split into segments, and the range pin switches the segments' cascodes. The coils are lumped (Q = 10) and off the core.

The low range meets every row of the specification, but on its 7 mW it rests deep in class AB and is not linear: on the model its ACLR is 26 to 32 dB at 3 dB below its P1dB and 19 to 24 dB at -1 dBm average output, against the 33 dB of the project's own rows, which stay listed in `signoff/pending` with the analysis in the design notes.

At every sign-off corner the IP is unconditionally stable from 0.01 to 20 GHz, also with each ground bondwire 30 % shorter or longer with the two wires of each pair uncoupled, although over mismatch 2 of 20 samples at ff_1v98_m40 with the longer bondwires reach only 0.993 and 1.0010 (listed in `signoff/pending`). Above 10 GHz the output stage's gate current returns through both stages' ground bondwires, which makes the driver's load inductive, so a damper (60 ohm and 0.14 pF to vss_drv) sits on the interstage and the high driver switch has 50 ohm in its gate. A 20 kohm resistor holds rfout at ground for DC.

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

Every figure in the table and below it comes from `signoff run signoff/oshtide.toml` at commit 445f13f, taken from its `build/signoff/oshtide/spec/values.csv` and the records of its benches, which the clean-clone CI run named under "Run time" repeats. ff_1v98_85 (ff, 1.98 V, 85 C, res and cap low) is a sign-off corner of the project's own configuration beside the five locked ones. Both drawn blocks, the core (output stage, detector and bias generator) and the driver, are simulated as their merged extracted netlists, and the coils and the interstage's capacitor and resistors as schematics. signoff's own table still calls these rows "schematic": it labels a row as extracted only when every listed cell has a layout, and the coils, which lie off the chip, are listed as a cell so that the decks take their model from `cells/coil.spice`. The model rows are judged on the Verilog-A model, fitted at each corner to those transistors. `signoff/pa_core.toml` judges the envelope corner with the core extracted and the driver as a schematic (`core_env_corner`, which signoff labels as layout), at the five locked corners: 24.6 to 36.1 MHz in the CI run named under "Run time". Rows marked "own" are the project's, not the specification's.

| Figure | Limit | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 | ff_1v98_85 | Status |
|---|---|---|---|---|---|---|---|---|
| High-range gain at 1.95 GHz | at least 15 dB | 20.1 dB | 21.4 dB | 18.6 dB | 24.1 dB | 16.5 dB | 18.9 dB | met |
| High-range output P1dB | at least 12 dBm | 14.29 dBm | 13.58 dBm | 12.43 dBm | 13.61 dBm | 12.49 dBm | 13.29 dBm | met |
| High-range PAE at P1dB | at least 20 % | 27.3 % | 29.3 % | 23.5 % | 25.3 % | 23.5 % | 21.7 % | met |
| Low-range output P1dB | at least 2 dBm | 12.7 dBm | 10.3 dBm | 5.4 dBm | 15.2 dBm | 3.6 dBm | 12.9 dBm | met |
| Low-range quiescent power, 20 mismatch samples | at most 7 mW | 5.52 to 6.26 mW |  |  |  |  |  | met |
| mu, high range, 0.1 to 10 GHz | above 1.001 | 1.0505 | 1.0577 | 1.0576 | 1.0439 | 1.0576 | 1.0437 | met |
| mu, low range, 0.1 to 10 GHz | above 1.001 | 1.0505 | 1.0577 | 1.0576 | 1.0438 | 1.0575 | 1.0436 | met |
| mu, both ranges, 0.01 to 20 GHz (own) | above 1.001 | 1.0057 | 1.0054 | 1.0051 | 1.0065 | 1.0051 | 1.0061 | met |
| mu, both ranges, 0.01 to 20 GHz, ground bondwires 0.7 and 1.3 nH (own) | above 1.001 | 1.0057 | 1.0054 | 1.0051 | 1.0065 | 1.0051 | 1.0061 | met |
| Ring-down after a kick at rfin (own) | at least 40 dB | 104 dB | 101 dB | 106 dB | 96 dB | 106 dB | 96 dB | met |
| ACLR at 5 MHz, high range, on the model | at least 33 dB | 35.0 dB | 37.6 dB | 39.1 dB | 35.4 dB | 38.2 dB | 36.3 dB | met |
| ACLR at 5 MHz, low range, 3 dB below its P1dB, on the model (own) | at least 33 dB | 26.1 dB | 26.5 dB | 26.5 dB | 32.0 dB | 26.2 dB | 28.4 dB | missed, listed |
| ACLR at 5 MHz, low range, -1 dBm average output, on the model (own) | at least 33 dB | 18.9 dB | 19.9 dB | 22.2 dB | 21.7 dB | 23.9 dB | 20.8 dB | missed, listed |
| Envelope path corner at pa_gate, high range | above 20.01 MHz | 30.8 MHz | 26.4 MHz | 24.2 MHz | 36.4 MHz | 25.7 MHz | 30.6 MHz | met |
| Envelope step overshoot, high range | at most 10 % | 0.0024 % | 0.017 % | 0.0092 % | 0.021 % | 0.018 % | 0.03 % | met |
| Envelope path corner at pa_gate, low range | above 20.01 MHz | 34.1 MHz | 32.0 MHz | 26.7 MHz | 50.1 MHz | 24.8 MHz | 35.3 MHz | met |
| Envelope step overshoot, low range | at most 10 % | 1.4 % | 0.67 % | 0.83 % | 5.5 % | 0.41 % | 2.5 % | met |
| Whole IP, high-range gain in the top transient | at least 15 dB | 20.7 dB |  |  |  |  |  | met |
| Whole IP, settling after a range-pin edge | at most 1000 ns | 89 ns | 143 ns | 141 ns | 57 ns | 146 ns | 79 ns | met |
| Model against transistors, high range, output power | at most 0.5 dB | 0.06 dB | 0.04 dB | 0.03 dB | 0.09 dB | 0.04 dB | 0.04 dB | met |
| Model against transistors, high range, phase | at most 3 deg | 0.53 deg | 0.74 deg | 0.34 deg | 0.65 deg | 0.47 deg | 0.66 deg | met |
| Model against transistors, low range, output power | at most 0.5 dB | 0.11 dB | 0.07 dB | 0.11 dB | 0.12 dB | 0.10 dB | 0.06 dB | met |
| Model against transistors, low range, phase | at most 3 deg | 0.61 deg | 0.09 deg | 0.36 deg | 1.03 deg | 0.39 deg | 0.64 deg | met |
| High-range PAE at 6 dB back-off (stretch) | at least 10 % | 13.2 % | 13.7 % | 10.2 % | 11.3 % | 10.4 % | 9.9 % | missed at ff_1v98_85 |

The wide mu rows find their least value at 10 MHz, where the IP is passive and nearly lossless, so mu is about one over abs(S22) and a 20 kohm bleed on rfout sets it. In the run at commit 15c2c36, before the fold and the drawn driver, the same records gave 1.032 or more above 0.1 GHz in every case. The kick bench drives a 20 ps pulse into rfin from the 50 ohm source and reads how far the ringing at rfout has fallen between 1.2 to 4 ns and 16 to 21 ns after it.

A run of 300 mismatch samples at tt outside CI (commit 15c2c36, before the fold) gives a low-range quiescent power of 5.72 mW mean and 0.221 mW sigma, so the mean plus three sigma is 6.38 mW. It has not been repeated since. Over 20 mismatch samples of sparam and sparam_pkg at ff_1v98_m40 (`signoff sim` at commit 445f13f, outside CI), two samples with the ground bondwires at 1.3 nH reach only 0.9928 and 1.00095, which is listed in `signoff/pending`, and the high-range gain there has a sigma of 0.38 dB. The other corners' spread has not been run on the folded core; before the fold (commit ca630d1) the least high-range gain over 20 samples was 15.62 dB at fs_1v62_85, whose nominal gain is now 16.5 dB. The design notes give these runs, the comparison with Magic's unmerged netlist, and the sixteen corner crossings run by `make crossings`.

The low range rests deep in class AB on its 7 mW, and the common-gate rows sized for the high range's 110 mA peak put its cascode node's corner below 1 GHz at the low range's rest current. Its small-signal gain is therefore low, and its gain expands and its phase turns as the drive raises the common gate's gm; the design notes ("The low range") work the chain at each corner and record three attempts to linearize it inside the budget. The table gives S21 from the sparam bench, the gain of drive_lo's first step (-16 dBm available), the expansion from there to the peak gain (the gain at P1dB plus 1 dB), the phase turn from the first step to P1dB, the available input power at P1dB, the PAE at P1dB and the model's ACLR, all from the run of the table above. The expansion and the phase turn are read from drive_lo's records with the drive bench's own step table (a scratch script).

| Low range | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|---|---|
| S21 at 1.95 GHz | -14.3 dB | -13.6 dB | -19.1 dB | -5.8 dB | -21.2 dB | -11.7 dB |
| Gain at -16 dBm in | -12.8 dB | -11.6 dB | -18.0 dB | -2.8 dB | -20.2 dB | -10.6 dB |
| Expansion up to the peak gain | 18.5 dB | 16.1 dB | 15.8 dB | 12.4 dB | 16.0 dB | 14.7 dB |
| Phase turn up to P1dB (AM-PM) | 83 deg | 82 deg | 94 deg | 53 deg | 96 deg | 72 deg |
| Input power at P1dB | 8.1 dBm | 6.8 dBm | 8.6 dBm | 6.6 dBm | 8.8 dBm | 9.7 dBm |
| PAE at P1dB | 17.0 % | 12.3 % | -11.6 % | 27.1 % | -18.4 % | 12.1 % |
| ACLR, 3 dB below P1dB and at -1 dBm out | 26.1 and 18.9 dB | 26.5 and 19.9 dB | 26.5 and 22.2 dB | 32.0 and 21.7 dB | 26.2 and 23.9 dB | 28.4 and 20.8 dB |

The drive benches print figures that no row holds. At the high range's P1dB the whole IP draws 54 mA at tt and 46 to 49 mA at the other corners, and the output network loses 1.65 to 1.81 dB. Both also print stress_max_v, the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive (which ends about 10 dB past P1dB), and a `stress_worst` line naming the device, the pair and the instant. Extracted devices are named by Magic's numbers, so the table names them by what they are.

| Bench | tt | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | fs_1v62_85 | ff_1v98_85 | Worst device |
|---|---|---|---|---|---|---|---|
| drive_hi | 1.83 V | 1.65 V | 1.64 V | 2.011 V | 1.64 V | 2.005 V | a detector follower, its vdd_pa terminal to its body, which spans the rails |
| drive_lo | 3.54 V | 3.74 V | 3.87 V | 3.17 V | 3.86 V | 3.33 V | the driver's high segment (Mhi), gate to drain |

The goal is 1.98 V. At ff_1v98_m40 the supply itself is 1.98 V and its on-chip bounce just after a drive step takes the devices that span the rails to 2.011 V; three attempts at more decoupling (on the circuit of commit ff5fd2c) brought it to 1.992 V at best. At the crossings (`make crossings` at commit 445f13f) the high range reaches 2.014 V (fs_1v98_m40_rctyp). In the low range the last step drives the input pin at +19.1 dBm, 10 dB past the range's largest input P1dB (8.8 dBm at fs_1v62_85), which swings the driver's gate by 2.8 V by itself. Step by step, in the run at commit 15c2c36, it stayed at or below 1.98 V up to +8.3 dBm in at the slow corners and +11.0 dBm at tt, just past P1dB, while at ff_1v98_m40 the supply's own bounce puts 1.98 to 2.02 V on the devices that span the rails at every step. Both are listed in `signoff/pending`, and the design notes give the reasons.

![Output power, gain and PAE of both ranges at tt](doc/drive_tt.png)

The plot is drawn by doc/plot_drive.py (`make plots` redraws it) from the stepped-drive records of `make plots` run on the circuit and layouts of commit 445f13f. The datasheet holds the same curves at fs_1v62_85, the S-parameters, and the model's AM-AM, AM-PM, step response and ACLR spectrum.

With the core extracted with resistance as well, the folded core of commit 303a6b2 gave 11.41 dBm of P1dB and 19.8 % PAE at ss_1v62_85 (`make rc`), against the project's own targets of 12.5 dBm and 22 % and below the single row's 11.74 dBm. Its supply path to the CG gates and the bias generator (vdd_pa) cost 1.1 dB of S21 there, and the wider straps and the vdd_pa bar of commit 99887ce take back 0.63 dB of it in a scratch run; `make rc` has not been rerun, and the other two slow corners have not been run on the fold. doc/layout.rst gives the runs, and all three corners are listed in `signoff/pending`.

Every open item, with its reason, is in `signoff/pending`, which CI prints: the low range's two ACLR rows of the project's own, with the analysis and the three attempts, the two stress figures, the long-bondwire stability over mismatch, the model's ACLR against the transistors and the runs with resistance extracted that are still to come. Every row of the specification is met at the six sign-off corners and at the sixteen corner crossings. The high-range PAE at P1dB at ff_1v98_85, which was 19.5 % before the bias reference had its replica cascode, is 21.7 %.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole IP at the typical corner side by side on the machine's cores (`signoff sim ... --corner tt -j N`) and prints its figures |
| `make test` | builds the sizing tables, draws and extracts both blocks, runs pytest and `signoff run` on every configuration in `signoff/`; this is what CI calls |
| `make plots` | reruns sparam and both drive benches at tt and fs_1v62_85 and the model bench at tt, and redraws the datasheet's plots |
| `make model` | compiles the Verilog-A model into `build/model/oshtide_pa.osdi` with OpenVAF |
| `make model-plots` | reruns the model bench at tt and redraws its three plots |
| `make datasheet-table RUN="CI run of commit abc1234"` | writes the datasheet's table of sign-off rows from `build/signoff/oshtide/spec/values.csv` |
| `make crossings` | runs six benches once at sixteen corner crossings outside the sign-off corners, on the extracted core (see the design notes); not part of CI |
| `make unmerged` | sparam and drive_hi at the six sign-off corners, and 20 mismatch samples of sparam and idle at tt, on Magic's unmerged netlist of the core and on the merged one (about 20 minutes); not part of CI |
| `make standby` | supply power with ibias at 0 at the six sign-off corners; not part of CI |
| `make qpsk` | the model bench at tt, then a QPSK record of 96 chips on the whole IP's transistors in each range at the level where the model printed its ACLR, beside the model on the same record (about 30 minutes); not part of CI |
| `make rc` | drive_hi at ss_1v62_85, ss_1v62_m40 and fs_1v62_85 with the core extracted with resistance as well, unmerged, one corner at a time (one to two hours each); not part of CI |
| `make drops` | the drain's and vss_pa's peak drops at 110 mA on the core extracted with resistance (`python3 -m layout.ir_drop`); not part of CI |
| `make slice` | one slice of the output stage drawn alone, extracted with resistance, and its drops at a quarter of the peak; not part of CI |
| `make gds` | draws the core and the driver into `build/gds/` (layout/pa_core.py, layout/driver.py) |
| `make layout-plot` | redraws doc/layout.png and doc/layout_driver.png from the drawn blocks |
| `make extract` | extracts both drawn blocks with Magic (`signoff extract`) and merges their parallel fingers into `build/extracted/pa_core_merged.spice` and `build/extracted/driver_merged.spice` |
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

With ibias at 0 no bias branch draws current. The testbench's 1 Mohm across the reference source still pushes 1.25 uA into the pin, which the mirrors scale up, so `make standby` reads 0.19 mW at tt and 0.10 to 0.33 mW over the six sign-off corners (commit 445f13f). The bench holds range_hi low, so these are the low range's figures. The high range's mirrors scale the same current further, so it draws more.

## Layout

Both blocks on the chip are drawn: the core (`pa_core`: output stage, envelope detector and adaptive bias) by `layout/pa_core.py` and the driver by `layout/driver.py`, which share the rows, ties and MIMs of `layout/rows.py`. Only the lumped coils, which the specification puts off the chip, have no layout. `signoff/oshtide.toml` judges every row of the whole IP with both blocks extracted and their parallel fingers merged. doc/layout.rst describes the floorplans, the spines and straps, the extracted loads and the runs with resistance extracted.

![Plan view of the core](doc/layout.png)

The core is 712 by 174 um. Its output stage is folded into four slices in two pairs mirrored about the drain bands they share, and a corridor through the middle of every slice carries the drain, vss and pa_gate spines. The bypass MIMs of the CG gates stand beside both ends, and the detector and bias generator form the quiet group at the left.

![Plan view of the driver](doc/layout_driver.png)

The driver is 227 by 113 um, its CS segments under their thick-oxide switches in the upper right and its three MIMs below.

The pictures are drawn by `make layout-plot` (doc/plot_layout.py) from build/gds/.

| Check | Core | Driver |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 errors |
| LVS, Magic and netgen | match | match |
| The block's own row | core_env_corner 24.3 to 33.7 MHz (at least 20.01 MHz) | drv_gain_hi 17.3 to 26.8 dB (at least 15 dB) |
| Planted layout faults | two, both caught by LVS | one, caught by LVS |
| Peak drop at 110 mA with resistance extracted (`make drops` at commit 99887ce, own budget 20 mV) | drain 17.2 mV, vss_pa 16.1 mV | |

The checks are from `signoff run signoff/pa_core.toml` and `signoff run signoff/driver.toml` at commit 99887ce, which both end SIGNOFF PASS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `driver`, `pa_stage`, `env_detector`, `bias_gen`, `pa_core` (the three core blocks), `coil` and the top `oshtide` |
| `benches/` | ngspice decks: `sparam`, `sparam_pkg`, `kick`, `drive_hi`, `drive_lo`, `idle`, `envelope`, `envelope_lo`, `top`, the fixture they share, and the deck templates of the model bench (`model_*.sp`) and of `make qpsk` (`qpsk_tran.sp`) |
| `model/` | the Verilog-A model `oshtide_pa.va`, its fit, the QPSK record, the model bench (`python3 -m model.bench`, run by signoff) and the QPSK record on the transistors (`transistor_qpsk.py`, run by `make qpsk`) |
| `meas/` | measurement code run after each deck: P1dB and PAE, thin-oxide stress, mu, kick ring-down, envelope fit, settling, quiescent power, ACLR |
| `design/` | `gmid.py`, the sizing tables, `crossings.toml` (the corner crossings run by `make crossings`), `unmerged.toml` (`make unmerged`), `rc.toml` (`make rc` and `make drops`), `slice.toml` with `pa_slice.spice` (`make slice`), `standby.toml` (`make standby`) and `qpsk.toml` (`make qpsk`) |
| `layout/` | the gdstk scripts `pa_core.py` and `driver.py`, the module of rows, ties and MIMs that both use (`rows.py`), `merge_fingers.py`, which merges the parallel fingers of an extracted netlist, `netcap.py`, which sums an extracted netlist's capacitance per net, and `ir_drop.py`, which solves a net of a netlist extracted with resistance for its DC drop |
| `signoff/` | the locked limits, the configurations (`oshtide.toml` for the whole IP, `pa_core.toml` and `driver.toml` for the drawn blocks) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated table (`datasheet_table.py`), the design review, the design notes, the layout notes (`layout.rst`), and the plots with their generators (`plot_drive.py`, `plot_sparam.py`, `plot_model.py`, `plot_layout.py`) |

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
| model (six transistor runs and five runs of the model; the wall time is from when only the two ranges ran side by side, before each range's two stepped drives did too) | 303 s (172 s of wall time) |

Before the finger merge, the envelope bench took about 890 s on Magic's netlist of the first drawn core against 15 s on the merged one, and gave an envelope corner within 1 % of it.

The latest clean-clone CI run, of commit 18abace (`bash .ci/run` on a fresh clone with an empty home folder, the venv built from nothing), passed in 27 min 40 s of wall time, with 315 tests. `signoff run signoff/driver.toml` ended SIGNOFF PASS. `signoff run signoff/oshtide.toml` ended SIGNOFF OPEN: 25 of 27 rows passed in 686 s at six corners, the low range's two ACLR rows of the project's own are open and listed, and all three planted faults were caught (826 s). `signoff run signoff/pa_core.toml` ended SIGNOFF PASS. Its values.csv equals that of `signoff run` at commit 445f13f, from which the results table above is taken; the commits between them change the model bench's order of runs, a comment, the layout script's form (the same GDS) and documents.
