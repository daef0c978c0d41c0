Design review
=============

The architecture was first reviewed before any circuit was designed. The
reviewers had only the specification, the architecture and the locked limits.
They worked concrete cases by hand from the PDK's model files and reported only
the faults they could show with a failing case. Nothing was simulated at that
stage, so every number below is a hand estimate that the testbench in the last
column replaces. The fixes are in the architecture as it now stands, and no
requirement of the specification was eased.

Findings
--------

A sign-off row named under "Covered by" is checked at the five sign-off corners
tt, ss_1v62_m40, ss_1v62_85, ff_1v98_m40 and fs_1v62_85 unless the row says
otherwise.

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
     - The model bench fits the bias term to the output envelope from 2.5 to
       40 ns after each edge of its envelope stimulus and prints the
       step-response error with and without it (0.37 against 2.04 dB in the
       high range at tt, in the CI run of commit 3a4817e).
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
       2.48 mm CG rows let the CS drain fall to 0.16 V there. As built, the
       CG is 4.96 mm over the 800 um low-range CS segment and 2.48 mm over
       the 400 um high-range one, 7.44 mm in all, as the design notes
       record.

Rejected cases
--------------

The first round worked and dropped the following cases, each for the reason given:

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

Review of the first cut
-----------------------

A second round looked at the first cut as built, on the schematic, and at the
plan for drawing the core. One reviewer read the plan, the netlists, the
testbenches and the PDK's files and worked cases by hand, and separate decks
checked stability, overdrive and corner crossings on the project's netlists.
The fixes are in the design as it now stands. Unless a row says otherwise, a
sign-off row under "Covered by" is judged at the five corners tt, ss_1v62_m40,
ss_1v62_85, ff_1v98_m40 and fs_1v62_85, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The bench's 1 pF across the ibias source held mu up. With a plain
       source, mu was 0.9988 at 10 GHz in the low range at ff_1v98_m40.
     - serious
     - The fixture keeps the source's 1 Mohm and drops the capacitor, and
       the core decouples the ibias pin (and with it the sinks' gates) with a
       1.8 pF MIM. That MIM did not move mu, because the bench's capacitor had
       been a second return to the board's ground, so the output match's
       shunt MIM now has 6 ohm in series, which keeps mu above 1 up to
       10 GHz.
     - mu_hi and mu_lo rows (sparam bench) with that fixture, and 20
       mismatch samples of sparam at every corner outside CI, recorded in the
       design notes.
   * - R11
     - RF reached the driver's switch gate sw_hi through the 300 um switch,
       and the 1 to 2 um inverter driving it saw 2.52 V at high drive.
     - serious
     - An undamped 10 pF MIM bypasses sw_hi. The inverters and range switches
       that span the whole supply are thick-oxide devices. The stress figure
       covers every thin-oxide transistor of the simulated netlist.
     - stress_max_v and the stress_worst line of drive_hi and drive_lo, every
       corner, in the README. No sign-off row holds them.
   * - R12
     - vb_drv had 1.8 pF, 45 ohm at f0, so the input's RF reached the bias
       pfet (2.37 V) and the driver's bias.
     - moderate
     - 13 pF on vb_drv. It also took the envelope overshoot below 0.1 % and
       was the first half of the low range's fix at fs_1v62_85.
     - drive_lo's stress figure, op1db_lo and env_overshoot rows.
   * - R13
     - At fs_1v62_85, where nfet_01v8 is slowest, the low-range P1dB was
       0.95 dBm and the driver's CS drain fell to 0.12 V.
     - serious
     - fs_1v62_85 is a sign-off corner. The driver's low switch is 300 um, so
       its CS drain keeps its headroom, and vb_drv is an AC ground.
     - op1db_lo and every row at fs_1v62_85.
   * - R14
     - The envelope overshoot was 10.48 % at ff, 1.62 V, -40 C with res and
       cap low, from the driver's bias sagging after a step.
     - serious
     - The sag came from RF rectified on vb_drv, which 13 pF removed.
     - ``make crossings`` (ff_1v62_m40 among fifteen crossings), recorded in
       the design notes.
   * - R15
     - One device a finger in the extracted netlist would make the top bench
       take over an hour a corner.
     - serious
     - ``make extract`` merges parallel fingers into one device each
       (layout/merge_fingers.py), and signoff simulates that netlist through
       ``extracted``. The top bench ramps the supplies on a coarse step.
     - The README's CPU table and CI wall time.
   * - R16
     - Magic extracts high-po resistors as width classes that LVS keeps apart
       from the generic model, and the classes' heads dominate a short
       resistor's value.
     - serious
     - The core's resistors are written as their classes. Rb is a 5.73 um
       wide resistor 3 um long, so its body sets its value, and the
       envelope path is closed on the extracted core.
     - LVS of pa_core; env_corner, env_overshoot and core_env_corner rows.
   * - R17
     - The plan's margin rule did not close, and extraction loads pa_gate
       and the reference node.
     - moderate
     - The schematic was closed with margin, then re-closed on the
       extracted core. The extraction took 2.4 MHz of envelope corner, more
       than estimated, which the reference and its currents at 1.5 times
       and the wider Rb gave back.
     - env_corner and core_env_corner rows.
   * - R18
     - A strap sized for electromigration alone drops 60 to 120 mV at the
       110 mA peak, which a capacitance-only extraction cannot see.
     - serious
     - The stage is folded into four slices fed from a corridor of spines
       at their middles, long straps carry their cuts in 5 um blocks, and
       the CS sources carry three columns of licons. The drops from the
       pins to the farthest fingers are 16.8 mV on the drain and 16.1 mV on
       vss_pa at 110 mA (make drops at commit 3fbb069), against 77 and
       60 mV on the single row. P1dB and PAE with resistance extracted are
       in doc/layout.rst, and the corners not yet run are listed in
       signoff/pending.
     - ``make drops`` and ``make slice``; ``make rc`` at the three slow
       corners, recorded in doc/layout.rst and the design notes.
   * - R19
     - pq_lo sat 2.3 to 2.5 sigma below 7 mW.
     - serious
     - Larger ibias and pfet mirror devices and a smaller low-range tail,
       chosen from each device's share of the spread.
     - pq_lo row (20 samples in CI), and a 300-sample run outside CI
       recorded in the design notes.
   * - R20
     - The low range's small-signal gain is negative at most corners and no
       row or table showed it.
     - moderate
     - Shown, not raised: the README lists the low range's gain and
       expansion at every corner.
     - sparam prints gain_lo_db at every corner.
   * - R21
     - With ibias at 0 the detector's divider still drew 16 to 26 uA.
     - minor
     - The divider ends in an nfet gated by the ibias diode, and the port
       table states the standby power.
     - ``make standby`` (design/standby.toml), recorded in the design notes.

The second round dropped three cases: extra capacitance on the CS drains and
the drain (at most 0.2 dB of P1dB), a thermal gradient across the rows (1 to
2 K, 2 % on the mirror), and the MIM plate order and the thick-beside-thin
oxide split in LVS.

Review of the built specification
---------------------------------

A third round looked at the design when every locked row was met at the five
corners on the extracted core. Separate decks checked the finger merge,
stability beyond the sign-off sweep, corner crossings, load mismatch and
overdrive, and the transistors' own ACLR on a QPSK record, and hand
calculations checked the plans for the low range, the folded stage and the
drawn driver. The fixes below are in the design as it now stands, or are listed as
open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The merged netlist wrote each group of fingers with nf, so a merged
       device shared one body network (the kit's rbodymod = 1) among all its
       fingers. It read the gain 0.5 to 0.8 dB low and passed mu_hi at
       ff_1v98_m40 (1.027) where Magic's netlist missed it (0.987).
     - serious
     - Each group is one finger with m and the kit's mult set to the count.
     - tests/test_merge_spice.py; ``make unmerged`` against Magic's
       netlist, recorded in the design notes; mu_hi.
   * - R23
     - Above the sign-off sweep the high range was only conditionally stable
       (mu -0.55 at 15.7 GHz at ff_1v98_m40).
     - serious
     - The loop through both ground bondwire pairs and the driver's cascode
       was found by making one element ideal at a time, and damped with an
       interstage damper to vss_drv, 25 ohm of gate resistance and 50 ohm on
       the high driver switch's gate. sparam sweeps 0.01 to 20 GHz.
     - mu_wide_hi and mu_wide_lo, rows of the project's own; the kick bench.
   * - R24
     - With each ground bondwire at 1.3 nH, mu_hi fell below 1 inside the
       band at every corner.
     - serious
     - The same fix; sparam_pkg repeats the wide sweep at 0.7 and 1.3 nH.
     - mu_short_gnd_hi/lo and mu_long_gnd_hi/lo, rows of the project's own.
   * - R25
     - The low range's envelope path falls at about 11 MHz and no row
       judged it.
     - serious
     - The low range's reference runs four times the current in four times
       the width (a segment switched in with the range), with a 325 uA tail:
       25.7 to 47.7 MHz. See the design notes, "The low range".
     - env_corner_lo and env_overshoot_lo.
   * - R26, R27, R28
     - The low range rests at about 0.7 uA/um: negative small-signal gain,
       13 to 22 dB of expansion and 26 dB of transistor ACLR at tt; the
       first plan's targets were out of the 7 mW budget; drive_lo starts too
       close to P1dB.
     - serious
     - Analysed and attempted three ways in the design notes ("The low
       range"): the common-gate rows' cascode node loses 10 to 15 dB at the
       low range's rest current, and no split inside 7 mW keeps P1dB at
       3 dBm at fs_1v62_85 with 33 dB of ACLR. drive_lo starts 22 dB below
       the least input P1dB.
     - aclr_lo and aclr_lo_rated, rows of the project's own, listed in
       signoff/pending with their figures.
   * - R29
     - A higher interstage load for low-range gain moves the shared
       interstage toward the band.
     - serious
     - Dropped from the plan.
     - mu_hi rows.
   * - R30
     - Folding the stage cuts only the straps' share of the drops seen with
       resistance.
     - serious
     - A slice alone (make slice) showed that the rest lay in each CS
       finger's own source contacts, one 185 ohm licon a cut, and three
       licon columns on the CS sources took the finger's share from about
       40 to 5 mV. Both drops now meet the 20 mV budget over the whole path.
     - make drops and make slice; core_rc rows in signoff/pending.
   * - R31
     - A follower dummy had its gate on vdd_pa and its body on vss_pa; the
       stress list named 2.012 V where ss_1v98_m40 gives more.
     - moderate
     - The follower row's end dummies are off devices, gate and source on
       vss_pa (their inner diffusion is a follower's drain). ss_1v98_m40 and
       ff_1v98_85 are among the corner crossings.
     - drive_hi's stress figure at every corner and at the crossings.
   * - R32
     - The stretch row misses at ff_1v98_85 and pq_lo rises with ibias 20 %
       high.
     - minor
     - Recorded at the crossings.
     - ``make crossings``.
   * - R33
     - The datasheet gave the series output coil as 2 nH.
     - minor
     - 1.6 nH, as in the netlist.
     - The datasheet.
   * - R34
     - The model's QPSK output record ended in a zero sample one rounding
       step past the transient.
     - minor
     - The transient stops a quarter sample past the record, and the reader
       refuses a row past the transient's stop.
     - tests/test_meas_wrdata.py.
   * - R35
     - The model's ACLR is 0.4 to 1.2 dB above the transistors' on the same
       QPSK record.
     - moderate
     - ``make qpsk`` records one transistor QPSK run a range at tt beside
       the model on the same record: the low range agrees within 0.06 dB,
       the high range's model is 0.86 dB optimistic. Refits of the bias term
       where the envelope peaks moved it by 0.1 dB at most; listed in
       signoff/pending (design notes, "The low range").
     - aclr_hi on the model; the recorded transistor runs.
   * - R36
     - The stability and standby sentences left out that the ground pairs are
       uncoupled and that ``make standby`` holds the low range.
     - minor
     - Both conditions are stated where the figures stand.
     - README and datasheet.
   * - R37
     - No sign-off corner was fast and hot at 1.98 V, where the rising CS
       drains raised the stage's rest current 38 % and PAE at P1dB fell to
       19.5 %.
     - serious
     - ff_1v98_85 signed off; the reference under a replica cascode.
     - pae_hi at ff_1v98_85.
