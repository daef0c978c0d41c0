oshtide-relay datasheet
=======================

oshtide-relay is a linear power-amplifier driver for 1.95 GHz on SKY130, made for the uplink transmitter of a fixed multi-hop relay node. The range_hi pin selects one of two ranges. The high range gives at least 12 dBm of output P1dB into 50 ohm for the hop from the relay to the base station, and the low range serves the short hop from the user to the relay on less than 7 mW of quiescent supply power.

A common-source driver with a resistive 50 ohm input match drives a cascode class-AB output stage. The stage is linearized by adaptive bias, which raises its class-AB bias with the signal envelope. The input is matched to 50 ohm, the output drives a 50 ohm load, and both are AC coupled. The output stage, its envelope detector and its bias generator make up the drawn core (pa_core), and the driver is drawn as a block of its own. The interstage and the output network sit around them, and their coils are not drawn.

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
     - a pair of parallel 1 nH bondwires (0.1 ohm each, uncoupled) for each stage, vss_drv for the driver and vss_pa for the rest
   * - Coils
     - lumped, off the core, with a Q of 10 at 1.95 GHz: 8 nH interstage, 1.6 nH drain choke and 1.6 nH series output coil

Every testbench holds these bondwires and coils, so every figure below assumes them. The stability rows are also judged with each ground bondwire 30 % shorter and 30 % longer (0.7 and 1.3 nH), with the two wires of each pair uncoupled. A package or a coil that differs further moves the match, the gain and the stability margin, and the figures must then be simulated again.

Sign-off results
----------------

The specification's rows are judged at the five corners of the locked limits and at ff_1v98_85, a corner of the specification's ranges that the project adds, where the high range's DC power is highest for its output.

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
   * - ff_1v98_85
     - ff
     - 1.98 V
     - 85 C
     - low

The kit's fs section gives nfet_01v8 a higher threshold than ss does, so fs_1v62_85 is the slowest corner of the signal path. A row's bound is inclusive. The low-range quiescent power is judged at tt only, on every one of 20 mismatch samples, and the table gives the least and the greatest. The whole-IP gain row is also judged at tt only, beside the settling row that holds at every corner. The stretch row gates nothing.

The Source column says what a figure was simulated on. "extracted blocks" means that pa_core and the driver were extracted from their layouts with their wiring capacitance, their parallel fingers merged into one device each, while the coils and the interstage's capacitor and resistors were simulated as schematics. signoff's own table calls these rows "schematic", because the coils, which lie off the chip, have no layout. A row labelled "schematic" was simulated with every block as a schematic. Rows marked "model" are judged on the behavioural AM-AM and AM-PM model rather than on transistors. The table's caption names the run that made its figures.

.. include:: datasheet_table.rst

Every row of the specification is met at all six corners. The rows marked as the project's own hold the IP stable from 0.01 to 20 GHz with each ground bondwire at 0.7, 1 and 1.3 nH and the two wires of each pair uncoupled, show that a kick at rfin rings down in the 50 ohm fixture, and give the low range's ACLR on the model at 3 dB below its P1dB and at -1 dBm average output. Those two miss their 33 dB (26.1 to 32.0 dB and 18.9 to 23.9 dB): inside 7 mW the low range rests deep in class AB, its gain expands by 12 to 19 dB and its phase turns by 53 to 96 degrees up to P1dB. They are listed in signoff/pending, and the design notes give the analysis and the three attempts made ("The low range").

The rows are judged with the blocks' wiring capacitance only. With the core's resistance extracted as well (``make rc`` at commit 303a6b2, outside CI), the high range gave 11.41 dBm of P1dB and 19.8 % PAE at ss_1v62_85, below its rows; the supply path that caused most of it was widened afterwards and the run has not been repeated. doc/layout.rst gives the runs.

Over 300 mismatch samples at tt (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt`` at commit 15c2c36, outside CI, with the core extracted as a single row and the driver as a schematic, not repeated since) the low-range quiescent power has a mean of 5.72 mW and a sigma of 0.221 mW, so the mean plus three sigma is 6.38 mW. The design notes give the spread of the other figures in the section "Mismatch".

Small-signal response
---------------------

.. figure:: sparam.png
   :alt: S11, S21, S22 and mu of both ranges against frequency at tt

   S11, S21, S22 and mu of both ranges from 0.1 to 10 GHz at tt, with both blocks extracted. The grey line marks 1.95 GHz.

