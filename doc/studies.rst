Studies
=======

These runs are made outside CI. Each names the command that made it and the design it ran on. The data, switch-level and joined-drain studies ran on the schematic of commit 06aad79, and the common-mode loop study on that of commit 666aeca, whose schematic is the same. The crossings and the mismatch at the extreme crossings ran on the extracted netlist of the same design, with the benches of commits 666aeca and 1e8b579.

Crossings
---------

The locked corners leave out the crossings of process, supply, temperature and resistor section that the operating range allows. ``studies/crossings.toml`` adds them to the locked corners, together with sf at 3.0 V hot and cold for the reference (DR-3). The benches ran on the RC-extracted netlist with ``signoff sim studies/crossings.toml BENCH --samples 0``, the edges and cmfb benches on commit 666aeca and the dc bench on commit 1e8b579, which changes only its integration method. The ranges span both states and, for the dc bench, both starts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, resistors
     - vod (mV)
     - vos (mV)
     - start_spread (mV)
     - vref_error (mV)
   * - ss_cold_high
     - ss, 3.0 V, -40 C, high
     - 253.0 to 285.4
     - 508.1 to 1246.9
     - 738.9
     - 0.26
   * - ff_hot_low_3v0
     - ff, 3.0 V, 125 C, low
     - 342.1
     - 1243.7
     - 0
     - 0.70
   * - ff_hot_high_3v0
     - ff, 3.0 V, 125 C, high
     - 259.6
     - 1244.7
     - 0
     - 0.70
   * - ss_cold_low_3v6
     - ss, 3.6 V, -40 C, low
     - 378.5
     - 1247.0 to 1247.1
     - 0
     - 0.03
   * - fs_cold_high_3v0
     - fs, 3.0 V, -40 C, high
     - 234.9 to 284.2
     - 456.2 to 1247.0
     - 790.8
     - 0.27
   * - fs_hot_high_3v0
     - fs, 3.0 V, 125 C, high
     - 260.0
     - 1244.5
     - 0
     - 0.77
   * - sf_cold_low_3v6
     - sf, 3.6 V, -40 C, low
     - 377.6
     - 1247.1 to 1247.2
     - 0
     - 0.00
   * - sf_hot_low_3v6
     - sf, 3.6 V, 125 C, low
     - 344.6
     - 1244.9
     - 0
     - 0.47
   * - sf_cold_3v0
     - sf, 3.0 V, -40 C, nominal
     - 323.2
     - 1246.7 to 1246.8
     - 0.07
     - 0.19
   * - sf_hot_3v0
     - sf, 3.0 V, 125 C, nominal
     - 295.4
     - 1244.2 to 1244.3
     - 0
     - 0.69

VOD stays inside 250 to 400 mV at every crossing once settled, with the least margin at ff_hot_high_3v0 (259.6 mV) and the most VOD at ss_cold_low_3v6 (378.5 mV). The voltage across R_REF stays within 0.8 mV of VREF, so the PMOS pass device holds the reference at the slow-NMOS and slow-PMOS crossings (DR-3).

The two slow and cold crossings at 3.0 V fail the dc bench. Started from VDD, the outputs are still low when the bench reads them at 10 us (vos 508 and 456 mV). A 40 us run of each from VDD with DIN high brought the common mode within 1 mV of its final level after 11.9 us (ss_cold_high) and 12.1 us (fs_cold_high_3v0), so the loop does settle, but too slowly. The common-mode amplifier's tail current is below 1 uA at -40 C, and it has to slew the MC gate over about 1.5 V across xcc. This miss stands in ``signoff/pending`` as ``bolvod:crossings:slow_cold_start``.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise (ps)
     - fall (ps)
     - phase_margin (degrees)
     - ugf_ratio
   * - ss_cold_high
     - 228.4
     - 231.7
     - 51.2
     - 0.80
   * - ff_hot_low_3v0
     - 282.5
     - 291.2
     - 68.1
     - 0.40
   * - ff_hot_high_3v0
     - 279.0
     - 288.5
     - 62.8
     - 0.51
   * - ss_cold_low_3v6
     - 243.2
     - 257.8
     - 53.6
     - 0.74
   * - fs_cold_high_3v0
     - 220.1
     - 214.4
     - 50.5
     - 0.82
   * - fs_hot_high_3v0
     - 281.5
     - 264.1
     - 63.1
     - 0.51
   * - sf_cold_low_3v6
     - 245.2
     - 278.1
     - 54.7
     - 0.71
   * - sf_hot_low_3v6
     - 296.0
     - 334.8
     - 65.6
     - 0.45
   * - sf_cold_3v0
     - 233.9
     - 257.8
     - 55.1
     - 0.70
   * - sf_hot_3v0
     - 288.4
     - 317.6
     - 66.2
     - 0.44

