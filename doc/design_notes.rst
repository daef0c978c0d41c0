Design notes
============

These notes describe the design as it stands and keep every failure we met on the way, each with its cause and its fix. A figure comes from ``signoff sim signoff/oshtide.toml BENCH --corner C`` at the commit that made the change, or from the run that the note names. Since the core was drawn, every figure of the whole IP is taken with the core's merged extracted netlist in place of its schematic, and since the driver was drawn (commit f5f9102) with the driver's as well, the coils and the interstage staying schematics.

How it works
------------

The driver is two nfet_01v8 segments on one gate (100 um always on, 200 um more in the high range), biased from a 5 um diode fed with 100 uA in the high range (20 uA/um) and 75 uA in the low range. It draws 1.4 mA in the low range and 5.3 mA in the high range at tt. Each segment sits under its own 300 um g5v0d10v5 switch, so an idle thin-oxide device never sees the interstage swing. The high segment's switch gate (sw_hi) has a 10 pF bypass, and the input resistor's far end (vb_drv) 13 pF. An 8 nH interstage coil and a 4 pF coupling capacitor with 25 ohm in series feed the output stage's gate, and a damper of 60 ohm and 0.14 pF from the interstage to vss_drv and 50 ohm in the high switch's gate keep the IP stable above the band (see "Stability to 20 GHz").

The output stage is two common-source segments on one gate, 800 um always on and 400 um more in the high range, under 4.96 mm and 2.48 mm of g5v0d10v5 common-gate. The low segment's common-gate gate is tied to vdd_pa and the high segment's is switched between vdd_pa and vss_pa. Each gate has its own 39 pF bypass. The drain sees a 1.6 nH choke and a 1.6 nH series coil with 1.6 pF to ground at rfout, the last through 6 ohm. A 20 kohm resistor holds rfout at ground for DC.

The CS gate is fed from a reference (1/40 of the CS width) through 250 ohm, with 3 pF on the reference node vref. The reference's drain sits under a replica of the stage's cascode, a g5v0d10v5 whose gate is on vdd_pa like the stage's, so it follows the supply as the CS drains do, and a fold of two low-threshold pfets and two nfets closes its diode connection: it sinks from vref 7/8 of the current that the replica cascode carries. In the low range a plain diode segment 2.5 times the reference's width joins vref through a thick-oxide switch in its drain. The reference carries a quiescent current (100 uA, plus 75 uA in the high range) and whatever the envelope pair steers into it. The pair compares the detector with its replica. Its rep side is an eighth of its det side, so at rest it passes little of its tail, and as the drive grows the tail (325 uA, plus 650 uA in the high range) moves into the reference. The gate bias therefore only rises from its quiescent value. The switches and inverters that span the whole supply are thick-oxide devices.

Failures of the first cut
-------------------------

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

Closing the schematic at five corners
-------------------------------------

The first cut met every row at four corners with little margin. The fifth corner (fs, 1.62 V, 85 C, where nfet_01v8 is slowest), a plain bias source and the review's other findings broke that, and these notes keep what failed and how it was mended. Figures are from ``signoff sim signoff/oshtide.toml BENCH --corner C`` on the schematic at the commit that made the change.

Low-range P1dB at fs_1v62_85
   The low range gave 0.95 dBm at fs_1v62_85. Two things limited it. vb_drv, the far end of the 50 ohm input resistor, had 1.8 pF (45 ohm at f0), so the input's RF reached the bias node and rectified there. With 13 pF on vb_drv the low range gave 2.9 dBm. The driver's low switch (150 um of g5v0d10v5) then needed 1.2 V of gate drive at 2 mA, which left the CS drain at 0.42 V, and the carrier pulled it to 0.06 V at the troughs, where the driver went into triode. A 300 um switch runs at 7 uA/um, its CS drain sits 0.6 V up and swings less, and the low range gives 9.8 dBm there.

mu below 1 once the bench's bias capacitor went
   With the ibias source's 1 pF removed, mu fell to 0.9988 at 10 GHz in the low range at ff_1v98_m40. A 1.8 pF MIM from ibias to vss_pa changed mu in none of its first five digits. The bench's capacitor had given the chip a second return to the board's ground at 10 GHz, which on-chip decoupling cannot replace. At 10 GHz the output looks into the 1.6 pF shunt MIM behind the bondwire, so ``|S22|`` is 0.989 while ``|S12 S21|`` is about 0.01. We put 3 ohm (a 20 by 1.2 um generic poly resistor) in series with the shunt MIM. It costs about 0.15 dB at f0, and the least mu went to 1.005 or more at every corner. The ibias MIM stays, because the pin is a long line off the chip.

The sw_hi bypass and the high range's mu
   The undamped 10 pF bypass on sw_hi raised the high range's gain by 1.2 to 1.9 dB, because the high segment became a true cascode, and took mu_hi to 0.9945 at ff_1v98_m40. The 300 um low switch then took mu_hi to 0.9995 at tt. Both are covered by the 3 ohm in the output shunt. Above the specification's band the high range still shows ``|S11|`` of 1.09 near 16 GHz at ff_1v98_m40 (a 0.1 to 20 GHz sweep outside CI). A 20 ohm resistor in series with the sw_hi bypass removed it, but the bypass is kept undamped as planned. The stepped drive at ff_1v98_m40, with 50 ohm at both ports, shows no tone above 12 GHz other than the carrier's seventh harmonic.

Envelope overshoot
   The overshoot was 9.6 % at ff_1v98_m40 and 10.48 % at ff, 1.62 V, -40 C with res and cap low. It came from the driver's bias, which sagged for 10 to 20 ns after each step as the RF on vb_drv rectified. With 13 pF on vb_drv it is below 0.06 % at every corner and crossing.

Low-range quiescent power over 300 samples
   The first 300-sample run (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt``) gave a mean of 6.33 mW and a sigma of 0.30 mW, so the mean plus three sigma was 7.23 mW. We shifted each transistor's gate by 1 mV in turn, took the change in quiescent power, and weighted it by the kit's threshold mismatch for that device's area. The largest parts were the driver's bias diode (0.13 mW), the ibias diode and the nfet sink into the pfet diode (0.11 and 0.10 mW), the pfet diode (0.10 mW), the reference diode (0.06 mW) and the pair's rep side (0.05 mW). The ibias diode and the sink became 10 by 1 um, every pfet of the mirror twice as wide at L = 0.5, and the low range's tail went from 250 to 150 uA, with a 15 uA quiescent share in place of the rest current that the pair used to pass. The same run now gives a mean of 6.03 mW and a sigma of 0.256 mW, so the mean plus three sigma is 6.80 mW. The driver's bias diode is left as it is, because a larger one at the same current density needs more current than it saves.

A pfet mirror at L = 1
   An L = 1 mirror matched better still, but its gates put about 5 pF on pd, whose diode recovers slowly after the tail node kicks it. The envelope corner fell from 23.0 to 20.6 MHz at ss_1v62_85 and mu_hi from 1.007 to 1.003 at ff_1v98_m40. We kept L = 0.5 at twice the width.

Detector sinks after the ibias diode grew
   With the ibias diode at L = 1, the detector's sinks, still at L = 0.5, drew 54 uA instead of 74 uA, because a mirror only holds its ratio between equal lengths. The sinks are now 15 by 1 um.

Standby with ibias at 0
   The detector's divider drew 16 to 26 uA from vdd_pa with ibias at 0. It now ends in an nfet whose gate is the ibias diode's, so it draws nothing when ibias stops. ``make standby`` still reads 0.10 to 0.33 mW over the six sign-off corners (0.19 mW at tt, commit 445f13f), because the bench's 1 Mohm across the reference source feeds 1.25 uA into the ibias pin and the mirrors scale it up, to 71 uA in the driver at tt. The bench holds range_hi low, so these are the low range's figures, and the high range, whose mirrors scale the same current further, draws more.

Schematic margins before drawing
   With these changes and the estimated wire loads, ``signoff sim signoff/oshtide.toml sparam drive_hi drive_lo envelope`` at the five sign-off corners on the schematic (commit 23832bc) gave at least 17.3 dB of high-range gain, 13.46 dBm of high-range P1dB, 28.9 % of PAE, 9.78 dBm of low-range P1dB, mu of 1.0054 (high range) and 1.0329 (low range), and an envelope corner of 22.68 MHz, with an overshoot of 0.05 % at most.

The drawn core
--------------

Wiring capacitance of the first drawn core
   Magic found far more wiring than the schematic's estimates: 340 fF on pa_gate against 60 fF, 1.90 pF on the drain of which 1.19 pF went to the CS drains, across the common-gate devices, and 1.38 pF and 0.69 pF on the two CS drains against 30 fF each. On that extraction the high range's P1dB fell to 10.5 dBm at fs_1v62_85, the low range's to -5.1 dBm, and mu_hi to 0.84 in band at ff_1v98_m40 (``signoff run signoff/oshtide.toml``, first merged extraction). Most of it came from metal of one RF net lying over or beside another, with the drain plates above the CS-drain plates and the source and drain strips stacked on several metals. The rows were redrawn to keep the RF nets apart in plan, and the couplings fell to 420 fF from the drain to the CS drains, 633 fF and 318 fF on the CS drains and 262 fF on pa_gate. What is left sits in the fingers themselves, li against li, and an li shield over the CG gates, tried and extracted, only moved the load from one net to another.

