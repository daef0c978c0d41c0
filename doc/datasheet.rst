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
     - lumped, off the core, with a Q of 10 at 1.95 GHz: 8 nH interstage, 1.6 nH drain choke and 1.6 nH series output coil

Every testbench holds these bondwires and coils, so every figure below assumes them. The stability rows are also judged with each ground bondwire 30 % shorter and 30 % longer (0.7 and 1.3 nH). A package or a coil that differs further moves the match, the gain and the stability margin, and the figures must then be simulated again.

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

The rows are judged with the core's wiring capacitance only. With the core's resistance extracted as well (``make rc``, run at commit 431f3e7 on the final circuit and layout), the high range gives 11.74 dBm of P1dB at ss_1v62_85, below its row, and 20.71 % PAE, which meets it, and 12.96 dBm and 26.26 % at ss_1v62_m40. The design notes give the cause in the section "Resistance in the core".

Over 300 mismatch samples at tt (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt`` at commit 3cd92c8, outside CI, with the core extracted) the low-range quiescent power has a mean of 5.87 mW and a sigma of 0.238 mW, so the mean plus three sigma is 6.58 mW. The design notes give the spread of the other figures in the section "Mismatch".

Small-signal response
---------------------

.. figure:: sparam.png
   :alt: S11, S21, S22 and mu of both ranges against frequency at tt

   S11, S21, S22 and mu of both ranges from 0.1 to 10 GHz at tt, with the core extracted. The grey line marks 1.95 GHz.

The plot is drawn by doc/plot_sparam.py (``make plots`` redraws it) from the sparam records of the CI run of commit 3a4817e. mu stays above 1 over the whole sweep in both ranges, and its least value sits at 10 GHz in the high range and at 0.1 GHz in the low range. The output network sets the stage's load line from the 50 ohm load rather than matching the stage's output, so S22 is only -3.7 to -5.5 dB at 1.95 GHz. The same run gives these figures at 1.95 GHz.

.. list-table::
   :header-rows: 1

   * - At 1.95 GHz
     - High range, tt
     - High range, fs_1v62_85
     - Low range, tt
     - Low range, fs_1v62_85
   * - S11
     - -21.9 dB
     - -25.9 dB
     - -23.9 dB
     - -22.3 dB
   * - S21
     - 21.4 dB
     - 16.9 dB
     - -13.3 dB
     - -21.5 dB
   * - S12
     - -52.6 dB
     - -53.1 dB
     - -53.0 dB
     - -53.3 dB
   * - S22
     - -3.7 dB
     - -4.0 dB
     - -5.5 dB
     - -5.5 dB

Large-signal response
---------------------

.. figure:: drive_worst.png
   :alt: output power, gain and PAE against input power for both ranges at tt and fs_1v62_85

   Output power, gain and PAE against available input power for both ranges at tt and at fs_1v62_85, with the core extracted.

The plot is drawn by doc/plot_drive.py (``make plots`` redraws it) from the stepped-drive records of the same CI run. Each drive bench steps the available input power in 14 steps of 2 dB, each 40 ns long. fs_1v62_85 is the slowest corner of the signal path, with the least high-range gain and the least low-range P1dB. The high range's least P1dB falls at ss_1v62_85, 0.02 dB below fs_1v62_85.

At the high range's P1dB the whole IP draws 54 mA at tt and 44 to 50 mA at the other corners, and the output network loses 1.66 to 1.80 dB between the drain and rfout. These figures are printed by the drive_hi bench in the CI run of commit 3a4817e, with the core extracted.

The low range rests deep in class AB, so its small-signal gain is low and its gain expands strongly before it compresses. The table gives S21 from the sparam bench, the gain of the first drive step (-10 dBm available), the peak gain of the stepped drive (the gain at P1dB plus 1 dB) and the available input power at P1dB. The figures come from the CI run of commit 3a4817e, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Low range
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
   * - S21 at 1.95 GHz
     - -13.3 dB
     - -17.2 dB
     - -19.0 dB
     - -4.5 dB
     - -21.5 dB
   * - Gain at -10 dBm in
     - -4.8 dB
     - -4.2 dB
     - -10.6 dB
     - 6.1 dB
     - -13.9 dB
   * - Peak gain
     - 8.6 dB
     - 7.9 dB
     - 2.3 dB
     - 12.0 dB
     - 0.3 dB
   * - Input power at P1dB
     - 6.2 dBm
     - 4.7 dBm
     - 6.4 dBm
     - 4.2 dBm
     - 7.0 dBm

Thin-oxide stress
-----------------