The table gives the slower edge and the lower phase margin of the two states. The edges stay below the 400 ps stretch rows at every crossing, the slowest being the fall at sf_hot_low_3v6 (334.8 ps). The common-mode loop is below 60 degrees at the five cold crossings, down to 50.5 degrees at fs_cold_high_3v0, and its unity-gain frequency is above half the output pole at seven of the ten. These misses belong to the loop's redesign with its bias taken from the reference (``bolvod:review:DR-11``).

Mismatch at the extreme crossings
---------------------------------

Mismatch is sampled only at tt in CI, where VOD has the most room. At the two crossings that put VOD nearest its limits, 40 mismatch samples of the extracted netlist ran with ``signoff sim studies/crossings.toml dc --corner CORNER --samples 40``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vod (mV)
     - vos (mV)
     - delta_vos, mean -/+ 3 sigma (mV)
   * - ss_cold_low_3v6
     - 373.6 to 381.9
     - 1224.3 to 1267.4
     - -2.75 to 2.85
   * - ff_hot_high_3v0
     - 256.5 to 261.8
     - 1221.3 to 1265.9
     - -1.82 to 1.86

Every sample keeps VOD inside 250 to 400 mV, with 18.1 mV left at the high end and 6.5 mV at the low end. The trim of R_REF is therefore not adopted.

Data at 400 Mb/s
----------------

``python3 studies/transitions.py CORNER`` runs the schematic with 16 bits of 1010 and then 800 bits (2 us) of PRBS7 at 400 Mb/s into 100 ohm and 2 pF a side, from the operating point of the first bit. A 0 V source in the joined drain of MC1 and MC2 reads their current. The figures are taken over the PRBS7 part, and the current and the on level are compared with their values at the operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (mV pp)
     - Lowest sink drain (mV)
     - Sink VDSsat (mV)
     - Source current (mA, and its range in %)
     - On level (mV)
     - On level kick, and what is left one bit later (mV)
   * - tt
     - 78.1
     - 967
     - 512
     - 3.18, -0.19 to +1.54
     - 308
     - 82, -4.5
   * - ss_hot
     - 98.0
     - 927
     - 599
     - 2.64, -0.38 to +1.92
     - 306
     - 72, -5.4
   * - ss_cold_high
     - 85.8
     - 982
     - 398
     - 2.89, -0.31 to +1.99
     - 308
     - 74, -3.4
   * - ff_cold
     - 70.4
     - 963
     - 449
     - 3.81, -0.19 to +1.31
     - 309
     - 91, -3.3

The common mode moves by less than 100 mV peak to peak, against the 150 mV of the vos_pp row, and the sink drain stays at least 330 mV above the saturation voltage of MS, so the sink never leaves saturation during data (DR-1). The current of MC1 and MC2 stays within 2% of its static value through every transition.

Each turn-on of a PMOS switch dumps about 0.3 pC of gate charge into the on level, which kicks it up by 72 to 91 mV. The flipped follower of the swing buffer pulls it back within about 1 ns and overshoots a little below its level. One bit after the edge, 3.3 to 5.4 mV is left, at most 7.5% of the kick (ss_hot), so the level is back within 10% of its kick inside one bit at every corner run.