Re-closing on the extracted core
   On the redrawn core the high-range gain was 15.3 dB at fs_1v62_85, mu_hi 0.9925 at ff_1v98_m40 and the envelope corner 20.3 MHz at fs_1v62_85, so the extraction took 2.4 MHz (11 %) of envelope corner against the 1 to 2 % estimated. Per-period means of the detector, the reference and pa_gate at fs_1v62_85 put the detector at 238 MHz, the reference at 27.5 MHz and pa_gate at 20.8 MHz, so the feed into pa_gate's wiring mattered as much as the reference node. We changed six things, each tried on its own first.

   #. The choke went from 2 to 1.8 nH to tune out the drain's wiring, which gave back about 0.5 dB of P1dB.
   #. The resistor in the output shunt went from 3 to 4.4 ohm, which took the least mu from 0.9925 to 1.004.
   #. The interstage coil went from 9 to 8 nH, which gave 0.6 dB of gain. At 7 nH the high range was unstable in band at ff_1v98_m40 (mu 0.979 at 2 GHz), and 8 nH keeps mu at 1.12 or more there.
   #. Rb became a 5.73 um wide high-po resistor 3 um long (250 ohm), whose body sets its value, where the 2.85 um one's heads had set most of it. That took the envelope corner at fs_1v62_85 from 20.8 to 21.7 MHz.
   #. The reference diode and every current into it grew 1.5 times, the low range's tail excepted, which took the envelope corner at fs_1v62_85 to 26.7 MHz.
   #. The high range's quiescent share grew from 113 to 138 uA, which gave 1.1 dB of gain with no change in mu.

Stability and gain under mismatch
   With every row met at the five corners, 20 mismatch samples of the sparam bench (outside CI, commit 3cd92c8) took mu_hi to 0.9946 at ss_1v62_m40, 0.9986 at ff_1v98_m40 and 0.9992 at tt, and the high-range gain to 15.00 dB at fs_1v62_85. The sigma was 0.004 to 0.007 on mu and 0.6 to 0.7 dB on the gain, from the spread of the high range's quiescent current, whose margins at the band's edge were only 0.004 to 0.008. Twice the area in the pair and in the driver's bias diode left the gain's sigma at 0.58 dB and took mu lower, so we bought margin instead. The resistor in the output shunt went from 4.4 to 6 ohm and the high range's quiescent share from 138 to 162 uA, and the choke from 1.8 to 1.6 nH won back the P1dB that the resistor cost. Without the smaller choke the high-range P1dB at the crossing ff, 1.62 V, 85 C with res and cap low was 11.87 dBm.

The first planted fault
   The whole-IP configuration's planted fault (the high-range CG gates without their bypass) patched the schematic of pa_stage. Once the core was extracted the simulated netlist no longer followed the schematic, so the patch changed nothing that ran. The same slip is now planted in the layout script, where the MIM lands beyond the stage and LVS finds it, and the whole-IP configuration plants the output shunt without its resistor, which fails mu_hi at every corner (0.954 to 0.967).

Thin-oxide stress
-----------------

Both drive benches print the largest voltage between any two terminals of every thin-oxide transistor in the netlist that ngspice ran, over the whole stepped drive, which ends about 10 dB past P1dB at every corner. The first full list (``signoff run``, before the fixes below) put the high range's worst at the driver's switch-gate inverter (2.35 V at tt, 2.58 V at ff_1v98_m40) and the low range's at the driver's bias pfet (2.83 V and 3.26 V), whose vb_drv the input pulled to -0.9 V. Three changes followed.

#. sw_hi got its 10 pF bypass, which took the inverter to 2.04 V at tt and 2.28 V at ff_1v98_m40.
#. vb_drv got 13 pF, which took the bias pfet out of the list.
#. Every inverter and range switch that spans the whole supply (the driver's sw_hi inverter, the cg_hi switch, the range inverter and the two range switches of the bias generator) became a thick-oxide device.

With the core extracted (the CI run of commit 845c7b5), the high range's worst is the detector follower's gate against the substrate at tt (1.83 V) and ss_1v62_m40 (1.67 V), and elsewhere a device that spans the rails: 1.65 V at ss_1v62_85 and fs_1v62_85 and 2.016 V at ff_1v98_m40. At that corner the supply itself is 1.98 V, and its on-chip ripple takes every device that spans the rails (the followers' drains, the pair's bodies, the dummies) above it, so no circuit change inside the IP brings that corner below 1.98 V. Three attempts at drive_hi, ff_1v98_m40 (``signoff sim`` on copies of commit ff5fd2c, outside CI) each changed vdd_pa's decoupling in the top level. A four times larger undamped MIM (about 160 pF) gave 1.996 V, the damper's resistor at 2 ohm instead of 5 gave 2.009 V, and both MIMs four times larger gave 1.992 V. The worst instant falls 3.5 ns after a drive step in every case, and the device is the envelope pair's det side, whose body sits on vdd_pa and whose source on vss_pa. A quarter of a square millimetre more MIM buys 20 mV, so we keep the decoupling as it was.

The low range's worst is the driver's input transistor, gate to source: 3.54 V at tt and 3.17 to 3.88 V over the corners (``signoff run`` at commit 15c2c36). drive_lo's last step drives the input pin at +19.1 dBm, 10 dB past the largest input P1dB of the low range (+6.1 to +8.4 dBm over the corners), and a matched input alone swings the driver's gate by 2.8 V there. Reading the same stress records step by step (a scratch script over each 40 ns step), the low range stays at or below 1.98 V up to +8.3 dBm in at the slow corners and fs_1v62_85 and up to +11.0 dBm at tt, which is just past its P1dB; at ff_1v98_m40 the 1.98 V supply's own bounce puts 1.98 to 2.02 V on the devices that span the rails from the first step on. Only more low-range gain ahead of the compression would lower it. Both figures stay listed in signoff/pending.

Corner crossings
----------------

``make crossings`` runs sparam, sparam_pkg, drive_hi, drive_lo, envelope and envelope_lo once, outside CI, at sixteen crossings of the specification's ranges that the sign-off corners do not cover (design/crossings.toml). They are:

- ff at 1.62 V, hot and cold, with res and cap low
- the passives at the far side of the transistors (ss with res and cap low at both temperatures, ff at -40 C with res and cap high, and tt with res and cap high and low)
- ss at 1.98 V and -40 C with res and cap high
- the kit's skewed sections fs and sf at both ends of supply and temperature, with typical passives

Slow and cold is the sign-off corner ss_1v62_m40 itself, and fast and hot at the high supply is the sign-off corner ff_1v98_85 (see "The reference at the high supply").

The first cut missed two rows at these crossings, both at 1.62 V and 85 C with res and cap low: the high-range P1dB was 11.87 dBm at ff and the low-range P1dB 1.31 dBm at ss. Its envelope overshoot was 10.48 % at ff, 1.62 V, -40 C with res and cap low. All three are mended. On the extracted core (``make crossings`` at commit 7eee158), every row that these benches feed was met at every crossing. After the output match at 1.6 nH and 1.6 pF and the body ties on metal, ``make crossings`` was run again at commit 431f3e7, and every row was still met at every crossing. The thinnest at commit 431f3e7 were the high-range P1dB at ff_1v62_85 (12.54 dBm), PAE at 6 dB back-off at sf_1v98_85_rctyp (10.90 %), mu_hi at fs_1v98_m40_rctyp (1.0235), the high-range gain at fs_1v62_85_rctyp (16.90 dB), the high-range PAE at sf_1v98_85_rctyp (23.64 %) and the envelope corner at sf_1v62_85_rctyp (24.9 MHz). The low-range P1dB was 6.44 dBm or more, mu_lo 1.0393 or more and the overshoot 0.06 % or less. On the folded core with the driver drawn the high-range PAE at P1dB failed at ff_1v98_85, and after the fix every row is met at every crossing ("The reference at the high supply" gives the run).

Mismatch
--------

The low-range quiescent power, over 300 samples at tt on the extracted core (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt`` at commit 15c2c36), has a mean of 5.72 mW and a sigma of 0.221 mW, so the mean plus three sigma is 6.38 mW, against 7 mW. The samples span 4.93 to 6.62 mW. Before the low range's rework (commit 3cd92c8) the same run gave 5.87 mW, 0.238 mW and 6.58 mW. CI keeps its 20 samples.

Twenty samples at commit 7eee158, on the extracted core and outside CI, give these spreads. The drive and envelope figures are from ``signoff sim signoff/oshtide.toml drive_hi envelope --samples 20 --corner tt,fs_1v62_85``, and the last two rows from ``signoff sim signoff/oshtide.toml sparam --samples 20`` at the five sign-off corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fs_1v62_85
   * - High-range P1dB
     - 14.31 to 14.41 dBm (sigma 0.030)
     - 12.63 to 12.81 dBm (sigma 0.045)
   * - High-range PAE at P1dB
     - 28.8 to 29.5 % (sigma 0.17)
     - 24.3 to 25.1 % (sigma 0.19)
   * - Envelope corner
     - 29.2 to 33.4 MHz (sigma 0.86)
     - 26.6 to 27.9 MHz (sigma 0.32)
   * - Envelope overshoot
     - 0.002 to 0.084 %
     - 0.001 to 0.005 %
   * - High-range gain at 1.95 GHz (sparam)
     - 20.3 to 22.2 dB (sigma 0.49)
     - 16.0 to 17.8 dB (sigma 0.47)
   * - Least mu, high range (sparam)
     - 1.0145 to 1.0313
     - 1.0271 to 1.0519

Over the five corners the least mu_hi of any sample is 1.0105 (ss_1v62_m40) and the least high-range gain 16.0 dB (fs_1v62_85).

Resistance in the core
----------------------