The plot is drawn by doc/plot_sparam.py (``make plots`` redraws it) from the sparam records of ``make plots`` on the circuit of commit 445f13f, with both blocks extracted. mu stays above 1 over the whole sweep in both ranges, and its least value sits at 0.1 GHz. The sparam bench also sweeps 0.01 to 20 GHz, and sparam_pkg repeats that sweep with each ground bondwire at 0.7 and 1.3 nH. In ``signoff run`` at commit 445f13f mu stays at 1.005 or more in both ranges at every corner and bondwire length, the least at 10 MHz where the IP is passive (at commit 15c2c36 it was 1.032 or more above 0.1 GHz). Over 20 mismatch samples with the 1.3 nH bondwires, two at ff_1v98_m40 reach only 0.993 and 1.0010 (``signoff sim`` at commit 445f13f, outside CI). The output network sets the stage's load line from the 50 ohm load rather than matching the stage's output, so S22 is only -3.0 to -4.2 dB at 1.95 GHz. The same run gives these figures at 1.95 GHz.

.. list-table::
   :header-rows: 1

   * - At 1.95 GHz
     - High range, tt
     - High range, fs_1v62_85
     - Low range, tt
     - Low range, fs_1v62_85
   * - S11
     - -24.9 dB
     - -25.3 dB
     - -19.7 dB
     - -18.9 dB
   * - S21
     - 20.1 dB
     - 16.5 dB
     - -14.3 dB
     - -21.2 dB
   * - S12
     - -55.8 dB
     - -56.7 dB
     - -56.0 dB
     - -57.0 dB
   * - S22
     - -3.1 dB
     - -3.0 dB
     - -4.2 dB
     - -3.9 dB

Large-signal response
---------------------

.. figure:: drive_worst.png
   :alt: output power, gain and PAE against input power for both ranges at tt and fs_1v62_85

   Output power, gain and PAE against available input power for both ranges at tt and at fs_1v62_85, with both blocks extracted.

The plot is drawn by doc/plot_drive.py (``make plots`` redraws it) from the stepped-drive records of the same ``make plots`` run. Each drive bench steps the available input power in 14 steps of 40 ns, drive_hi by 2 dB from -23 dBm and drive_lo by 2.7 dB from -16 dBm. fs_1v62_85 is the slowest corner of the signal path, with the least high-range gain and P1dB and the least low-range P1dB.

At the high range's P1dB the whole IP draws 54 mA at tt and 46 to 49 mA at the other corners, and the output network loses 1.65 to 1.81 dB between the drain and rfout. These figures are printed by the drive_hi bench in ``signoff run`` at commit 445f13f, with both blocks extracted.

The low range rests deep in class AB, so its small-signal gain is low, and its gain expands and its phase turns strongly before it compresses. The table gives S21 from the sparam bench, the gain of drive_lo's first step (-16 dBm available), the expansion from there to the peak gain (the gain at P1dB plus 1 dB), the phase turn from the first step to P1dB, the available input power at P1dB, the PAE at P1dB and the model's ACLR at 3 dB below P1dB and at -1 dBm average output. The figures come from ``signoff run`` at commit 445f13f, with both blocks extracted.

.. list-table::
   :header-rows: 1

   * - Low range
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
     - ff_1v98_85
   * - S21 at 1.95 GHz
     - -14.3 dB
     - -13.6 dB
     - -19.1 dB
     - -5.8 dB
     - -21.2 dB
     - -11.7 dB
   * - Gain at -16 dBm in
     - -12.8 dB
     - -11.6 dB
     - -18.0 dB
     - -2.8 dB
     - -20.2 dB
     - -10.6 dB
   * - Expansion up to the peak gain
     - 18.5 dB
     - 16.1 dB
     - 15.8 dB
     - 12.4 dB
     - 16.0 dB
     - 14.7 dB
   * - Phase turn up to P1dB
     - 83 deg
     - 82 deg
     - 94 deg
     - 53 deg
     - 96 deg
     - 72 deg
   * - Input power at P1dB
     - 8.1 dBm
     - 6.8 dBm
     - 8.6 dBm
     - 6.6 dBm
     - 8.8 dBm
     - 9.7 dBm
   * - PAE at P1dB
     - 17.0 %
     - 12.3 %
     - -11.6 %
     - 27.1 %
     - -18.4 %
     - 12.1 %
   * - ACLR, 3 dB below P1dB
     - 26.1 dB
     - 26.5 dB
     - 26.5 dB
     - 32.0 dB
     - 26.2 dB
     - 28.4 dB
   * - ACLR at -1 dBm out
     - 18.9 dB
     - 19.9 dB
     - 22.2 dB
     - 21.7 dB
     - 23.9 dB
     - 20.8 dB

Thin-oxide stress
-----------------

