oshtide-relay datasheet
=======================

oshtide-relay is a linear power-amplifier driver for 1.95 GHz on SKY130, made for the uplink transmitter of a fixed multi-hop relay node. The range_hi pin selects one of two ranges. The high range gives at least 12 dBm of output P1dB into 50 ohm for the hop from the relay to the base station, and the low range serves the short hop from the user to the relay on less than 7 mW of quiescent supply power.

A common-source driver with a resistive 50 ohm input match drives a cascode class-AB output stage. The stage is linearized by adaptive bias, which raises its class-AB bias with the signal envelope. The input is matched to 50 ohm, the output drives a 50 ohm load, and both are AC coupled. The output stage, its envelope detector and its bias generator make up the drawn core (pa_core). The driver, the interstage and the output network sit around the core, and their coils are not part of the drawn core.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, AC coupled
   * - rfout
     - output
     - RF output, 50 ohm, AC coupled
   * - vdd_drv
     - supply
     - driver supply, with its own bondwire
   * - vdd_pa
     - supply
     - supply of the output stage, the detector and the bias generator, with its own bondwire
   * - vss_drv
     - ground
     - driver ground, through a pair of parallel 1 nH bondwires
   * - vss_pa
     - ground
     - ground of everything else, through its own pair of parallel 1 nH bondwires
   * - ibias
     - input
     - 50 uA reference current into a diode-connected nfet, decoupled inside the IP. At 0 the IP is off and no bias branch draws current.
   * - range_hi
     - input
     - CMOS level. High selects the high range and low the low range.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply, vdd_drv and vdd_pa
     - 1.62 to 1.98 V, both pins at the same voltage
   * - Temperature
     - -40 to 85 C
   * - Reference current into ibias
     - 50 uA
   * - range_hi
     - at the supply for the high range, at 0 V for the low range, driven through 1 kohm in the testbenches
   * - RF source and load
     - 50 ohm, each behind a 1 nH bondwire
   * - Supply bondwires
     - one 1 nH bondwire on each supply pin
   * - Ground bondwires
     - a pair of parallel 1 nH bondwires (0.1 ohm each) for each stage, vss_drv for the driver and vss_pa for the rest
   * - Coils
     - lumped, off the core, with a Q of 10 at 1.95 GHz: 8 nH interstage, 1.6 nH drain choke and 3.2 nH series output coil

Every testbench holds these bondwires and coils, so every figure below assumes them. A package or a coil that differs from them moves the match, the gain and the stability margin, and the figures must then be simulated again.

Sign-off results
----------------

The specification's rows are judged at five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Wiring resistance and capacitance
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_1v62_m40
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_1v62_85
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_1v98_m40
     - ff
     - 1.98 V
     - -40 C
     - low
   * - fs_1v62_85
     - fs
     - 1.62 V
     - 85 C
     - high

The kit's fs section gives nfet_01v8 a higher threshold than ss does, so fs_1v62_85 is the slowest corner of the signal path. A row's bound is inclusive. The low-range quiescent power is judged at tt only, on every one of 20 mismatch samples, and the table gives the least and the greatest. The whole-IP gain row is also judged at tt only, beside the settling row that holds at every corner. The stretch row gates nothing.

The Source column says what a figure was simulated on. "extracted core" means that pa_core was extracted from its layout with its wiring capacitance, its parallel fingers merged into one device each, while the driver, the coils and the interstage were simulated as schematics. signoff's own table calls these rows "schematic", because the driver and the coils have no layout. A row labelled "schematic" was simulated with every block as a schematic. Rows marked "model" are judged on the behavioural AM-AM and AM-PM model rather than on transistors. The table's caption names the run that made its figures.

.. include:: datasheet_table.rst

The rows are judged with the core's wiring capacitance only. With the core's resistance extracted as well (``make rc``, run at commit 2d20d20 on the same circuit and layout as the CI run of commit 845c7b5), the high range gives 11.07 dBm of P1dB and 18.1 % PAE at ss_1v62_85, below both rows, and 12.47 dBm and 23.7 % at ss_1v62_m40. The design notes give the cause in the section "Resistance in the core".

Over 300 mismatch samples at tt (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt`` at commit 3cd92c8, outside CI, with the core extracted) the low-range quiescent power has a mean of 5.87 mW and a sigma of 0.238 mW, so the mean plus three sigma is 6.58 mW. The design notes give the spread of the other figures in the section "Mismatch".

Small-signal response
---------------------