``make rc`` runs drive_hi at the two slow corners with the core extracted with resistance as well (design/rc.toml: Magic's netlist unmerged, 1,191 devices and about 39,700 resistors, KLU). It was run once, outside CI, at commit 2d20d20, whose circuit and layout are those of the CI run of commit 845c7b5. It took 1 h 50 min on two cores. Beside the capacitance-only figures of that CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40, capacitance only
     - ss_1v62_m40, with resistance
     - ss_1v62_85, capacitance only
     - ss_1v62_85, with resistance
   * - High-range P1dB (at least 12 dBm)
     - 13.82 dBm
     - 12.47 dBm
     - 12.68 dBm
     - 11.07 dBm
   * - High-range PAE at P1dB (at least 20 %)
     - 30.9 %
     - 23.7 %
     - 24.7 %
     - 18.1 %
   * - PAE at 6 dB back-off (stretch, at least 10 %)
     - 14.0 %
     - 10.5 %
     - 10.6 %
     - 7.5 %
   * - Small-signal gain of the stepped drive
     - 20.8 dB
     - 18.3 dB
     - 19.2 dB
     - 17.0 dB
   * - Largest thin-oxide stress
     - 1.67 V
     - 1.81 V
     - 1.65 V
     - 1.69 V

With resistance, P1dB and PAE miss their limits at ss_1v62_85, so the core as drawn does not meet the high range's rows once its resistance is counted. Both stay listed in signoff/pending.

To find where the gain goes, a copy of the sparam bench's deck at ss_1v62_85 was run directly with ngspice (a scratch deck, not kept in the project), reading S21 of the high range at 1.95 GHz, and then again with the resistors of one net at a thousandth of their value or with some device terminals moved onto the pin's node:

.. list-table::
   :header-rows: 1

   * - Core netlist
     - S21 at ss_1v62_85
     - S21 at tt
   * - merged, capacitance only (what the sign-off runs use)
     - 18.69 dB
     - 21.34 dB
   * - Magic's own, capacitance only, unmerged
     - 19.51 dB
     - 21.99 dB
   * - with resistance
     - 16.87 dB
     - 19.77 dB
   * - with resistance, every nfet body on the vss_pa pin
     - 19.07 dB
     - 21.70 dB
   * - with resistance, the CS sources on the vss_pa pin
     - 17.20 dB
     -
   * - with resistance, bodies and CS sources on the pin
     - 19.49 dB
     -
   * - with resistance, the CS gates on the pa_gate pin
     - 18.08 dB
     -
   * - with resistance, the drain's resistors at a thousandth
     - 17.16 dB
     -
   * - with resistance, vdd_pa's resistors at a thousandth
     - 17.19 dB
     -

Solving each net's resistor network alone, with 1 A spread evenly over the terminals, gives the mean resistance from the pin: 15 ohm to the CS bodies and 14 ohm to the CG bodies, 22 ohm to the CS gates, 0.34 ohm to the CS sources (0.54 ohm at the farthest) and 0.46 ohm to the CG drains (0.70 ohm at the farthest).

Two causes stand out.

#. **Body ties on li only.** The tie row between the CS and CG rows and the ties between the CS clusters are drawn on li alone, so that no vss met1 lies under the CS-drain metal, and they reach metal only at the tie ring's sides. The bodies of the stage therefore sit behind about 15 ohm of li. The drain's swing drives the CG drain junctions (about a picofarad) into that resistance, which costs about 2 dB of gain. In silicon the substrate's own spreading resistance, which Magic does not extract, adds to it.
#. **Gate bus fed from one end.** The CS gate bus is 591 um of 1.14 um met1 with 0.4 um of met2 and met3 inset, about 28 ohm end to end, fed from its left end, in series with the CS gate capacitance. It costs about 1.2 dB.

The drops at the 110 mA peak from these mean resistances are 37 mV on vss_pa (60 mV at the farthest CS source) and 51 mV on the drain (77 mV at the farthest CG drain), against 14.4 mV and 17.1 mV that an estimate of the straps alone from the script's dimensions gave. These runs did not separate the rest. The later split by ``python3 -m layout.ir_drop`` (see "The folded stage") put 72.9 mV of the drain's 77.3 mV in Magic's strap network, where each long via4 array was one contact at its centre.

The merged netlist also reads 0.6 to 0.8 dB less gain than Magic's own unmerged netlist, both with capacitance only. The sign-off figures are on the low side of Magic's by that much; the cause is not traced.

The fix, at commit 95412b3 (layout/pa_core.py only), carries the ties between the CS clusters on met1 into the clusters' outer source strips, and the tie row between the CS and CG rows on met1 from gap to gap (on li under the clusters, so that still no vss met1 lies under the CS drains). The CS gate bus widens on met3 towards the reference track, and pa_gate reaches it on a met3 and met4 plate down to the pin in place of the single-cut met2 hook at the bus's end. Solved as above, the mean resistance from the pin falls to 1.26 ohm to the CS bodies, 0.73 ohm to the CG bodies and 8.8 ohm to the CS gates. The scratch deck's S21 with resistance rises to 19.64 dB at ss_1v62_85 and 22.40 dB at tt, from 16.87 and 19.77 dB.

``make rc`` at commit 95412b3 (attempt 1, whose circuit still had the earlier output match of 3.2 nH):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40, with resistance
     - ss_1v62_85, with resistance
   * - High-range P1dB (at least 12 dBm)
     - 12.88 dBm
     - 11.80 dBm
   * - High-range PAE at P1dB (at least 20 %)
     - 26.87 %
     - 21.45 %
   * - PAE at 6 dB back-off (stretch, at least 10 %)
     - 11.97 %
     - 9.03 %
   * - Small-signal gain of the stepped drive
     - 21.17 dB
     - 19.84 dB
   * - Largest thin-oxide stress
     - 1.629 V
     - not measured

PAE now meets its limit at both corners; P1dB misses by 0.2 dB at ss_1v62_85. The stress at ss_1v62_85 was not measured: with both corners running at once, ngspice ran out of memory while writing the stress record (each run holds about 13 GB), so ``make rc`` now runs one corner at a time in a single run. The ties and the gate bus took back about 2.8 dB of S21, but P1dB gained only 0.7 dB: at ss_1v62_85 the compression comes from headroom, and the drops on vss_pa and on the drain (the same 59 and 77 mV at the farthest terminals, since the straps, vias and fingers did not change) take it from the drain's swing.

``make rc`` of the final circuit, at commit 431f3e7 (the output match at 1.6 nH and 1.6 pF on the layout of commit 95412b3; the output match changed for the AM-PM, not for this row), one corner at a time, took 62 min of wall time at ss_1v62_85 and 71 min at ss_1v62_m40 on one core. At ss_1v62_m40: P1dB 12.96 dBm, PAE 26.26 %, PAE at 6 dB back-off 12.28 %, gain 21.23 dB, stress 1.627 V. At ss_1v62_85: P1dB 11.74 dBm (against 12), PAE 20.71 % (met), PAE at 6 dB back-off 8.98 %, gain 19.86 dB, stress 1.620 V. P1dB at ss_1v62_85 stays open in signoff/pending, after one attempt at a fix.

The folded stage
----------------

With resistance extracted, the single 591 um row dropped 77 mV on the drain and 59 mV on vss_pa at the 110 mA peak, and missed its P1dB at ss_1v62_85. The stage is now four slices in two mirrored pairs, each slice cut in two by a corridor that carries the drain, vss and pa_gate spines (see doc/layout.rst). Every drop below is from ``python3 -m layout.ir_drop`` on the netlist extracted with resistance, read at the farthest terminal, with the current shared by width.

Magic's resistance network decided more than the straps did. On the single row (the core of commit 3c2dcc2, solved at 110 mA), 72.9 of the drain's 77.3 mV lay in the strap class. Magic takes each unbroken array of cuts as one contact at its centre, so the CG current ran along the 3.2 um met4 plate to the middle of its section's via4 array before it could climb to met5. On vss_pa the split was 24.4 mV in contacts, 16.3 mV in the fingers and 18.1 mV in straps.

.. list-table:: Peak drops, step by step
   :header-rows: 1

   * - Layout
     - Current
     - drain
     - vss_pa
   * - single row (commit 3c2dcc2)
     - 110 mA
     - 77.3 mV
     - 58.8 mV
   * - fold as first drawn, long stacks with their cuts in 5 um blocks
     - 110 mA
     - 16.5 mV
     - 46.8 mV (contacts 25.4, fingers 16.0, straps 5.5)
   * - CS source strips with met1 over the whole finger and twice the via1s
     - 110 mA
     - 16.5 mV
     - 45.7 mV
   * - one slice alone, the same strips
     - 27.5 mA
     - 8.2 mV
     - 42.4 mV (contacts 24.7, fingers 15.5, straps 2.2)
   * - one slice alone, CS source columns two licons wide
     - 27.5 mA
     - 8.2 mV
     - 17.1 mV
   * - fold, CS sources two licons wide (commit e90dcb4)
     - 110 mA
     - 16.5 mV
     - 20.5 mV
   * - fold, vss spines 15 um and wider source crossings
     - 110 mA
     - 16.8 mV
     - 20.2 mV
   * - one slice alone, CS source columns three licons wide
     - 27.5 mA
     - 8.5 mV
     - 12.3 mV
   * - fold, three licons (commit 303a6b2)
     - 110 mA
     - 16.8 mV
     - 15.5 mV
   * - fold, pa_gate lightened, source crossings back to the clusters' width (commit 3fbb069)
     - 110 mA
     - 16.8 mV
     - 16.1 mV

The slice alone was drawn after the first fold, not before it, and its rows then served to try each change of the fingers in a minute before the whole core was extracted again.

On the first fold the path from the worst CS finger to the pin ran through 66 ohm of diffusion from the point where Magic joins the transistor to its diffusion, then through one 185 ohm licon carrying 0.13 mA, 38 mV of the 46 mV in all. No strap or via above li touches that part. A licon on n+ diffusion is 185 ohm in the kit's Magic tech file, so a 5 um CS source strip with one column of fourteen licons costs about 13 ohm and drops about 12 mV at its 0.92 mA even with the current spread evenly. Wider source columns with two and then three columns of licons take the contact and the diffusion part down to about 5 mV. They add source diffusion on vss_pa only, and the CS drains, which are the cascode nodes, keep their single column.

The drain's remaining 12.8 mV lie in the drain bands and the drain spine, which carry the whole 110 mA to the pin on the upper edge, and 3.7 mV in the CG drain fingers, whose li below the met1 strip carries the lower 4.5 um of each finger.

Failures met on the way:

CS drain nets not joined
   The first extraction of the fold did not match the schematic, because the two halves of a slice are not joined across the corridor, and so each half's CS drains form a net of their own. Joining sixteen cascode nodes across the drain and vss spines would have put the drain over the CS drains. The schematic now writes the stage as eight ``pa_half`` instances with cascode nodes of their own, which is the circuit as drawn.

MIM bottom plates off the stage's vss
   The right-hand MIMs' bottom plates were joined to each other but not to vss_pa: the met5 of the vss bands stopped 0.5 um short of the stage's end, where the band's extension to the MIMs began. The extension now overlaps the band by 1 um. The left-hand ones had reached vss only through the quiet group's own tie.

Overlapping cut arrays
   KLayout reported via2 and via4 cuts that overlapped or stood too close, wherever two stacks overlapped with their cuts on different grids (the low-range sheet's stack over its own extension, the vss bands' stacks over the vss spines). Each pair now abuts with metal only where they meet. Magic's capm.11 found the vss straps beside the MIMs 1 um from the capm, against 1.34 um, and they moved out by 1.5 um. When the vss spines' met4 was later kept off the pa_gate spines, the shield's via3 rows still spanned the whole spine and stood partly outside met4 (KLayout's m4.3_a, Magic's met4.3), so they now stop where the met4 does.

The low range's envelope edge at ff_1v98_m40
   On the fold with single-licon CS sources, envelope_lo's first edge at ff_1v98_m40 drifted by 0.221 % of its 5 mV step in the last fifth of its window, and the post refused it (``signoff run`` at commit c5333e1). It settled with the wider CS source columns (48.5 MHz, 7.3 % overshoot, ``signoff sim`` of envelope_lo at commit e90dcb4).

High-range gain below its limit with both blocks extracted
   With the core folded and the driver drawn, ``signoff run signoff/oshtide.toml`` at commit f5f9102 gave 14.95 dB of high-range gain at fs_1v62_85 against the locked 15 dB. The fold alone had cost 0.66 dB (15.84 against 16.50 dB, ``signoff sim`` of sparam at commit 3d4c193, with the driver as a schematic) and the drawn driver about 0.65 dB more. A negative capacitor added to a copy of the sparam deck showed where the gain goes: 100 fF less on pa_gate gives 0.48 dB, on the driver's output 0.62 dB, and on the drain only 0.07 dB. pa_gate carried 447 fF of wiring against 290 fF on the single row, and Magic's node areas put most of the difference in met2: the pa_gate spines (2 um wide under the vss spines' met4), the run to the quiet group along the lower edge and the bus ends. The gate buses also kept the widened met3 that the single 591 um bus had needed for its resistance, which an 80 um half bus fed from its end does not. The spines are now 0.5 um wide with no met4 above them, the widened met3 is gone, the source crossings are back to the clusters' width and the vref channel runs 3 um below the pa_gate one. pa_gate carries 387 fF and the gain at fs_1v62_85 is 15.23 dB (``signoff sim`` of sparam at commit 3fbb069). The vss_pa drop rose from 15.5 to 16.1 mV.

Resistance with the fold
   ``make rc`` ran drive_hi at ss_1v62_85 on the folded core of commit 303a6b2, before pa_gate was lightened and before the CG gates' supply path was widened (2 h 12 min on one core, beside other runs):

   .. list-table::
      :header-rows: 1

      * - Figure
        - capacitance only (``signoff run`` at commit 3fbb069)
        - with resistance (commit 303a6b2)
        - the project's own target
      * - High-range P1dB
        - 12.43 dBm
        - 11.41 dBm
        - at least 12.5 dBm
      * - High-range PAE at P1dB
        - 23.7 %
        - 19.8 %
        - at least 22 %
      * - PAE at 6 dB back-off (stretch)
        - 10.6 %
        - 8.3 %
        -
      * - Small-signal gain of the stepped drive
        - 17.7 dB
        - 18.4 dB
        -
      * - Largest thin-oxide stress
        - 1.64 V
        - 1.58 V
        -

   Both miss, and by more than the single row did (11.74 dBm and 20.7 %), although the drops on the drain and vss_pa fell from 77 and 59 mV to 17 and 16 mV. The cause is vdd_pa, which is both the low-range CG gates' AC ground and the bias generator's supply. A copy of the sparam deck at ss_1v62_85 on the netlist extracted with resistance (a scratch run, driver as a schematic) reads 18.36 dB of S21, and 19.41 dB with vdd_pa's resistors at a thousandth, against at most 0.22 dB for each other net (vss_pa 0.22, cg_hi 0.10, the drain 0.08, pa_gate none). Shorting vdd_pa's resistors by region gives 0.41 dB in the quiet group, 0.82 dB in the 71 resistors beside the MIMs (the 2.5 um straps and the 0.5 um run along the upper edge, which carried vdd_pa to the right-hand MIMs and to the pin) and 0.76 dB in the stage's gate sheets. The straps are now 8 um wide and vdd_pa runs along the upper edge on a 6 um met3 bar (commit 99887ce), which gives 18.99 dB in the same scratch run. ``make rc`` has not been rerun on that commit, and ss_1v62_m40 and fs_1v62_85 have not been run on the folded core at all; all three stay listed in ``signoff/pending``.

The driver drawn
----------------

The driver is drawn by ``layout/driver.py`` with the core's rows, ties and MIMs (see doc/layout.rst) and checked by ``signoff run signoff/driver.toml``, whose one row is the whole IP's high-range gain with the driver extracted and the core as its schematic: 17.25 dB at fs_1v62_85, the least corner, against 15 (``signoff run signoff/driver.toml`` at commit f5f9102). The schematic did not change. With both blocks extracted the high range's gain at fs_1v62_85 is 0.65 dB below that with the driver as a schematic. Scratch copies of the sparam deck (on the driver's branch at commit 4f4bb8c, with the single-row core) put 0.24 dB of it in the device form alone (each of Magic's fingers takes the kit's corner threshold shift for its own 5 um, so the driver draws 4.67 mA against the schematic's 4.90 mA), 0.24 dB in the wiring on the driver's output, 0.07 dB in the gate's wiring to vss_drv and 0.09 dB in the cascode nodes. Swapping Cin's plates changed nothing, and a met4 and met5 MIM for Cin, about 100 fF less on the gate, would be worth about 0.07 dB.

Failures met on the way:

Tie contacts overlapping the ring's
   KLayout's licon.1 and licon.2 and Magic's licon.2 failed where the tie row between the CS rows and the switches started at the ring's outer edge, so that its contacts overlapped the ring's. The row now starts at the ring's inner edge.

vss met3 beside the MIMs
   Magic's capm.11 failed because the vss met3 route to Cvb ran 0.8 um above the capm of Cvb and Cin, against 1.34 um. The route moved 1.7 um above the MIMs and reaches Cvb through a tab over its plate.

drive_hi slow on Magic's netlist
   The driver's 123 finger devices took drive_hi at tt from 19.6 s to 70 s. Its fingers are now merged as the core's are, which gives 19.4 s and the same figures.

The model and the ACLR
----------------------

``model/oshtide_pa.va`` holds one range of the IP as a complex-baseband block. Its ports carry the I and Q of the incident wave at rfin (half the source's open-circuit voltage) and of the voltage on the 50 ohm load. Gain (dB) and phase (deg) are polynomials of degree 8 in the available input power, and a bias term adds a change per dB that the envelope lags the drive, quadratic in the drive. The envelope follows the input amplitude through one pole, whose corner the bench measures at pa_gate from the first two edges of its envelope stimulus, at the envelope benches' own levels (envelope and envelope_lo), taking the slower edge. Below the fitted range the gain is held and above it the output power is held.

The command bench ``model`` (model/bench.py) runs, at each corner and for each range, two stepped drives on the transistors (the drive bench's levels, with two more below them in the high range, and levels 1 dB between them) and an envelope stimulus of five edges. The two ranges' transistor runs go side by side, and so do each range's two stepped drives, since only the envelope stimulus needs the first drive's P1dB. A planted fault reruns the model bench at every corner on two of the eight jobs, and with the sixth corner that took the fault check in CI to 1,042 s before the drives ran side by side. It fits the static part to the interleaved levels and to the drive bench's levels outside the five compared ones, which are the last five steps at or below the input P1dB. It fits the bias term to the output envelope from 2.5 to 40 ns after each edge of the envelope stimulus, where the bias still lags. The compiled model then runs in ngspice on the stepped drive, on the envelope stimulus and on 2,560 chips of QPSK (seed 3840, RRC 0.22, eight samples a chip, 64 chips of cyclic prefix) at an average output 3 dB below the transistors' P1dB, and in the low range also at -1 dBm average output. The bench prints the agreement at the compared levels, the step-response error of the model with and without its bias term, and the ACLR of the worse side.

ACLR below 33 dB with the first output match
   The first run of the model bench (commit bf063d6) gave 29.7 dB at tt, 30.3 at ff_1v98_m40 and 31.6 at ss_1v62_m40, and 33.8 at both hot corners. The model itself agreed with its transistors within 0.11 dB and 0.9 degrees. With the static AM-AM alone the ACLR at tt was 37.8 dB and with the AM-PM alone 30.5 dB, so the phase set it. The gain's phase rose by 8 degrees in the expansion and then fell by 22 degrees toward P1dB, nearly all of it between pa_gate and the drain (the phase at pa_gate moved by 6 degrees). A scratch sweep of the output network (a static model fitted to both stepped drives of each candidate, about a minute of transistor simulation each) showed that a lower load line cuts the phase swing: a larger choke helped too but cost P1dB, while a smaller series coil and a larger shunt MIM helped both. Lm went from 3.2 to 2 nH and Cm from 28 to 31 um on a side (1.6 to 1.9 pF), which took the phase swing up to P1dB from 20 to 9 degrees at tt. The whole configuration at that commit (``signoff run signoff/oshtide.toml`` at commit 3e68bff, outside CI) gave 34.3 dB of ACLR at fs_1v62_85, the least, with every other row met.

Gain under mismatch after the first retune
   The larger shunt MIM cost the high range 0.4 to 1 dB of gain, and 20 mismatch samples of the sparam bench at fs_1v62_85 (``signoff sim ... sparam --samples 20`` at commit 590e61b, outside CI) reached 14.92 dB against 15, with a sigma of 0.47 dB. The same scratch sweep at fs_1v62_85 and ss_1v62_m40 found that a still smaller series coil with the first shunt MIM gives the gain back and keeps the phase swing small. Lm is now 1.6 nH and Cm 28 um on a side again (1.6 pF). On the same 20 samples the least high-range gain is 15.87 dB at fs_1v62_85 and the least mu_hi 1.0143 at ff_1v98_m40, (``signoff sim`` of sparam at the commit of the change, outside CI). In the CI run of commit 3a4817e the ACLR is 35.3 dB or more at every corner, the least at ss_1v62_m40 and ff_1v98_m40. Against the first output match, P1dB moved by -0.3 to +0.1 dB and PAE at P1dB fell by up to 2 points.

The low range's envelope edge that would not settle
   The low range's envelope path falls more slowly than it rises (about 11 MHz against 20 MHz at tt), and with the high range's 120 ns per level the falling edge had not settled to the envelope measurement's 0.1 % at the end of its window. The low range now holds each level for 240 ns.

A low-range level outside the fitted range
   The low range's envelope stimulus first stepped down to 20 dB below its input P1dB, below its stepped drive's first level, where the model holds its gain. The step-response error there was 4 dB. The lowest level now stays inside the stepped drive (16 dB below the input P1dB, or the drive's first level), which took the error to 1.3 dB at tt.

The model at zero drive
   The first compiled model failed its operating point in ngspice, because Newton starts with every node at 0 V, where the derivative of the input amplitude is infinite. The amplitude now carries a 1 nV floor.

The planted fault that moves a model figure
   The interstage coupling MIM drawn 15 um on a side instead of 45 (``tests/faults/interstage_cap_small.patch``) moves the interstage resonance up toward the band. Run with ``signoff sim`` at tt, ss_1v62_85 and fs_1v62_85 (commit 3e68bff with the patch applied, outside CI), the ACLR fell to 20.0, 23.6 and 25.4 dB, and the model's phase agreement failed too (4.3 degrees at tt). The whole-IP configuration plants it against aclr_hi. In the CI run of commit 3a4817e, on the final output match, it gave 20.9 to 26.2 dB at the five corners.

The model bench stopped under that fault
   In the first CI run with the fault planted (commit 0fd5f4d), the high range compressed at -15 dBm of input at ss_1v62_m40, so only four of the drive bench's levels lay below its input P1dB, and the bench stopped without a figure. signoff counts a bench that stops as no catch. The model bench now runs its own stepped drive, which in the high range starts two levels lower (-27 dBm), and the same fault then gave 23.2 dB at ss_1v62_m40 and 21.3 dB at ff_1v98_m40 (``signoff sim`` on a patched copy of commit 3c8df92, outside CI). The levels at and above -23 dBm are the drive bench's, so the P1dB and the compared levels are unchanged.


The exact extracted netlist
---------------------------

The kit's nfet cards use rbodymod = 1, which puts five 50 ohm body resistors on every instance, and ngspice does not scale them with nf. The first merge wrote each group of fingers as one device with nf set to the count, so a merged CG row of 496 fingers reached its body through one network of about 31 ohm, where Magic's netlist has 496 networks in parallel. That merged netlist read the high-range gain 0.5 to 0.8 dB low and hid a locked row's miss: on it mu_hi was 1.027 at ff_1v98_m40, and on the exact netlist it is 0.987 at 2.32 GHz.

layout/merge_fingers.py now writes each group as one finger with m and the kit's mult set to the count, and the mean of the fingers' junction areas and perimeters. m keeps every finger's own body network, and mult scales the kit's mismatch with the whole width. Only copies of one device merge, because the model also takes its bin and its corner shift from the instance's own w, l and nf. tests/test_merge_spice.py runs a cascode of twelve fingers, merged and unmerged, in one ngspice run with signoff's settings: the drain current agrees within 1e-4 and S21 within 0.001 dB and 0.1 degree from 1 to 20 GHz, while the old nf form is 0.1 to 1.3 dB off.

On the exact netlist (``signoff sim`` of sparam and drive_hi at commit 311b766) the high range gains 0.6 dB of S21 and 0.35 dB of P1dB at every corner against the CI run of commit 3a4817e, for example 13.13 dBm against 12.78 dBm at ss_1v62_85.

``make unmerged`` (at commit 4fb089b, outside CI) runs sparam and drive_hi at the five corners on Magic's own netlist (design/unmerged.toml, 1,167 MOS devices) and on the merged one (29). Every figure agrees to the last printed digit but one: the low range's S21 at tt differs by 0.0008 dB. The unmerged drive_hi took 18 minutes of wall time a corner, five corners side by side, against under a minute for the merged one. Over 20 mismatch samples at tt the two netlists agree within their sampling error, although each draws its mismatch differently (one draw a finger against one draw a merged device):

.. list-table::
   :header-rows: 1

   * - 20 samples at tt
     - Merged
     - Magic's netlist
   * - High-range gain
     - 21.06 dB mean, 0.59 dB sigma
     - 21.06 dB mean, 0.55 dB sigma
   * - Low-range gain
     - -13.30 dB mean, 1.07 dB sigma
     - -13.19 dB mean, 1.08 dB sigma
   * - Low-range quiescent power
     - 5.89 mW mean, 0.25 mW sigma
     - 5.93 mW mean, 0.28 mW sigma
   * - Least mu, high range
     - 1.0505 in every sample
     - 1.0505 in every sample

Stability to 20 GHz
-------------------

Swept from 0.01 to 20 GHz, the high range of the exact netlist was only conditionally stable. At ff_1v98_m40 mu fell to 0.987 at 2.32 GHz and to -0.55 at 15.7 GHz, where abs(S11) exceeds 1, and with each ground bondwire at 1.3 nH the dip near the band went to 0.945. The low range held 1.03 or more. We found the loops in scratch copies of the sparam deck at commit 311b766, ff_1v98_m40, run with signoff's ngspice settings, by making one element ideal at a time:

.. list-table::
   :header-rows: 1

   * - Change
     - Least mu_hi, 0.1 to 20 GHz
   * - none
     - -0.55 at 15.7 GHz (0.987 at 2.32 GHz)
   * - vss_pa bondwires ideal
     - 1.031
   * - vss_drv bondwires ideal
     - 1.009 at 2.41 GHz
   * - both supply bondwires ideal
     - 1.031
   * - driver CS source on ideal ground
     - 0.977 at 7.6 GHz, nothing left near 15 GHz
   * - output CS source on ideal ground
     - 0.976 at 2.21 GHz, nothing left near 15 GHz
   * - input resistor's cold end (Cvb) on ideal ground
     - -0.83 at 16.9 GHz (1.022 in the band)

A test current into each node shows where the negative resistance sits: -19 ohm at rfin and -7 ohm at drv_out from 14.4 to 18 GHz, -5 ohm at the high driver switch's source near 12.7 GHz, and -0.5 ohm at vss_pa from 1.6 to 2.1 GHz.

The loop near 15 GHz runs through the driver. The driver's output current enters the output stage's gate and returns from its source through the vss_pa bondwires, the board and the vss_drv bondwires. At 15 GHz that is about 90 ohm of inductance in series with the gate, so the driver's cascode works into an inductive load and shows a negative resistance at its source and, through the CS device's gate-drain capacitance, at rfin. Making either stage's CS source an ideal ground removes it, and so does any resistance in that return. The dips near the band (2.3 GHz, and 1.1 GHz with the longer bondwires) are the older loop of the first cut: the load current's bounce on vss_pa, seen through the gate network, which is why the ground and supply bondwires of the output stage move them most.

We damped both where they are:

- a damper from the interstage (between Cc and Rg) to vss_drv, 60 ohm in series with 0.14 pF, which gives the gate's return current a resistive path near 15 GHz and is about 600 ohm at 1.95 GHz
- the interstage gate resistor raised from 15 to 25 ohm, which damps the dip near the band with the long bondwires
- 50 ohm in series with the high driver switch's gate, between its bypass and the gate, which damps the cascode itself

A damper to vss_pa does not work (0.86 at 14.5 GHz), because the driver's current must still cross both bondwire pairs, and a damped capacitor from vss_drv to vss_pa made the band far worse (mu 0.06 to 0.6 near 2 GHz in earlier scratch runs without signoff's ngspice settings), because it couples the output stage's ground bounce into the driver. Each fix costs in-band gain and P1dB, so we sized them at fs_1v62_85 and ss_1v62_85. A damper of 0.3 pF with the 25 ohm gate resistor was stable everywhere but took the gain at fs_1v62_85 to 15.7 dB, and 100 ohm on the switch gate instead of 50 cost another 0.26 dB of P1dB at ss_1v62_85, because the gate then follows the drain's swing. In the scratch runs the chosen set cost 0.34 dB of P1dB and 1.2 dB of gain at ss_1v62_85 against the exact netlist without it (12.79 against 13.13 dBm). A resistive gate in the output stage's high CG bypass (3 ohm) also helped the band, but it is not needed with the damper, so the core is unchanged.

Below 0.1 GHz the IP is passive and nearly lossless, so mu tends to one over abs(S22) and was 1.0005 at 10 MHz. A 20 kohm resistor from rfout to vss_pa gives the output some loss there (mu 1.005 at 10 MHz) and keeps rfout at ground for DC. It costs under 0.01 dB.

The kit's models are trusted above 10 GHz only as far as the kit is, so we do not tune to a figure there. The project's own rows hold the least mu from 0.01 to 20 GHz at 1.001 in both ranges, at every corner, with each ground bondwire at 1 nH (sparam) and at 0.7 and 1.3 nH (sparam_pkg). Over 20 mismatch samples (``signoff sim signoff/oshtide.toml sparam sparam_pkg --samples 20`` at ff_1v98_m40, fs_1v62_85 and ss_1v62_85, commit 4fb089b) the in-band mu_hi holds 1.0438 or more and every wide row 1.005 or more, but with the bondwires at 1.3 nH three samples at ff_1v98_m40 fall to 0.994 (at 1.1 and 11.6 GHz). The high-range gain has a sigma of 0.6 dB at every corner, and its least sample at fs_1v62_85 is 15.19 dB. More damping would take that gain below its row, so the long-bondwire case over mismatch is listed in signoff/pending. The spread comes from the high range's quiescent current, and narrowing it would help both. Rerun after the low range's rework (``signoff sim`` of sparam and sparam_pkg with 20 samples at commit ca630d1, outside CI), three samples at ff_1v98_m40 with 1.3 nH reach 0.9933, 0.9969 and 0.9995, all near 11.6 GHz, the in-band mu_hi holds 1.0438 or more, and the least high-range gain over 20 samples is 15.62 dB at fs_1v62_85 (17.69 dB at most, sigma 0.56 dB).

At the seventeen corner crossings of that time (``make crossings`` at commit 4fb089b) every mu row holds 1.0436 or more in the band and 1.0052 or more from 0.01 to 20 GHz at all three bondwire lengths. The thinnest locked rows there are the high-range P1dB at ff_1v62_85 (12.34 dBm) and PAE at ff_1v98_85 (20.58 %), and the stretch row misses at ff_1v98_85 (8.24 %). After the low range's rework (``make crossings`` at commit 15c2c36) every locked row is met at every crossing again: the mu rows as above, the high-range P1dB 12.36 dBm at least (ff_1v62_85), its PAE 20.74 % (ff_1v98_85), the low-range P1dB 5.38 dBm (fs_1v62_85_rctyp), the low range's envelope corner 28.1 MHz and its overshoot 7.9 % at most (ff_1v62_m40). The stretch row still misses at ff_1v98_85 (8.35 %), and the high range's stress reaches 2.017 V at fs_1v98_m40_rctyp and 2.014 V at ss_1v98_m40, as before. Those runs predate the fold and the drawn driver. On the folded core the high-range PAE at P1dB failed at ff_1v98_85, now a sign-off corner, and the crossings run after the fix is given in "The reference at the high supply".

The kick bench hits rfin with a 20 ps, 0.5 V pulse from the 50 ohm source and reads how far the ringing at rfout has decayed from 1.2 to 4 ns to 16 to 21 ns. It rings down by 101 dB at ff_1v98_m40 (``signoff sim`` at commit 655df58). The same kick on the circuit before the fix rings down too (100 dB), and so did that circuit with a reactive source of 2 or 10 ohm and 0.3 to 4 nH, so this bench shows that the IP is quiet in the fixture but does not by itself find a conditionally stable design. The mu rows do that.

Scratch decks without signoff's start-up settings
   The first sizing of the damper was done on scratch copies of run.sp run with plain ngspice. They read the high range's gain about 0.5 dB low and found 0.2 pF of damper enough, but the same deck with signoff's settings (``set ngbehavior=hsa`` among them, written to the run's spice folder) still dipped to 0.999 near 12 GHz with 1.3 nH bondwires. Every figure above is from decks run with those settings, which the scratch runs now load through SPICE_USERINIT_DIR, as does the finger merge's test.

A planted fault that the fix made harmless
   The planted fault that wires the output shunt MIM to rfout without its 6 ohm used to fail mu_hi. With the interstage damped it leaves mu_hi at 1.0063 (a scratch run at ff_1v98_m40 on the circuit of commit 4fb089b), so signoff reported that it no longer moved its row. The same slip still takes mu to 0.993 at 2.2 GHz with the 1.3 nH bondwires, so the fault now names mu_long_gnd_hi, and a second fault (the damper returned to vss_pa) guards the damper itself.

The low range
-------------

The low range carries the same 3.84 MHz channel as the high range on at most 7 mW of quiescent power, judged as the mean plus three sigma over 300 mismatch samples at tt. At 1.8 V that leaves about 3.5 mA as a mean. The bias generator and detector take 0.7 mA of it (the divider, the two follower sinks, the driver's and the pair's bias, the reference and the 325 uA tail that the envelope rows need), and the driver and the output stage share the rest.

What the budget allows
   Operating points of the present circuit (``op`` in scratch copies of envelope_lo's run folders from ``signoff run`` at commit 15c2c36, with signoff's ngspice settings) and the admittance of the low segment's cascode node at 1.95 GHz (an AC test current into xstage_dcs_lo in copies of that run's sparam folders, low range):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Driver current and gm
        - Stage current and gm
        - Common-gate gm and gmbs
        - Cascode node, G and C
        - Share of the CS current that reaches the drain
      * - tt
        - 1.42 mA, 18.3 mS
        - 0.99 mA, 19.7 mS
        - 19.4 and 3.4 mS
        - 46 mS, 7.5 pF
        - 0.22 (-13.1 dB), -63 deg
      * - ss_1v62_m40
        - 1.17 mA, 18.0 mS
        - 0.77 mA, 18.9 mS
        - 19.0 and 3.8 mS
        - 49 mS, 7.9 pF
        - 0.21 (-13.6 dB), -63 deg
      * - ss_1v62_85
        - 1.36 mA, 16.2 mS
        - 0.92 mA, 15.7 mS
        - 15.1 and 3.0 mS
        - 38 mS, 7.6 pF
        - 0.18 (-15.0 dB), -68 deg
      * - ff_1v98_m40
        - 1.67 mA, 26.0 mS
        - 1.16 mA, 30.0 mS
        - 29.1 and 4.5 mS
        - 64 mS, 7.2 pF
        - 0.31 (-10.3 dB), -54 deg
      * - fs_1v62_85
        - 1.29 mA, 15.4 mS
        - 0.93 mA, 15.8 mS
        - 15.2 and 3.0 mS
        - 41 mS, 7.9 pF
        - 0.17 (-15.2 dB), -67 deg

   The share is the common gate's gm plus gmbs over the node's whole admittance, G + j omega C. G holds more than the common gate's own conductance, since the node also sees the lossy gate networks through the CS's and CG's gate capacitance. The driver works into the 77 to 99 ohm interstage and the stage into a load line of about 30 ohm, so the small-signal S21 comes out at -3.4 dB at ff_1v98_m40 and -13.0 to -19.9 dB elsewhere (README, "Results"). The stage rests at 1.0 to 1.5 uA/um, a twelfth to a tenth of the current density where its gm3 changes sign (11.9 to 16.2 uA/um at VDS = 0.5 V over the five corners, the gm3 zero of ``design/gmid.py``'s tables), and at P1dB the whole IP draws 19 to 53 mA. Two things then raise the gain with the drive: the stage's own conduction in class AB, and above all the cascode node. The common-gate rows are sized for the high range's 110 mA peak, 4.96 mm of them on the low segment, and at the low range's rest current their gm puts the node's corner below 1 GHz, so at rest only a fifth to a third of the CS current reaches the drain, 54 to 68 degrees late. As the drive raises the common gate's large-signal gm the corner moves up toward the band, which gives the gain back (10.8 to 18.0 dB of expansion from drive_lo's first step up to P1dB) and turns the phase by 46 to 98 degrees.

   Resting the 800 um segment at its gm3 zero would take 10 to 13 mA. A dedicated branch with a small cascode of its own (attempt 3 below, 400 um under 620 um at about 4 uA/um) moves its own gain by only 3.2 dB and its phase by 6 degrees up to P1dB, but by hand it needs about 0.35 V of gate swing at 3 dBm out, which the driver cannot give on 1.2 to 1.6 mA in class A: 0.35 V across the interstage is 4 to 5 mA peak. By the same hand count the driver and such a branch together need about 6 mA, 11 to 12 mW.

   Means that cancel the expansion inside the budget, and what each does:

   - A driver that compresses where the stage expands: with less driver current and more stage current (attempt 1) the expansion fell from 19 to 8 dB at tt, but the driver's compression then sets P1dB and the stage's current raises pq_lo by 1.4 mW.
   - Two CS segments at different gate biases whose gm3 cancel: not tried. The partner would have to rest above its gm3 zero, 12 to 16 uA/um, which for even 100 um is 1.2 to 1.6 mA, and most of the expansion here comes from the cascode node, which cancelling the CS's gm3 does not touch. Both CS segments share one gate bus in the drawn core.
   - A different split of segments or current between the ranges (attempts 2 and 3).

Three attempts
   Each attempt was run as text substitutions in scratch copies of drive_lo's run folders (the core extracted, signoff's ngspice settings), stepping the drive from -20 dBm in 2.6 dB steps, on the circuit of commit 18b8fb1 unless named. The ACLR is a static estimate: the gain and phase of each stepped drive fitted with the model's polynomial of degree 8 and applied to the model bench's QPSK record (2,560 chips) at 3 dB below the drive's P1dB and at -1 dBm out. On the circuit of 18b8fb1 the estimate gives 26.7 and 19.1 dB at tt and 26.6 and 22.7 dB at fs_1v62_85, where the model bench gives 26.0 and 18.9 dB on the present circuit at tt. Quiescent powers in this list are the first step's supply power in the same runs, which reads about 0.3 mW above the idle bench.

   #. The split between driver and stage. With the driver's low segment at 50 um and the stage at about 1.4 mA: 28.5 and 23.9 dB at tt, 28.0 and 26.7 dB at fs_1v62_85, P1dB 3.3 dBm at fs_1v62_85, and 1.6 mW more quiescent power. With 70 um and about 1.2 mA: 29.1 and 23.0 dB at tt, P1dB 4.7 dBm at fs_1v62_85, also 1.5 mW more. The split that costs nothing (85 um, 0.73 mA) gave 27.1 and 19.6 dB at tt, no better than before.
   #. A narrower always-on cascode: only one of the eight common-gate devices of the low segment on in the low range, the rest switched with the range. The phase turned by 44 degrees in place of 68 at tt, but the sources of the seven idle devices stay on the node, the small-signal gain did not move (-10.5 dB at tt), and the single device limits the current: P1dB 8.3 dBm at tt and 0.1 dBm at fs_1v62_85. ACLR 26.4 and 22.5 dB at tt. With two of eight, P1dB 2.6 dBm at fs_1v62_85.
   #. A dedicated branch with its own small cascode, always on, and every older common gate switched with the range. 200 um under 620 um at the high range's density (1.5 mA): 34.2 and 33.9 dB at tt, its gain moving 2.2 dB and the phase 15 degrees over the whole drive, but P1dB 2.8 dBm at tt and -7.1 dBm at fs_1v62_85. 400 um under 620 um at about 4 uA/um with a 70 um driver segment (on the circuit of commit 9648678): 33.5 and 31.8 dB at tt, 36.1 dB at 3 dB below P1dB at fs_1v62_85, but P1dB -5.1 dBm there. Probing the nodes showed the branch's own gain moving 3.2 dB and 6 degrees while the driver compressed by 9.7 dB: the driver, at 1.2 mA, cannot swing the narrow branch's gate, and the idle 1.2 mm of CS on the same gate loads it too. The 400 um segment always on in place of the 800 um (the common gates' roles swapped) gave 30.7 and 26.7 dB at tt but 0.5 dBm of P1dB at fs_1v62_85.

   None reaches 33 dB with P1dB at 3 dBm or more at fs_1v62_85 inside 7 mW, so aclr_lo and aclr_lo_rated stay listed in signoff/pending with their figures from the model bench.

The design
   The low range's envelope path was slow because its reference rested at 22 uA, whose gm (0.5 mS) against the 9 pF at pa_gate and the reference node put the falling edge at 8 to 14 MHz. A segment three times the reference's width now joins it in the low range through a thick-oxide switch in its drain, and the low range's quiescent share rose from 22 to 100 uA, so the reference runs four times the current at the same density, with four times the gm, and the stage's rest current stays near 1 mA. The low range's tail rose from 150 to 325 uA, and the high range's part of it fell by as much. The driver's bias is split with the range (75 uA in the low range, 100 uA in the high range), which pays for the rest inside 7 mW and keeps the high range's driver as it was. envelope_lo then reads 25.7 to 47.7 MHz, with 6.4 % of overshoot at most (at ff_1v98_m40, ``signoff run`` at commit 15c2c36).

   Over 300 mismatch samples at tt (``signoff sim signoff/oshtide.toml idle --samples 300 --corner tt`` at commit 15c2c36, outside CI) the low-range quiescent power has a mean of 5.72 mW and a sigma of 0.221 mW, so the mean plus three sigma is 6.38 mW, against 7 mW. The samples span 4.93 to 6.62 mW.

   drive_lo now starts at -16 dBm, 22 dB below the least input P1dB (6.1 dBm at ff_1v98_m40), and steps 2.7 dB to +19.1 dBm, 10 dB past the largest (8.4 dBm at fs_1v62_85). The model bench's low-range drive starts at -18 dBm, and its envelope stimulus takes its pole at envelope_lo's own levels, 17 and 1 dB below the least input P1dB (-10.9 and +5.1 dBm).

The envelope step that vanished at ff_1v98_m40
   With the reference's gm raised three times and the tail left at 150 uA, the envelope step at pa_gate fell from 22.8 mV to 0.17 mV at ff_1v98_m40, and the envelope measurement refused it. The RF that reaches the reference diode through the feed rectifies in its exponential and pulls the reference down as the drive rises (see "Envelope corner at ss_1v62_85 and the rectifying reference"), and at ff_1v98_m40, where the low range has the most gain, that took back nearly all of the smaller envelope step. The tail at 325 uA gives 5 mV of step there.

The high range moved by the low range's changes
   The first cut of these changes took the driver's low segment from 100 to 85 um and the high one from 200 to 215 um to pay for the envelope path. The high switch then carried 7 % more current, and the high range lost 0.15 dB of P1dB at fs_1v62_85 (12.58 against 12.74 dBm). The quiescent share was drawn as 40 um and 35 um in 5 um fingers in place of a single 9 um finger and 65 um, and the narrow finger had carried less per um, so the high range's reference ran 5 % higher, with 0.26 dB more gain and 0.13 dB less P1dB at tt. A switch in the drain of the driver's bias cost that part 7 % of its current. The driver's segments are back at 100 and 200 um, the high range's quiescent share is 30 um, and the driver's bias is switched at its gate. Against commit 18b8fb1 (``signoff sim`` of sparam and drive_hi on both commits) the high range's P1dB and PAE are the same or better at every corner, and its gain is 0.02 dB less at fs_1v62_85 (16.50 against 16.53 dB), the same at tt and ff_1v98_m40 and up to 0.5 dB more at the slow corners. The high range's envelope corner is 0.1 to 1 MHz lower at four corners (29.8 against 30.8 MHz at tt); its least over the corners is 24.96 MHz at fs_1v62_85 against 24.9 MHz before. In scratch copies of the envelope run at tt, the gate switch of the driver's bias accounts for 0.7 MHz of that (the part's gate tied straight to pd gave 30.5 MHz), and the rest was not traced further: the reference segment and the new splits of the tail and the quiescent share each move it by 0.2 MHz or less, which leaves the quiet group's changed wiring.

