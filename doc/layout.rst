Layout
======

Two blocks are drawn: the core (``pa_core``: output stage, envelope detector and adaptive bias) by ``layout/pa_core.py``, and the driver by ``layout/driver.py``. Both scripts draw with gdstk and share one small module, ``layout/rows.py``, which holds the rows of fingers, the ties, the MIMs, the resistors and the met2 and met3 channels of the quiet group. There is no router. Only the lumped coils, which lie off the chip, have no layout. ``make gds`` draws both blocks and ``make extract`` extracts them. Each block has its own configuration (``signoff/pa_core.toml`` and ``signoff/driver.toml``) that runs its DRC, its LVS and one row on its extracted netlist.

.. figure:: layout.png

   The core, 712 by 174 um (``make layout-plot``).

.. figure:: layout_driver.png

   The driver, 227 by 113 um (``make layout-plot``).

The core
--------

The output stage
~~~~~~~~~~~~~~~~

The stage is four slices stacked in two pairs. The lower slice of each pair stands upright, with its CS row at the bottom and its CG row above it, and the upper slice is its mirror image, so the two CG rows face each other across the drain band they share. Three vss bands run along the stage, below the first pair, between the pairs and above the second pair, and every CS row sits next to one of them. A corridor cuts every slice in two at its middle. The corridor carries the spines, so every half slice is fed from its inner end, which is the middle of its slice.

Each half slice holds an eighth of every segment: 31 high-range CG fingers at the outer end, 62 low-range ones inward of them, and under them 10 and 20 CS fingers in clusters of ten, each centred under its share of CG. The reference's six fingers sit as three pairs inside the middle cluster of three left halves (the first, third and fourth slices), so they run at the stage's temperature. Each pair's drain runs down on met1 to a ref_cs track, and its gate bar reaches a vref track on met2 down the same column, through a gap in the cluster's met2 source plate and in the gate bus's met1 and met2, where met3 carries the bus across. Because the two halves of a slice are not joined across the corridor, each half has cascode nodes of its own, and the schematic (``cells/pa_stage.spice``) is written the same way, as eight ``pa_half`` instances.

The corridor holds, from left to right, the reference's spines (vref on met3 just inside the gate buses' met3 ends, 0.4 um clear of the shields' wide met3, over ref_cs on met1), a 0.5 um pa_gate spine on met2 under a vss spine on met5 (with met4 beside it, clear of the pa_gate spine), the drain spine on met4 and met5, and the mirror image of the first three. The drain bands cross the vss spines on met4, where the vss spines keep to met5 and a vss met3 shield lies between the crossing drain and the pa_gate spine below. The drain spine runs from the first drain band up through the second to the drain pin on the upper edge. The vss spines run from the lowest band to the highest, and below the first drain band the whole corridor is vss, with the vss_pa pin in its middle on the lower edge. The two pa_gate spines meet below the lowest band, where the pa_gate pin is, and every CS gate bus reaches its spine on met2.

The CG gate sheets lie under the drain band, on met1 over the high-range fingers and on met1 to met3 over the low-range ones. The low-range sheet passes over the high-range section on met2 and met3, and both leave the stage at its outer ends. There each meets its 8 um strap on met4 (cg_hi nearer the stage, vdd_pa beyond it), and each strap meets its half of the bypass: XCcg_lo and XCcg_hi are each split into two 140 by 70 um MIMs, one pair beside each end of the stage. A met5 bridge takes cg_hi over the vdd_pa strap onto its MIM. A vss strap beyond the MIMs joins their bottom plates to the lowest and highest vss bands. cg_hi (on met2) and vdd_pa (on a 6 um met3 bar) also run along the upper edge, from the quiet group's tracks across to the straps on the far side. vdd_pa is the low-range CG gates' AC ground and the bias generator's supply, and with resistance extracted its path cost 1.1 dB of gain at ss_1v62_85 while the straps were 2.5 um and the upper run 0.5 um (see "Resistance runs").

The RF nets are kept apart in plan, as in the first drawn core:

