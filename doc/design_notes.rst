Design notes
============

These notes describe the first-cut schematic and keep every failure we met on the way, each with its cause and its fix. A figure here comes from ``signoff sim signoff/oshtide.toml BENCH --corner C`` on the schematic, or from ``signoff run signoff/oshtide.toml`` where the note says so.

How the first cut works
-----------------------

The driver is two nfet_01v8 segments on one gate (100 um always on, 200 um more in the high range), biased at 20 uA/um from a 5 um diode fed with 100 uA. It draws 2 mA in the low range and 6 mA in the high range. Each segment sits under its own g5v0d10v5 switch (150 um and 300 um), so an idle thin-oxide device never sees the interstage swing. A 9 nH interstage coil and a 4 pF coupling capacitor with 15 ohm in series feed the output stage's gate.

The output stage is two common-source segments on one gate, 800 um always on and 400 um more in the high range, under 4.96 mm and 2.48 mm of g5v0d10v5 common-gate. The low segment's common-gate gate is tied to vdd_pa and the high segment's is switched between vdd_pa and vss_pa. Each gate has its own 39 pF bypass. The drain sees a 2 nH choke and a 3.2 nH series coil with 1.6 pF to ground at rfout.

The CS gate is fed from a reference diode (1/60 of the CS width) through 300 ohm, with 3 pF on the reference node. The reference carries a quiescent current (10 uA, plus 80 uA in the high range) and whatever the envelope pair steers into it. The pair compares the detector with its replica. Its rep side is an eighth of its det side, so at rest it passes little of its tail, and as the drive grows the tail (250 uA, plus 450 uA in the high range) moves into the reference. The gate bias therefore only rises from its quiescent value.

Failures and fixes
------------------

In-band instability from the ground bondwires
   The first cut had its interstage (Lint = 5 nH) resonant at 1.95 GHz. S22 was above 0 dB from 1.9 to 2.5 GHz and mu was 0.63 in the high range at tt. With the vss_pa bondwires shorted the same circuit was stable, and with the CS gate terminated in 50 ohm it was stable too. The load current returns through the output stage's own ground bondwires, and a gate network that resonates with the CS gate capacitance turns that ground bounce into a large gate-source voltage with the wrong phase. We detuned the interstage (Lint = 9 nH, resonance below the band), put 15 ohm in series with the CS gate and let the bias feed (300 ohm into 3 pF) damp the gate network too.

Input coupling capacitor too small
   Cin was 1.8 pF, whose 45 ohm of reactance left S11 at -4.6 dB. It is now 10 pF.

Adaptive bias that hardly moved the bias
   With a balanced pair and a 100 uA tail, the detector rose by 0.18 V at P1dB but the CS gate moved by only 17 mV. The reference diode sits near threshold, where a 33 % rise in current is worth about 10 mV. We unbalanced the pair (1:8), raised the tail and switched part of it with the range.

Low range limited by the driver
   The first low range used a 50 um driver segment (1 mA) and a 300 um CS segment, and compressed at -6.6 dBm at tt. The interstage presents only about 140 ohm, so a class-A driver at 1 mA cannot swing the CS gate far enough. The driver's low segment became 100 um (2 mA), the CS segments 600 um each, and the adaptive tail also acts in the low range.

Envelope window too short
   The envelope bench first stepped the carrier at 30 ns and 90 ns with 60 ns windows, and the fit refused the down step because the last 20 % of its window was still moving. The windows are now 120 ns (steps at 40 ns and 160 ns).

Stability lost at ff when the quiescent current rose
   Raising the high-range quiescent top-up from 30 uA to 90 uA gave mu of 0.78 to 0.95 near 1.2 GHz at ff_1v98_m40, where the gain reaches 27 dB. The top-up was cut back so that the high range's rest current in the reference stays near 90 uA.