The planted fault that stopped the model bench again
   With the low range's envelope stimulus at envelope_lo's fixed levels, the planted fault of the small interstage MIM (``tests/faults/interstage_cap_small.patch``) left pa_gate with a step of 18 mV that settles through a 435 MHz pole in the low range, so the envelope lagged the drive by 0.14 dB at most and the bias fit refused the range. The whole model bench then stopped at tt and one other corner, and ``signoff run`` (at commit 15c2c36, and the clean-clone CI run of commit ca630d1) counted the fault as not caught, although the high range's ACLR fell to 21.8 dB. An envelope path with no lag needs no bias term, so a range whose envelope lags the drive by less than 1 dB now gets the static part alone, and the bench prints a text line for each range (``bias_term_hi``, ``bias_term_lo``) saying whether its bias term was fitted. On a patched copy of commit b253192 the model bench at tt then gave 21.8 dB for aclr_hi and ``bias_term_lo: none``, while the clean circuit fits both ranges as before.

The transistor QPSK record that lost its time grid
   The first ``make qpsk`` wrote the transistors' record with wrdata, and at 3.6 million rows the printed time steps (ten digits) drifted off their grid by 0.03 % of a step at row 1.9 million, so the record reader refused it after 25 minutes of simulation. The deck now writes the record in binary (``write`` with ``set filetype=binary``), read by meas.rawfile, and the reader's grid check is unchanged.