- Every source and drain strip has li over the whole finger. The CS sources also carry met1 over the whole finger and three columns of licons. The CS drains carry met1 over their upper 3.5 um, the CG sources over their lower 5.5 um and the CG drains from 4.5 um up.
- The CS drains rise on narrow met2 fingers to a met2 bar between the rows, and narrow met2 fingers rise from that bar onto the CG source strips. These nets use no metal above met2.
- The CG drains climb on a met2 and met3 comb into a met4 plate over the drain half of the CG row, which the drain band's met4 and met5 continue over the gate sheets. The drain never lies over a CS drain or a CG source.
- The CS gate bus is met1, with met2 and met3 inside its edges, and reaches its spine on met2. The CS sources stack up to met5 over each cluster, and met5 alone crosses the bus into the vss band, over the cluster's width only. Every femtofarad on pa_gate counts: 100 fF there cost the high range 0.5 dB of gain at fs_1v62_85.

The quiet group
~~~~~~~~~~~~~~~

The detector and the bias generator form a quiet group at the left, beyond the left MIMs, with its own tie ring. It holds the divider resistors, an nfet row, two pfet rows and five MIMs. The nfet row holds the follower and its replica in pairs of fingers (ABBA ABBA, with a dummy at each end), the sinks, the ibias diode, the divider's foot switch, the low range's reference segment, the fold's two nfets and the thick-oxide nfets of the switches, the inverter and the reference's replica cascode. The first pfet row is the mirror with a dummy at each end, with the fold's two low-threshold pfets (each under its own lvtn marker) among its devices, and the second holds the pair (the rep side between the two halves of the det side) in the mirror's well and the thick-oxide pfets in an n-well of their own under hvi. The group's nets meet on a column of met3 tracks at its right. pa_gate reaches the stage on met2 along the lower edge, under nothing, and vref and ref_cs do too, below the quiet group's lower edge, where no channel's hook runs.

.. list-table:: Pins of the core
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - drain
     - met5
     - upper edge, top of the drain spine
   * - vss_pa
     - met5
     - lower edge, middle of the corridor
   * - pa_gate
     - met2
     - lower edge, where the two pa_gate spines meet
   * - vdd_pa
     - met4
     - upper end of the left vdd_pa strap
   * - ibias, range_hi, range_hi_b, vb_drv
     - met3
     - lower edge, on their tracks beside the quiet group

Drops with resistance extracted
-------------------------------

``make drops`` extracts the core with resistance (``signoff extract design/rc.toml pa_core``) and solves the drain and vss_pa for their DC drop at the 110 mA peak with ``python3 -m layout.ir_drop``. The current is shared by width among the CG drain terminals, and for vss_pa among the CS source terminals. The drop is read at every terminal, from the pin to the farthest finger. With Magic's ``.res.ext`` of the same extraction the tool also splits the drop into contacts and vias, fingers and straps. ``make slice`` does the same for one slice drawn alone (``python3 -m layout.pa_core --slice``, ``design/slice.toml``) at a quarter of the peak.

Two things in Magic's resistance network decide how a strap has to be drawn. An unbroken array of cuts becomes one contact at the array's centre, so a long strap on two metals joined by one long via array reaches its upper metal there only. Every long stack in the stage is therefore drawn with its cuts in blocks of 5 um pitch (``Drawing.stack(..., tile=5.0)``). In the first drawn core this was where the drain lost 73 of its 77 mV: the CG current ran along the 3.2 um met4 plate to the middle of each section's via4 array. Magic also joins each transistor to its diffusion at one point, and a diffusion contact costs 185 ohm a cut (the kit's Magic tech file), so a CS finger's own source contacts dominate vss_pa. Three columns of licons on every CS source strip took that part from about 40 mV to about 5 mV.

.. list-table:: Peak drop from the pin to the farthest terminal
   :header-rows: 1

   * - Layout
     - drain
     - vss_pa
   * - the single 591 um row before the fold (commit 3c2dcc2), at 110 mA
     - 77.3 mV (straps 72.9)
     - 58.8 mV (contacts 24.4, fingers 16.3, straps 18.1)
   * - one slice alone (``make slice`` at commit 303a6b2), at 27.5 mA
     - 8.5 mV (fingers 3.8, straps 4.5)
     - 12.3 mV (fingers 5.0, straps 7.3)
   * - one slice alone, with the source crossings back to the clusters' width (``make slice`` at the present commit)
     - 8.5 mV
     - 12.4 mV
   * - the folded core (``make drops`` at commit 3fbb069), at 110 mA
     - 16.8 mV (fingers 3.7, straps 12.8)
     - 16.1 mV (contacts 0.8, fingers 5.0, straps 10.3)
   * - the folded core with the drain spine 4 um longer (``make drops`` at commit 99887ce)
     - 17.2 mV
     - 16.1 mV

