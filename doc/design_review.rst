Design review
=============

The architecture was reviewed once, before any circuit was designed. The
reviewers had only the specification, the architecture and the locked limits.
They worked concrete cases by hand from the PDK's model files and reported only
the faults they could show with a failing case. Nothing was simulated at that
stage, so every number below is a hand estimate that the testbench in the last
column replaces. The fixes are in the architecture as it now stands, and no
requirement of the specification was eased.

Findings
--------

A sign-off row named under "Covered by" is checked at the four corners tt,
ss_1v62_m40, ss_1v62_85 and ff_1v98_m40 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lint holds the driver drain at AC ground at envelope frequencies, so Rb
       charges the CS gate, Cc and Cdet together (3 to 4 pF). With Rb at 2 to
       3 kohm at res high the path corner is 12 to 18 MHz, under the
       specification's 20 MHz, which the envelope bench missed by fitting the
       reference current ahead of Rb (about 39 MHz).
     - serious
     - The Rb pole is budgeted at 30 MHz or more with res and cap high (Rb
       times the pa_gate capacitance at most 5.3 ns), with Rb about 1 kohm or
       a lumped bias choke and the detector and reference poles at 150 MHz or
       more. The envelope bench fits the per-carrier-period mean of
       v(pa_gate), which is the stage's own bias. As built, Rb is 300 ohm on
       about 6 pF at pa_gate, and the reference node's own resistance into
       its 3 pF is the slowest pole (see the design notes).
     - env_corner row (20.7 MHz at ss_1v62_85 in the last signoff run), and
       tests/test_meas_envelope.py for the fit.
   * - R2
     - The output stage's 0.16 S is only the large-gm limit of
       gm/(1 + jωLs·gm) with Ls = 0.5 nH. At the quiescent 9.5 mA the
       effective value is 0.09 to 0.11 S, so with the CG's current loss the
       stage gives 4 to 5 dB rather than 10 dB, and S21 is only 13 to 14 dB at
       ss_1v62_85 with the driver at a gain of 2.
     - serious
     - The stage gain is budgeted from the gm/ID tables at the quiescent
       point. The driver must give a voltage gain of at least 4 at ss_1v62_85
       into its real load (Q = 10 Lint, Cc divider, Rb and detector).
     - gain_hi row (sparam bench).
   * - R3
     - The choke's tank current (41 mA at f0) returned through the supply MIM
       and its 3 to 4 ohm damping resistor and lost 2 to 5 mW there. The
       output network then lost 1.35 to 1.6 dB against its 1 dB budget, and
       PAE at the worst corner fell to 18 to 19%.
     - serious
     - Each coil's cold end and each CG gate has an undamped MIM of about
       40 pF, and a separate series-RC damper across each supply takes the
       bondwire resonance. The remaining loss is counted in the 1 dB network
       budget.
     - pae_hi row. drive_hi and drive_lo also print the output network's
       loss (net_loss_db) from the drain voltage and the current into the
       choke and the DC block.
   * - R4
     - The specification's coil keeps its series resistance at DC, so a 2 nH
       choke (2.45 ohm) drops 0.12 V at P1dB and the drain swing from 1.62 V
       is 1.0 V instead of 1.12 V. That removed the margin of the P1dB target,
       and with the adaptive bias raising the current at P1dB the PAE fell to
       18.6 to 18.9%.
     - serious
     - The swing budget includes the drop, and the whole IP may draw at most
       47 mA at P1dB from 1.62 V, which bounds the envelope current at full
       drive. Every testbench uses the one coil in cells/coil.spice (ideal L in
       series with R = 2π f0 L / 10, the same R at DC).
     - op1db_hi and pae_hi rows, where ss_1v62_m40 and ss_1v62_85 are the hard
       cases. drive_hi also prints idd_p1db_ma for the 47 mA budget.
   * - R5
     - With the coil's loss placed across it instead of in series, the output
       network is nearly lossless at 0.1 GHz (about 15 mohm). ``|S22|`` is then
       0.9999 and mu can reach at most 1.0006, short of the 1.001 that the mu
       rows require.
     - serious
     - The parallel coil form is dropped and mu is computed with the
       specification's series coil. The mu code is checked on a lossless
       passive two-port, whose mu is exactly 1.
     - mu_hi and mu_lo rows (sparam bench, meas/stability.py), and the known
       answers in tests/test_meas_stability.py.
   * - R6
     - At about 7 CPU minutes per microsecond of 1.95 GHz transient the top
       bench took 21 to 26 minutes a corner. With the planted faults counted
       the run came to about 260 CPU minutes, far past the 30 minute aim
       for CI.
     - serious
     - The top bench ramps supply and bias without the tone on a coarse step,
       starts the tone from the settled state and toggles the range pin in
       800 ns windows. Every planted fault is counted in the CPU estimate, and
       a bench that runs long is shortened by count (steps, periods), never by
       a looser tolerance.
     - The README records each bench's CPU time at one corner and the wall
       time of CI.
   * - R7
     - The stepped drives only ever see a settled bias, so the model is fitted
       on ``e = |x|`` alone. Under QPSK the envelope lags ``|x|`` by 6 to 10%
       of the amplitude, which is outside the fitted data and is where ACLR is
       decided.
     - serious
     - The model's bias term is fitted from the envelope bench's RF output in
       the first nanoseconds after each amplitude step, and the model's step
       response is compared with that of the transistors.
     - Not covered yet. The model bench, which makes this comparison, is not
       built and is listed in signoff/pending.
   * - R8
     - An idle driver segment had an nfet_01v8 drain switch with its gate at
       0 V while its drain followed the interstage swing. Under high-range
       drive at ff and 1.98 V its Vgd and Vds reach 2.2 to 2.6 V, above the
       1.98 V that thin oxide takes, and ngspice models no breakdown that would
       show it.
     - moderate
     - The driver's range switches are nfet_g5v0d10v5 (cells/driver.spice),
       like the output stage's CG. The drive benches print the largest
       terminal voltage of each thin-oxide device.
     - Both drive benches print stress_max_v, the largest voltage between
       any two terminals of every thin-oxide device in the simulated netlist,
       and name the device and the pair. No sign-off row holds it.
   * - R9
     - At ss and -40 C the CG's threshold with body effect is about 1.0 V, so
       at the 110 mA peak the CS drain falls to about 0.2 V. It stays clear
       only with a CG of 4.5 to 6 mm (or its body tied to its source in a deep
       n-well) over a CS of about 1.4 mm.
     - moderate
     - The budget holds the CS drain at 0.25 V or more at peak current at
       ss_1v62_m40, and both devices are sized from the gm/ID tables.
     - op1db_hi at ss_1v62_m40 and ss_1v62_85 (drive_hi). The first cut's
       2.48 mm CG rows let the CS drain fall to 0.16 V there and the CG is
       now 3.72 mm a segment, as the design notes record.

Rejected cases
--------------

The following cases were worked and dropped, each for the reason given:

- A runaway loop through the detector's AC coupling was ruled out because the
  loop gain is about 0.1, which leaves a blip under 3% after the poles.
- The CS drain does not rise above 1.8 V at ff and 1.98 V, because it sits
  near 1.1 to 1.3 V there.
- The idle CG is not overstressed, because its swing stays inside the rating of
  the 5 V oxide.
- Mismatch does not threaten pq_lo, because it adds at most 0.4 to 0.7 mW to a
  5.2 mW budget against the 7 mW limit.
- The low-range P1dB and its segment were worked through and showed no fault.
- The output network's reactances with the bondwires are absorbed by Lm and Cm.
- The coil values and MIM areas are reasonable (Lm about 2 nH, Cm about
  1,200 µm²).