The model's ACLR on the transistors
   ``make qpsk`` (outside CI) runs the model bench at tt, then drives the whole IP's transistors (core extracted) with 96 chips of the model bench's QPSK record (same seed and shaping, 16 chips of cyclic prefix ahead of it) at 64 points a carrier period, at the input where the model bench printed its ACLR, and runs the model on the same record. The transistors' output is brought to baseband by its phasor over each carrier period. At commit 15c2c36 (about 25 minutes of one core a range):

   .. list-table::
      :header-rows: 1

      * - Range
        - Input, average
        - Transistors, 96 chips
        - Model, same record
        - Model bench, 2,560 chips
      * - high
        - -11.0 dBm
        - 34.06 dB
        - 34.92 dB
        - 34.60 dB
      * - low
        - 3.7 dBm
        - 25.45 dB
        - 25.51 dB
        - 26.03 dB

   The low range agrees within 0.06 dB. The high range's model is 0.86 dB optimistic, against the 0.5 dB aimed at. Comparing the two records sample by sample (on the circuit of commit 87e0cfa, whose figures were 34.15 and 35.08 dB) the gain agrees within 0.13 dB at every drive, and the phase differs by up to 0.5 degrees in a shape across the drive, with the transistors' phase 0.2 to 0.4 degrees apart on rising and falling envelopes at the same drive: memory at the envelope's rate. The bias term is not where it comes from. On that record the model without its bias term gives 34.84 dB (34.65 dB at commit 15c2c36), and refits of the bias term from the envelope stimulus moved the model's figure by 0.1 dB at most: constant terms fitted to the samples within 10 dB of the top of the drive gave 34.98 dB, a window of 10 or 120 ns after each edge 35.08 dB, and the quadratic terms fitted to the top 6 or 10 dB alone ran away below that range and stopped ngspice. The envelope stimulus, whose steps settle within each level, does not hold the memory that the QPSK record shows, so the model stays as fitted and the difference is listed in signoff/pending. The same transistor run with both supply bondwires at 1 pH instead of 1 nH (a scratch copy of the high range's deck at commit 15c2c36, with signoff's ngspice settings) gives 35.81 dB: the supply bondwires and their decoupling, whose resonance lies near 15 MHz inside the envelope's band, cost the transistors 1.75 dB of ACLR on this record. That memory sits in the supply network, which the envelope stimulus's settled levels do not show to the fit, and it points at the supply decoupling as the place to gain ACLR in both ranges.

