Design notes
============

These notes keep the failures we met while bringing up the first-cut schematic, each with its cause and the fix. Figures are from ``signoff sim signoff/oshtide.toml BENCH --corner C`` on the schematic unless a note says otherwise.

How the first cut works
-----------------------

The driver is two nfet_01v8 segments (100 um always on, 200 um in the high range) on one gate, biased at 20 uA/um from a 5 um diode fed with 100 uA, so the driver draws 2 mA in the low range and 6 mA in the high range. Each segment sits under a g5v0d10v5 switch, so an idle thin-oxide device never sees the interstage swing. The output stage is two 600 um common-source segments on one gate, each under 2.48 mm of g5v0d10v5 common-gate. The low segment is always on and the high segment's common-gate gate is switched between vdd_pa and vss_pa.

The CS gate is fed from the reference diode (1/60 of the CS width) through 400 ohm. The reference carries a quiescent current (20 uA, plus 70 uA in the high range) and the share of the pair's tail that reaches it. The pair compares the detector with its replica. Its rep side is an eighth of its det side, so at rest it passes little of the tail, and as the drive grows the tail (150 uA, plus 450 uA in the high range) steers into the reference. The gate bias therefore only rises from its quiescent value.

Failures and fixes
------------------

In-band instability from the ground bondwires
   The first cut, with the interstage (Lint = 5 nH) resonant at 1.95 GHz, had S22 above 0 dB from 1.9 to 2.5 GHz and mu of 0.63 in the high range at tt. With the vss_pa bondwires shorted the same circuit was stable, and with the CS gate terminated in 50 ohm it was stable too. The load current returns through the output stage's own ground bondwires, and a gate network that resonates with the CS gate capacitance turns that ground bounce into a large gate-source voltage with the wrong phase. We detuned the interstage (Lint = 9 nH, resonance below the band), put 15 ohm in series with the CS gate and made the bias feed 400 ohm into a 5 pF reference decoupling, which damps the gate network. mu is now 1.0072 or more in the high range at every corner.

Input coupling capacitor too small
   Cin was 1.8 pF, whose 45 ohm of reactance left S11 at -4.6 dB. It is now 10 pF.

Adaptive bias that hardly moved the bias
   With a balanced pair and a 100 uA tail, the detector rose by 0.18 V at P1dB but the CS gate moved by only 17 mV, because the reference diode sits near threshold and a 33 % rise in its current is worth about 10 mV. At ss_1v62_85 the P1dB was 8.3 dBm. We unbalanced the pair (1:8), raised the tail to 600 uA in the high range and switched the tail with the range. The high-range P1dB at tt went from 12.7 dBm to 13.8 dBm and its PAE from 26.8 % to 29.1 %.

Low range limited by the driver
   The first low range used a 50 um driver segment (1 mA) and a 300 um CS segment, and compressed at -6.6 dBm. The interstage presents only about 140 ohm, so a class-A driver at 1 mA cannot swing the CS gate far enough. The driver's low segment is now 100 um (2 mA), the CS segments are 600 um each and the adaptive tail also acts in the low range. The low-range P1dB at tt is 4.9 dBm, with 5.3 to 6.0 mW of quiescent power over 20 mismatch samples.

Envelope window too short
   The envelope bench first stepped the carrier at 30 ns and 90 ns with 60 ns windows, and the fit refused the down step because the last 20 % of its window was still moving. The windows are now 120 ns (steps at 40 ns and 160 ns).

Stability lost at ff when the quiescent current rose
   Raising the high-range quiescent top-up from 30 uA to 90 uA gave mu of 0.78 to 0.95 near 1.2 GHz at ff_1v98_m40, where the gain reaches 27 dB. The top-up is 70 uA now, beside a 20 uA share that serves both ranges, and mu at ff_1v98_m40 is 1.0072.

Open misses at the slow corners
-------------------------------

The slow corners at 1.62 V miss four rows, which stay in ``signoff/pending``. At ss_1v62_85 the high-range P1dB is 9.9 dBm. The stepped drive shows the CS gate swing saturating near 0.42 V while the driver's CS drain falls to 30 mV at the carrier's trough and the output stage's CS drain falls to 0.16 V, so both cascodes run out of headroom and the driver's swing ends there. The gain also expands by 2 to 3 dB before it compresses, and our P1dB is taken 1 dB below the peak gain, which is stricter than taking it from the first step.

We tried three changes on this corner, each recorded by its bench output:

#. More quiescent current (90 uA top-up) and driver switches twice as wide: 11.8 dBm at ss_1v62_85, but mu fell to 0.78 at ff_1v98_m40.
#. Lint of 9 nH with a 20 ohm gate resistor: stable everywhere, 9.5 dBm at ss_1v62_85.
#. From there, a driver at 7.5 mA (9.5 dBm), a 15 ohm gate resistor (9.9 dBm, the design now) or a 700 uA tail (9.5 dBm).

The next step is the interstage itself. Its loss is set by the damping that stability needs, so we will look at a stabilisation that does not load the interstage at 1.95 GHz, and at wider driver switches with the interstage retuned for their capacitance.

The envelope corner is 16.5 MHz at ss_1v62_85 and 18.9 MHz at ss_1v62_m40, set by the down step. After a drop in drive the detector's hold capacitor discharges at its sink current (50 uA into 1 pF), so the step back down is slew-limited. A larger sink or a smaller hold capacitor trades against ripple at 2 f0.

The low-range P1dB is -4.4 dBm at ss_1v62_85 and 0.8 dBm at ss_1v62_m40, because the low range rests deep in class AB (about 1 uA/um) and its small-signal gain there is about -15 dB.