High-range P1dB short at the slow corners
   With two 600 um CS segments under 2.48 mm of common-gate each, driver switches of 100 um and 200 um and a 20 ohm load line, the high-range P1dB was 9.9 dBm at ss_1v62_85 and 11.5 dBm at ss_1v62_m40. The stepped drive showed the CS gate swing saturating near 0.42 V while the driver's CS drain fell to 30 mV and the output stage's CS drain to 0.16 V at the carrier's peaks, so both cascodes ran out of headroom. The stage was also current-limited rather than voltage-limited, since the drain swing at P1dB was only 0.71 V. Three changes brought it to 12.6 dBm at ss_1v62_85: common-gate rows 1.5 times wider (7.44 mm in all), driver switches 1.5 times wider, and a higher load line (3.2 nH series coil and 1.6 pF shunt in place of 2 nH and 1.9 pF). We tried and dropped a 7.5 mA driver (no gain at ss_1v62_85), a 700 uA tail (none either) and twice-wide driver switches with a 7 nH interstage (mu of 0.81 at ff_1v98_m40).

Envelope corner at ss_1v62_85 and the rectifying reference
   The envelope corner was 16 MHz at ss_1v62_85. Printing the per-period means of the detector, the reference and pa_gate showed the detector settling in 3 to 6 ns and the reference node with its 5 pF as the slow pole, behind the reference diode's own resistance. With 1 pF and 300 ohm the corner rose to 22.6 MHz, but at ff_1v98_m40 the overshoot read 231 %. There the RF ripple that reached the reference diode through the feed rectified in its exponential characteristic and pulled the reference down as the drive rose, against the envelope current. The reference node now has 3 pF, which gives 20.7 MHz at ss_1v62_85 and 9.6 % overshoot at ff_1v98_m40. Both rows are met with little margin.

Planted fault re-aimed
   The planted fault (the switched common-gate segment without its gate bypass) first failed mu_hi at ff_1v98_m40. After the changes above the circuit stays stable without the bypass, but the segment then loses its headroom and the high-range P1dB falls below 12 dBm at three corners (8.4 dBm at ss_1v62_85 and 11.9 dBm at tt when the fault was re-aimed). The fault is aimed at op1db_hi now.

Low-range P1dB short at ss_1v62_85
   With two 600 um CS segments the low-range P1dB was 0.95 dBm at ss_1v62_85 against 2 dBm, and 5.5 dBm or more at the other corners. The low range rests deep in class AB, its gain expanded by about 5 dB from -2.8 dB before it compressed, and our P1dB is taken 1 dB below the peak gain, which is stricter than taking it from the first step. More rest current or a stronger envelope path helped, but the low-range quiescent power was already 5.68 to 6.91 mW over 20 mismatch samples, against 7 mW. These attempts were recorded, each at ss_1v62_85:

   #. A 350 uA low-range tail: 1.48 dBm, with up to 7.36 mW of quiescent power.
   #. A 40 uA low-range quiescent share: 1.53 dBm, with up to 8.09 mW.
   #. The same with a 75 um driver segment to pay for it: 0.04 dBm, with up to 7.26 mW.
   #. The driver's bias split with the range (1.5 mA in the low range) and the saving spent on a 40 uA share: 1.14 dBm, with up to 7.42 mW.

   The low segment was then made the wider one, 800 um under 4.96 mm, with the high segment 400 um under 2.48 mm, so the high range keeps 1.2 mm and 7.44 mm in all. The low range's quiescent share went from 20 uA to 10 uA, so its rest current stays where it was. A wider device needs less gate swing for the same current, and the driver's swing is what runs out. The low-range P1dB is now 3.2 dBm at ss_1v62_85 and 11.0 dBm at tt, with 5.57 to 6.80 mW of quiescent power, and the high range is unchanged (``signoff run``).

Corner crossings
----------------

``make crossings`` runs sparam, drive_hi, drive_lo and envelope once, outside CI, at six crossings of the specification's ranges that the sign-off corners do not cover (design/crossings.toml). They are ff at 1.62 V and 85 C, the passives at the far side of the transistors (ss with res and cap low at both temperatures, ff at -40 C with res and cap high), and tt with res and cap high and low. Slow and cold is the sign-off corner ss_1v62_m40 itself.

Every row that these benches feed was met at every crossing except two, both at 1.62 V and 85 C:

- The high-range P1dB is 11.87 dBm at ff with res and cap low.
- The low-range P1dB is 1.31 dBm at ss with res and cap low, against 3.2 dBm at ss_1v62_85, where res and cap are high.

Both are listed in signoff/pending under the key crossings, which the sign-off configuration does not read, so CI prints them without gating on them. The next step for both is the interstage, whose loss is set by the damping that stability needs.