The reference at the high supply
--------------------------------

The high-range PAE at P1dB was 19.52 % at ff_1v98_85 (ff, 1.98 V, 85 C, res and cap low), against 20 % (``signoff sim design/crossings.toml drive_hi --corner ff_1v98_85`` at commit 23dacda). ``make crossings`` had last run at commit 15c2c36, before the fold and the drawn driver, where the same row gave 20.74 %, and no sign-off corner was fast and hot at the high supply, so CI did not see the miss. ff_1v98_85 is now a sign-off corner of signoff/oshtide.toml.

The gain there peaked at 21.8 dB and fell gradually, and at P1dB (12.22 dBm) the drain swung from 0.84 to 3.03 V one step short of it, far from its knee. The stage rested at 15.2 mA from vdd_pa and the driver at 6.9 mA, against 11.1 and 5.0 mA at ff_1v62_85 on the same bench. A DC operating point of the schematic put the cause in the CS drains. The CG gates sit at the supply, so the CS drains sit a CG gate-source drop below it, 1.03 V at 1.98 V and 0.74 V at 1.62 V, while the reference diode kept its drain at vref (0.68 V). The CS devices are 0.15 um long, and the higher drain voltage raised the stage's current by 38 % for a vref that moved by 4 mV. The high range then rested nearly in class A, its P1dB was set by the stage's soft compression, and its DC power scaled with the supply.