Both drive benches print the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive, which ends about 10 dB past P1dB. The goal is 1.98 V. The figures come from the CI run of commit 3a4817e, with the core extracted. Extracted devices carry Magic's numbers, so the table names them by what they are.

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
     - 1.65 V
     - 1.64 V
     - 2.010 V
     - 1.64 V
     - the detector follower, gate to substrate, at ss_1v62_m40, and elsewhere a device that spans the rails (the body to source of the envelope pair's det side)
   * - drive_lo
     - 2.76 V
     - 2.92 V
     - 3.01 V
     - 2.48 V
     - 3.00 V
     - the driver's input transistor (Mlo), gate to source

At ff_1v98_m40 the supply itself is 1.98 V, and its on-chip bounce just after a drive step takes every device that spans the rails to 2.010 V. In the low range the last step drives rfin at +16 dBm available, 10 dB past the range's input P1dB, and that alone swings the driver's gate by 2 V. The low range stays below 1.98 V up to about +10 dBm of available input power at every corner, so it should not be driven harder than that. The design notes give the reasons in the section "Thin-oxide stress".

Behavioural model
-----------------

``model/oshtide_pa.va`` models one range of the IP as a complex-baseband block for system simulation, and ``make model`` compiles it with OpenVAF into ``build/model/oshtide_pa.osdi`` for ngspice. Its four ports carry the I and Q of two peak envelopes, referred to ground.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Envelope
   * - in_i, in_q
     - the wave that a 50 ohm source delivers into a matched input, that is half the source's open-circuit voltage, so the available input power is ``|x|^2 / 100`` W
   * - out_i, out_q
     - the voltage on the 50 ohm load at rfout, so the output power is ``|y|^2 / 100`` W

The gain in dB and the phase in degrees are polynomials of degree 8 in the available input power between p_low and p_high, the first and last levels of the stepped drive. Below p_low the gain is held, and above p_high the output power is held. The envelope follows the input amplitude through one pole at fc, the corner of the envelope path at pa_gate. While the envelope lags the drive, the gain and phase move by kg and kq per dB of lag, each quadratic in the drive. The model bench writes the parameters of both ranges at each corner as ``.model`` lines into ``oshtide_pa.cards`` in its run folder, for example

.. code-block:: none

   .control
   pre_osdi build/model/oshtide_pa.osdi
   .endc
   .include oshtide_pa.cards
   Npa in_i in_q out_i out_q pa_hi

The bench fits both ranges at every sign-off corner to the transistors of the same corner (the core extracted) and compares them at the five drive levels up to P1dB that it leaves out of the fit. It then drives the high-range model with 2,560 chips of QPSK at 3.84 Mcps (seed 3840, root-raised-cosine with a roll-off of 0.22, eight samples a chip) at an average output 3 dB below the transistors' P1dB, and integrates the output spectrum over 3.84 MHz channels at 0 and 5 MHz on either side. The sign-off table above holds the agreement and the ACLR. The step-response error is the largest difference in output power between the model and the transistors from 2.5 ns after each edge of the envelope stimulus on, with and without the model's bias term.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
   * - ACLR at 5 MHz, lower and upper side
     - 36.2, 35.8 dB
     - 35.5, 35.3 dB
     - 37.2, 37.2 dB
     - 35.4, 35.4 dB
     - 35.5, 35.6 dB
   * - Average output of the ACLR record
     - 11.3 dBm
     - 10.8 dBm
     - 9.8 dBm
     - 10.4 dBm
     - 9.8 dBm
   * - Envelope pole, high and low range
     - 32.7, 11.2 MHz
     - 28.1, 12.0 MHz
     - 26.0, 9.3 MHz
     - 34.6, 14.0 MHz
     - 27.0, 8.8 MHz
   * - Step-response error, high range, with and without the bias term
     - 0.37, 2.04 dB
     - 0.49, 2.74 dB
     - 0.40, 1.93 dB
     - 0.60, 1.95 dB
     - 0.38, 1.79 dB
   * - Step-response error, low range, with and without the bias term
     - 1.19, 6.59 dB
     - 0.93, 6.25 dB
     - 0.99, 6.38 dB
     - 0.81, 2.70 dB
     - 1.00, 6.10 dB

The figures come from the model bench in the CI run of commit 3a4817e. The low range's envelope path falls more slowly than it rises, which one pole cannot follow, so its step-response error stays near 1 dB.

.. figure:: model_am.png
   :alt: gain and phase against available input power, transistors and model, both ranges at tt

   AM-AM and AM-PM of both ranges at tt. The line is the model, the dots are the transistors' stepped drive, and the squares are the five levels left out of the fit.

.. figure:: model_step.png
   :alt: output power after a step down in drive, transistors and model, both ranges at tt

   Output power after the first step down of the envelope stimulus at tt. Right after the step the bias still sits at the higher drive, and the model's bias term follows it.

.. figure:: aclr_spectrum.png
   :alt: spectrum of the high-range model's output under QPSK at tt

   Spectrum of the high-range model's output at tt under the QPSK record, in 30 kHz, with the three 3.84 MHz channels shaded.

The three plots are drawn by doc/plot_model.py (``make model-plots`` redraws them) from the model bench's run folder at tt in the CI run of commit 3a4817e.