The first buffer of commit 7d6a346 left 13.4 mV of a 76 mV kick (18%) at ss_hot. Three changes brought it within 10%. The gate capacitor of the follower (xcv) is twice as large, which about halves the share of each kick that couples through the follower's gate-source capacitance onto its gate. The amplifier's tail (xmbt) carries about a quarter of its former current, 9.1 uA at tt from one 5 um finger of 1.5 um length (commit 06aad79; commit 3fda1e0 had a 2.5 um finger, narrower than the project's finger rule allows), so the amplifier integrates less of each short kick and holds the follower's gate steadier. The follower transistor (xmf1) and its bias source (xmfb) are larger, so the follower pulls back harder and its overshoot climbs back faster. The cost is 45 uA more static current at tt (3.689 mA in all at tt) and a slower amplifier, which leaves a slow offset of 2 to 3 mV on the on level during a long run of equal bits. The source current stays within 2% of its static value at every corner run.

Switch levels
-------------

``python3 studies/levels.py CORNER`` runs an operating point of the schematic with DIN high and reads the on level of the PMOS switches, the voltage left across MC1 and MC2 (VDD minus ptop), the off switch's current and the sink's drain voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - On level (mV)
     - VDD - ptop (mV)
     - VDSsat of MC1 (mV)
     - Off switch (A)
     - Sink drain, VDSsat (mV)
   * - tt
     - 308
     - 916
     - 453
     - 1.9e-27
     - 979, 512
   * - ss_hot
     - 306
     - 694
     - 544
     - 1.5e-18
     - 947, 599
   * - ff_cold
     - 309
     - 1170
     - 385
     - 1.2e-35
     - 975, 449
   * - ss_cold_high
     - 308
     - 651
     - 379
     - 4.5e-31
     - 998, 398
   * - ff_hot_low_3v0
     - 305
     - 669
     - 589
     - 2.7e-17
     - 893, 676
   * - ff_hot_high_3v0
     - 306
     - 815
     - 499
     - 5.5e-19
     - 974, 587

MC1 and MC2 keep at least 0.6 V at ss_hot (694 mV) and at every crossing listed. The off switch, with its gate at VDD, carries far less than 1 uA at ff and 125 C. Note that the figure is the model's channel current alone, without the junction leakage of its drain.

Common-mode loop
----------------

The cmfb bench injects a 10 uA step into each output and records the common mode and the injected current. Its post script divides their Fourier transforms to get the closed-loop common-mode impedance, takes the loop's integrator gain from it between 30 and 100 kHz, and rebuilds the loop gain, from which it reads the unity-gain frequency and the phase margin (DR-9). ``python3 studies/loop_ac.py --corner CORNER`` breaks the loop at the gate of xma1 on the schematic and runs an AC analysis. It also forms the closed-loop impedance Z_open / (1 + L) from that analysis and passes it to the bench's post script, and prints what the bench should read beside the broken loop's figures. The two were run on the schematic, the bench with ``signoff sim signoff/lvds_tx.toml cmfb --schematic``, both on commit 666aeca. Both states gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench phase margin (degrees)
     - Broken-loop phase margin (degrees)
     - Bench unity-gain frequency (MHz)
     - Broken-loop unity-gain frequency (MHz)
   * - tt
     - 54.8
     - 53.2
     - 4.71
     - 4.44
   * - ss_hot
     - 63.9
     - 61.9
     - 2.62
     - 2.46
   * - ff_cold
     - 50.6
     - 49.1
     - 7.05
     - 6.66
   * - sf
     - 53.0
     - 51.7
     - 5.67
     - 5.35
   * - fs
     - 56.2
     - 54.3
     - 3.84
     - 3.63

On that design the bench read 1.3 to 2.0 degrees and about 6% above the broken loop at every corner, because the amplifier's mirror pole, near 80 MHz, hardly shows in the response. A first bench that read the damping from the ratio of two extrema of the response read 5 to 6 degrees high, because the drain capacitance of the sink and the current sources puts a pole-zero pair below 1 MHz into the output impedance, whose phase lag near crossover hardly shows in the ringing.

The series zero of xrz and xcc gives the loop admittance a proportional part, which the bench counts in the output admittance. Its loop gain then crosses over below the broken loop's while the closed-loop impedance is the same, so ``tests/test_loop_ac.py`` holds the bench at tt to the study's reading of Z_open / (1 + L), within 1 degree and 5%, and requires only that the broken loop's margin be no more than 1 degree below the bench's. On the schematic of commit 8da522b, with ``python3 studies/loop_ac.py --corner CORNER`` and ``signoff sim signoff/lvds_tx.toml cmfb --corner CORNER --schematic`` at tt, ss_hot, ff_cold, sf and fs, the bench agreed with that reading within 0.14 degrees and crossed over 1.5 to 2.0% higher. The broken loop crossed over 1.2 to 1.7 times higher than the bench, with a margin 0.9 to 2.8 degrees higher.

The loop meets 60 degrees only at ss_hot. Against the design of commit 3289114 (59.5 degrees at tt), the lower on level of the PMOS switches costs about 3 degrees and the reservoir on ptop about 3.5 degrees more (56.6 degrees at tt without it). The stretch row phase_margin therefore misses at four corners, and the unity-gain frequency is above half the output pole wherever the margin is below 63.4 degrees (DR-11). The loop is redesigned with its bias taken from the reference, and these misses stand in ``signoff/pending``.

Joined current-source drains
----------------------------

``python3 studies/overlap.py`` runs the schematic at tt with a 1010 pattern at 400 Mb/s into 100 ohm and 2 pF a side, once with the drains of MC1 and MC2 joined (the design) and once with a drain for each leg, and reads the total current-source current and the output common mode over the last 0.5 us. In the split variant each drain carries half of the reservoir capacitor xcp.

.. list-table::
   :header-rows: 1

   * - Drains
     - Current-source current (mA)
     - Common mode (mV pp)
   * - joined
     - 3.17 to 3.22
     - 67.4
   * - split
     - 2.53 to 3.47
     - 365.7

With split drains the source behind an open switch has nowhere to send its current, so its drain rises toward VDD and the source stops. When its switch closes, the drain charge goes into the output and the source takes time to come back, so the total swings by 0.94 mA and the common mode by 366 mV. With the drains joined and both switches conducting through the overlap, the total stays within 1.3% of 3.18 mA, and the common mode moves 67 mV (R2-1). Before the make-before-break pre-driver, the plain one of commit 3289114 emptied the sources in the gap between its switches (0.09 to 3.94 mA, 139 mV).