Scratch copies of the signoff run folders of commit 23dacda, run with signoff's ngspice settings and not kept, sorted the remedies:

- With ibias at 36 uA instead of 50 uA, which gives the 1.98 V corner the rest currents of 1.62 V, ff_1v98_85 gave 12.96 dBm and 21.7 %. The same cut took the gain of the stepped drive's first step at the 1.62 V corners below 15 dB (13.1 dB at fs_1v62_85 with ibias at 42 uA), so the rest current at the low supply is what the gain row needs, and only the excess at the high supply had to go.
- The high range's quiescent feed cut by 29 % alone gave 13.00 dBm and 21.4 % at ff_1v98_85, and the driver's bias cut by 25 % alone only 19.7 %, so the stage's bias is the place.
- The reference's drain held at a CS drain's voltage by an ideal source, with its current fed back into vref by an ideal current source, gave 13.56 dBm and 22.4 % at ff_1v98_85, 12.64 dBm at ff_1v62_85 and 16.4 dB of first-step gain at fs_1v62_85, and the other corners tried came within 0.11 dB of their former P1dB or above it.

The reference now has that drain voltage from a replica of the stage's cascode, and a fold stands in for the ideal current source. These attempts were made on the extracted core, edited in the same scratch copies:

#. A source follower from the replica cascode's top to vref (20 um at 100 uA). At ss_1v62_m40 the follower's gate-source drop (0.86 V) on top of vref left the pfet feed 0.1 V of drain voltage, so the feed starved, vref fell from 0.80 to 0.66 V and vdd_pa drew 1.5 mA at rest instead of 7.9 mA.
#. The fold with plain pfets. A pfet diode sits 1.2 V under the supply at ss_1v62_m40, which left the replica cascode 0.1 V of drain voltage and the reference's drain 0.5 V below vref, so the stage's rest current rose there instead (9.8 mA against 6.7 mA).
#. The fold with low-threshold pfets, the low range's diode segment left at 90 um. Every high-range row held, with 21.7 % of PAE at ff_1v98_85, but the low range, whose reference now includes the cascoded one, rested 9.5 % lower at tt. Its ACLR on the model fell from 26.08 to 25.83 dB at 3 dB below its P1dB and from 18.84 to 18.51 dB at -1 dBm (the model bench at tt), so this change was left out.
#. The same with the low range's diode segment at 75 um, which gives the low range at tt its former rest current. This is the design.