Both drive benches print the largest voltage between any two terminals of any thin-oxide transistor in the simulated netlist over the whole stepped drive, which ends about 10 dB past P1dB. The goal is 1.98 V. The figures come from ``signoff run`` at commit 445f13f, with both blocks extracted. Extracted devices carry Magic's numbers, so the table names them by what they are.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 8 8 8 42

   * - Bench
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
     - ff_1v98_85
     - Worst device
   * - drive_hi
     - 1.83 V
     - 1.65 V
     - 1.64 V
     - 2.011 V
     - 1.64 V
     - 2.005 V
     - a detector follower, its vdd_pa terminal to its body, which spans the rails
   * - drive_lo
     - 3.54 V
     - 3.74 V
     - 3.87 V
     - 3.17 V
     - 3.86 V
     - 3.33 V
     - the driver's high segment (Mhi), gate to drain

At ff_1v98_m40 the supply itself is 1.98 V, and its on-chip bounce just after a drive step takes the devices that span the rails to 2.011 V, and at the corner crossings of the high supply (``make crossings`` at commit 445f13f) to 2.014 V. In the low range the last step drives rfin at +19.1 dBm available, 10 dB past the range's largest input P1dB, and that alone swings the driver's gate by 2.8 V. Step by step (the run at commit 15c2c36) the low range stays at or below 1.98 V up to +8.3 dBm of available input power at the slow corners and +11.0 dBm at tt, just past its P1dB, so it should not be driven harder than that; at ff_1v98_m40 the 1.98 V supply's own bounce gives 1.98 to 2.02 V at every step. The design notes give the reasons in the section "Thin-oxide stress".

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

The bench fits both ranges at every sign-off corner to the transistors of the same corner (the core extracted) and compares them at the five drive levels up to P1dB that it leaves out of the fit. It then drives the model of each range with 2,560 chips of QPSK at 3.84 Mcps (seed 3840, root-raised-cosine with a roll-off of 0.22, eight samples a chip) at an average output 3 dB below the transistors' P1dB, and the low range's also at -1 dBm, and integrates the output spectrum over 3.84 MHz channels at 0 and 5 MHz on either side. The sign-off table above holds the agreement and the ACLR. The step-response error is the largest difference in output power between the model and the transistors from 2.5 ns after each edge of the envelope stimulus on, with and without the model's bias term.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - fs_1v62_85
     - ff_1v98_85
   * - High-range ACLR at 5 MHz, lower and upper side
     - 35.5, 35.0 dB
     - 38.0, 37.6 dB
     - 39.2, 39.1 dB
     - 35.6, 35.4 dB
     - 38.2, 38.3 dB
     - 36.5, 36.3 dB
   * - Average output of the high range's ACLR record
     - 11.3 dBm
     - 10.6 dBm
     - 9.4 dBm
     - 10.6 dBm
     - 9.5 dBm
     - 10.3 dBm
   * - Average output of the low range's first ACLR record
     - 9.8 dBm
     - 7.4 dBm
     - 2.3 dBm
     - 12.3 dBm
     - 0.6 dBm
     - 9.9 dBm
   * - Envelope pole, high and low range
     - 30.8, 34.1 MHz
     - 26.4, 32.0 MHz
     - 24.2, 26.7 MHz
     - 36.4, 50.1 MHz
     - 25.7, 24.8 MHz
     - 30.6, 35.3 MHz
   * - Step-response error, high range, with and without the bias term
     - 0.32, 1.81 dB
     - 0.34, 1.98 dB
     - 0.32, 1.53 dB
     - 0.53, 2.08 dB
     - 0.40, 1.67 dB
     - 0.35, 1.46 dB
   * - Step-response error, low range, with and without the bias term
     - 1.03, 5.54 dB
     - 1.01, 5.33 dB
     - 0.78, 4.91 dB
     - 1.28, 1.85 dB
     - 0.76, 4.65 dB
     - 1.28, 3.69 dB

The figures come from the model bench in ``signoff run`` at commit 445f13f, with both blocks extracted. The low range's envelope path falls more slowly than it rises, which one pole cannot follow, so its step-response error stays near 1 dB.

.. figure:: model_am.png
   :alt: gain and phase against available input power, transistors and model, both ranges at tt

   AM-AM and AM-PM of both ranges at tt. The line is the model, the dots are the transistors' stepped drive, and the squares are the five levels left out of the fit.

.. figure:: model_step.png
   :alt: output power after a step down in drive, transistors and model, both ranges at tt

   Output power after the first step down of the envelope stimulus at tt. Right after the step the bias still sits at the higher drive, and the model's bias term follows it.

.. figure:: aclr_spectrum.png
   :alt: spectrum of the high-range model's output under QPSK at tt

   Spectrum of the high-range model's output at tt under the QPSK record, in 30 kHz, with the three 3.84 MHz channels shaded.

The three plots are drawn by doc/plot_model.py (``make model-plots`` redraws them) from the model bench's run folder at tt in ``make plots`` on the circuit of commit 445f13f, with both blocks extracted.