.. figure:: sparam.png
   :alt: S11, S21, S22 and mu of both ranges against frequency at tt

   S11, S21, S22 and mu of both ranges from 0.1 to 10 GHz at tt, with the core extracted. The grey line marks 1.95 GHz.

The plot is drawn by ``make plots`` (doc/plot_sparam.py) from the records of ``signoff sim signoff/oshtide.toml sparam drive_hi drive_lo --corner tt,fs_1v62_85`` at commit 3aff5d7. mu stays above 1 over the whole sweep in both ranges, and its least value sits at 10 GHz in the high range and at 0.1 GHz in the low range. The output network sets the stage's load line from the 50 ohm load rather than matching the stage's output, so S22 is only -3.6 to -5.8 dB at 1.95 GHz. The same run gives these figures at 1.95 GHz.

.. list-table::
   :header-rows: 1

   * - At 1.95 GHz
     - High range, tt
     - High range, fs_1v62_85
     - Low range, tt
     - Low range, fs_1v62_85
   * - S11
     - -21.9 dB
     - -25.5 dB
     - -23.9 dB
     - -22.3 dB
   * - S21
     - 21.3 dB
     - 17.0 dB
     - -13.4 dB
     - -20.7 dB
   * - S12
     - -52.8 dB
     - -53.3 dB
     - -53.4 dB
     - -53.8 dB
   * - S22
     - -3.6 dB
     - -4.3 dB
     - -5.4 dB
     - -5.8 dB

Large-signal response
---------------------

.. figure:: drive_worst.png
   :alt: output power, gain and PAE against input power for both ranges at tt and fs_1v62_85

   Output power, gain and PAE against available input power for both ranges at tt and at fs_1v62_85, with the core extracted.

The plot is drawn by ``make plots`` (doc/plot_drive.py) from the stepped-drive records of the same run at commit 3aff5d7. Each drive bench steps the available input power in 14 steps of 2 dB, each 40 ns long. fs_1v62_85 is the slowest corner of the signal path, with the least high-range gain and the least low-range P1dB. The high range's least P1dB falls at ss_1v62_85, only 0.06 dB below fs_1v62_85 in the CI run of commit 845c7b5.

At the high range's P1dB the whole IP draws 52 mA at tt and 44 to 48 mA at the other corners, and the output network loses 1.80 to 2.02 dB between the drain and rfout. These figures are printed by the drive_hi bench in the CI run of commit 845c7b5, with the core extracted.

The low range rests deep in class AB, so its small-signal gain is low and its gain expands strongly before it compresses. The table gives S21 from the sparam bench, the gain of the first drive step (-10 dBm available), the peak gain of the stepped drive (the gain at P1dB plus 1 dB) and the available input power at P1dB. The figures come from the CI run of commit 845c7b5, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Low range
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
   * - S21 at 1.95 GHz
     - -13.4 dB
     - -17.0 dB
     - -18.7 dB
     - -4.6 dB
     - -20.7 dB
   * - Gain at -10 dBm in
     - -4.8 dB
     - -4.2 dB
     - -10.5 dB
     - 6.2 dB
     - -13.5 dB
   * - Peak gain
     - 9.0 dB
     - 8.3 dB
     - 2.6 dB
     - 12.4 dB
     - 0.7 dB
   * - Input power at P1dB
     - 6.0 dBm
     - 4.7 dBm
     - 6.4 dBm
     - 3.9 dBm
     - 7.0 dBm

Thin-oxide stress
-----------------

Both drive benches print the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive, which ends about 10 dB past P1dB. The goal is 1.98 V. The figures come from the CI run of commit 845c7b5, with the core extracted. Extracted devices carry Magic's numbers, so the table names them by what they are.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 9 45

   * - Bench
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
     - Worst device
   * - drive_hi
     - 1.83 V
     - 1.67 V
     - 1.65 V
     - 2.016 V
     - 1.64 V
     - the detector follower, gate to substrate, at tt and ss_1v62_m40, and elsewhere a device that spans the rails (the body to source of the envelope pair's det side)
   * - drive_lo
     - 2.76 V
     - 2.92 V
     - 3.01 V
     - 2.48 V
     - 3.00 V
     - the driver's input transistor (Mlo), gate to source

At ff_1v98_m40 the supply itself is 1.98 V, and its on-chip ripple takes every device that spans the rails to 2.016 V. In the low range the last step drives rfin at +16 dBm available, 10 dB past the range's input P1dB, and that alone swings the driver's gate by 2 V. The low range stays below 1.98 V up to about +10 dBm of available input power at every corner, so it should not be driven harder than that. The design notes give the reasons in the section "Thin-oxide stress".