The replica cascode runs at a few times the stage's CG current density, which puts the reference's drain about 50 mV under the CS drains at every supply. XMq_hi's share enters at the cascode's top, so the fold carries less than the whole feed. At ff, 85 C the stage now rests at 8.94 mA at 1.62 V and 8.87 mA at 1.98 V (the choke's current in a DC operating point of drive_hi's deck, a scratch run at commit 445f13f), where it rested at 9.12 and 12.57 mA before. The driver's bias is left as it was, since cutting it by 25 % gave only 0.2 points of PAE.

``signoff run signoff/oshtide.toml`` at commit 445f13f, against ``signoff sim`` of the same benches at commit 23dacda (before; the quiescent power from the CI run of commit 075166c, on the same circuit):

.. list-table::
   :header-rows: 1

   * - Figure
     - Five locked corners, before
     - Five locked corners, now
     - ff_1v98_85, before
     - ff_1v98_85, now
   * - High-range gain, least
     - 15.22 dB (fs_1v62_85)
     - 16.47 dB (fs_1v62_85)
     - 21.48 dB
     - 18.86 dB
   * - High-range P1dB, least
     - 12.41 dBm (ss_1v62_85)
     - 12.43 dBm (ss_1v62_85)
     - 12.22 dBm
     - 13.29 dBm
   * - High-range PAE at P1dB, least
     - 23.56 % (fs_1v62_85)
     - 23.50 % (ss_1v62_85)
     - 19.52 %
     - 21.71 %
   * - PAE at 6 dB back-off (stretch), least
     - 10.06 % (ff_1v98_m40)
     - 10.23 % (ss_1v62_85)
     - 7.79 %
     - 9.87 %
   * - Low-range P1dB, least
     - 3.38 dBm (fs_1v62_85)
     - 3.56 dBm (fs_1v62_85)
     - 12.90 dBm
     - 12.88 dBm
   * - Low-range quiescent power at tt, 20 samples
     - 5.33 to 6.03 mW
     - 5.52 to 6.26 mW
     -
     -
   * - High-range ACLR on the model, least
     - 35.08 dB (tt)
     - 34.96 dB (tt)
     - 36.32 dB
     - 36.28 dB
   * - Low-range ACLR on the model, 3 dB below P1dB (own), least
     - 26.08 dB (tt)
     - 26.10 dB (tt)
     - 29.15 dB
     - 28.43 dB
   * - Low-range ACLR on the model, -1 dBm out (own), least
     - 18.84 dB (tt)
     - 18.86 dB (tt)
     - 21.62 dB
     - 20.78 dB
   * - Envelope corner, high range, least
     - 24.72 MHz (ss_1v62_85)
     - 24.19 MHz (ss_1v62_85)
     - 29.26 MHz
     - 30.62 MHz
   * - Envelope corner, low range, least
     - 24.33 MHz (ss_1v62_85)
     - 24.78 MHz (fs_1v62_85)
     - 35.96 MHz
     - 35.26 MHz

The high-range gain rises at the slow, low-supply corners and falls at ff_1v98_m40, where the stage rested highest. The low range's ACLR at its worst corner (tt) is where it was, 26.10 against 26.08 dB and 18.86 against 18.84 dB, but at ff_1v98_m40, whose low range now rests lower too, it fell from 32.35 to 31.99 dB and from 22.15 to 21.71 dB. Over 20 mismatch samples of sparam_pkg at ff_1v98_m40 with the ground bondwires at 1.3 nH (``signoff sim`` outside CI), two samples fall below 1.001, 0.9928 and 1.00095, where the folded core before this change (commit 42ffdaf) gave 0.9905 and 0.9953, and the high-range gain's sigma there fell from 0.46 to 0.38 dB.

``make crossings`` at commit 445f13f meets every row at all sixteen crossings, the stretch row included. The thinnest are the high-range gain (16.08 dB), P1dB (12.19 dBm, 12.04 dBm on the same deck before), PAE (23.26 %) and PAE at 6 dB back-off (10.57 %), all at ff_1v62_85, the low-range P1dB at fs_1v62_85_rctyp (4.03 dBm), the envelope corners at sf_1v62_85_rctyp (25.2 MHz) and fs_1v62_85_rctyp (27.9 MHz in the low range), and the low range's overshoot at ff_1v62_m40 (6.1 %). mu holds 1.0437 or more in the band and 1.0052 or more from 0.01 to 20 GHz at all three bondwire lengths, and the high range's stress reaches 2.014 V at fs_1v98_m40_rctyp and 2.012 V at ss_1v98_m40.

Release run
-----------

``signoff run signoff/oshtide.toml --release`` and ``signoff run signoff/pa_core.toml --release`` were each run once at commit 431f3e7 (the work tree held only edits to the design notes and to the Makefile's rc target). Both end in SIGNOFF PASS: oshtide passes lock, spec (16 of 16, 305 s) and faults (2 of 2, 224 s); pa_core passes lock, pex, lvs, spec, drc and faults (2 of 2). Both passed with the items of signoff/pending still open; those lie outside the sign-off rows (the thin-oxide stress over the whole stepped drive and the core extracted with resistance).