Both drops of the folded core are within the project's own budget of 20 mV. The design notes ("The folded stage") give every step between the first and the last line. Most of the drain's 17 mV lies in the drain bands and the drain spine, which carry the whole 110 mA to the pin on the upper edge.

Resistance runs
---------------

``make rc`` runs drive_hi at ss_1v62_85, ss_1v62_m40 and fs_1v62_85, one corner at a time, with the core extracted with resistance as well and unmerged (``design/rc.toml``: about 1,200 devices and the resistors of Magic's network, KLU). On the folded core one corner took 2 h 12 min on one core beside other runs. The sign-off rows themselves are judged with capacitance only.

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

Extracted loads
---------------

The table sums every capacitor of the extracted netlist that touches the net (``python3 -m layout.netcap build/extracted/pa_core.spice NET`` after ``make extract``). The folded core's column is from ``make extract`` at commit 445f13f, with the reference under its replica cascode. The first drawn core is the layout before its rows and straps were rearranged for these loads, and the single row is the core before the fold.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated in the schematic
     - First drawn core
     - Single row
     - Folded core
   * - pa_gate, total
     - 60 fF
     - 340 fF
     - 292 fF
     - 390 fF (340 fF to vss_pa)
   * - drain to the CS drains
     -
     - 1,193 fF
     - 420 fF
     - 422 fF
   * - drain, all else
     - 120 fF
     - 708 fF
     - 655 fF
     - 799 fF (423 fF to vdd_pa, 238 fF to vss_pa, 133 fF to cg_hi)
   * - CS drains, total
     - 60 fF
     - 2,075 fF
     - 965 fF
     - 1,033 fF
   * - vref, total
     - none
     - 287 fF
     - 336 fF
     - 364 fF

Most of the load sits in the fingers themselves. Magic puts about 34 aF per um of finger length between two li strips 0.62 um apart, and a 40-finger CG test row extracted alone gives 43 aF per um of width between source and drain and 32 aF per um from each strip to the gate, so over the 7.44 mm of CG about 320 fF couple the drain to the CS drains before any strap is drawn. The fold adds to pa_gate the two pa_gate spines, the bus ends that reach them and the 270 um run to the quiet group (about 100 fF in all), and to the drain the drain band over the gate sheets and the vss spines' crossings. An li strip over every CG gate, tied to the gate, would shield the drain from the CG sources. Drawn and extracted in the single row, it brought the drain-to-CS-drain coupling to 141 fF but raised the drain's other load to 1.15 pF, so it is not used.

The simulated netlists
----------------------

Magic's netlist has one MOS device for every finger, which would make the whole-IP benches far slower than the schematic. ``make extract`` therefore runs ``signoff extract`` and then ``python3 -m layout.merge_fingers``, which writes ``build/extracted/pa_core_merged.spice`` and ``build/extracted/driver_merged.spice``. Fingers with the same model, W, L and nf on the same four nets (drain and source either way round) become one finger written with m and the kit's mult set to their count, and the mean of their junction areas and perimeters. Capacitors, MIMs and resistors are copied unchanged. m keeps every finger's own body network, because the kit's nfet cards put five 50 ohm body resistors on every instance and ngspice does not scale them with nf. mult scales the kit's mismatch with the whole width. The merged and Magic's netlists gave the same figures to the last printed digit (``make unmerged`` for the core at commit 4fb089b, and sparam and drive_hi at tt and fs_1v62_85 for the driver).

.. list-table:: Netlists at commit 445f13f (``make extract``)
   :header-rows: 1

   * - Netlist
     - MOS devices
     - MIMs and resistors
     - Wiring capacitors
   * - core, Magic's extraction
     - 1,219
     - 15
     - 333 (8.55 pF)
   * - core, merged
     - 67
     - 15
     - 333
   * - driver, Magic's extraction
     - 123
     - 5
     - 38 (1.70 pF)
   * - driver, merged
     - 7
     - 5
     - the same

``signoff/oshtide.toml`` gives both merged files as ``extracted``, so every whole-IP row is judged with both blocks extracted and the coils as schematics. signoff matches each against its schematic in netgen and checks that it keeps at least half of Magic's wiring capacitance. The merge step is not run by signoff, so ``make test`` runs ``make extract`` first. Once ``extracted`` is set, ``signoff extract`` writes that netlist instead of Magic's, so ``make extract`` clears it with ``-D merged=``.

The driver
----------

The driver's transistors fill a 62.5 by 28.8 um tie ring in its upper right, and its three MIMs fill the rest of the cell, south of the ring and away from the output. Each CS segment sits directly under its own 300 um g5v0d10v5 switch (30 fingers of 10 um), the low one on the left and the high one 3 um to its right. The CS fingers are in clusters of ten or twenty, each centred under its share of the switch. The CS drains rise on met2 straight into a met2 band over the lower part of the switch's sources, and the switch drains leave on met2 over the upper part into a met2 and met3 bar north of the switches, which is ``out``. ``out`` crosses no other net.

The bias diode's single finger shares a diffusion with the first low-segment cluster, between the two low clusters, and its drain runs through a gap in the CS gate bus to the vb_drv track. The gate bus (met1 to met3) runs under the CS rows, with Rmatch at its left end and a met3 link down to Cin's bottom plate. Rsw_hi stands beside the high switch with its upper end on the switch's gate bar, and the thick-oxide sw_hi inverter lies beyond it, its pfet in an n-well of its own under hvi. vdd_drv is a met3 track between the CS rows and the switches, and vss_drv a met2 and met3 band over the CS sources. Cvb (80 um) is at the west, Cin (70 um) under the gate bus and Csw (70 um) under the inverter. The generic poly resistors are drawn as poly under the poly.res marker with no rpm, which Magic extracts as res_generic_po with w and l from the marker.

.. list-table:: Pins of the driver
   :header-rows: 1

   * - Pin
     - Metal
   * - rfin, vb_drv
     - met4
   * - out, vdd_drv, vss_drv
     - met3
   * - range_hi_b
     - met1

.. list-table:: Extracted loads of the driver at commit f5f9102 (``python3 -m layout.netcap build/extracted/driver.spice NET``)
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - out
     - 70 fF (17 fF to each switch's source, 13 fF to vdd_drv, 13 fF to the high switch's gate)
   * - gate
     - 525 fF (417 fF to rfin across Cin, in parallel with its 10 pF, and 102 fF to vss_drv)
   * - rfin
     - 427 fF
   * - the two CS drains
     - 51 and 68 fF

About 60 of the 70 fF on ``out`` lie inside the switch fingers, li against li and li against gate poly. With the driver extracted the whole IP's high-range gain at fs_1v62_85 falls by about 0.65 dB (``signoff sim`` of sparam with the single-row core, on the driver's branch at commit 4f4bb8c, and scratch copies of that deck). About 0.24 dB of it comes from the device form alone (Magic's fingers, each with the kit's threshold shift for its own width, draw 4.67 mA against the schematic's 4.90 mA), 0.24 dB from the wiring on ``out`` and the rest from the gate and the cascode nodes.

Checks
------

The checks below are from ``signoff run signoff/pa_core.toml`` and ``signoff run signoff/driver.toml`` at commit 99887ce, which both end SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Core
     - Driver
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
     - 0 errors
   * - LVS, Magic and netgen
     - match
     - match
   * - Magic's extraction
     - 1,189 MOS fingers, 15 MIMs and resistors, 276 wiring capacitors
     - 123 MOS fingers, 5 MIMs and resistors, 38 wiring capacitors
   * - The block's own row
     - core_env_corner, the envelope corner at pa_gate with the core extracted: 24.3 MHz at fs_1v62_85 to 33.7 MHz at ff_1v98_m40, against 20.01 MHz
     - drv_gain_hi, the whole IP's high-range gain with the driver extracted and the core as its schematic: 17.3 dB at fs_1v62_85 to 26.8 dB at ff_1v98_m40, against 15 dB
   * - Planted layout faults
     - ``cs_drain_bar_shorted.patch`` (the CS drain bar drawn once under both sections of a half slice) and ``cg_bypass_missing.patch`` (the cg_hi bridge without its via stack onto the bypass MIMs), both caught by LVS
     - ``driver_gate_bus_unparted.patch``, caught by LVS
