Studies
=======

These runs are made outside CI. Each names the command that made it and the design it ran on. The crossings ran on commit 7eb690b, whose output stage is sized by ``make size``. The mismatch at the extreme crossings, the data study and the common-mode loop study ran on commit 9fef11e, with the hand-sized output stage and the common-mode amplifier biased from the reference, and were not run again. The switch-level and joined-drain studies ran on the schematic of commit 06aad79 with the former amplifier, and were not run again.

Crossings
---------

The locked corners leave out the crossings of process, supply, temperature and resistor section that the operating range allows. ``studies/crossings.toml`` adds them to the locked corners, together with sf at 3.0 V hot and cold for the reference (DR-3) and the sizing's headroom corner, ss and sf at 3.0 V, 125 C and resistance low. The dc, edges and cmfb benches ran on the RC-extracted netlist of commit 7eb690b, whose output stage is sized by ``make size``, with ``signoff sim studies/crossings.toml dc cmfb edges -j 6 --samples 0``, which also runs the locked corners (README, Figures). The two headroom crossings were added after that run and ran alone with ``--corner ss_hot_low_3v0,sf_hot_low_3v0``. The ranges span both states and, for the dc bench, both starts. start_spread is 0 and polarity_errors 0 at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, resistors
     - vod (mV)
     - vos (mV)
     - vref_error (mV)
     - settle (ns)
   * - ss_cold_high
     - ss, 3.0 V, -40 C, high
     - 291.5 to 291.6
     - 1248.1
     - 0.40
     - 2228
   * - ff_hot_low_3v0
     - ff, 3.0 V, 125 C, low
     - 350.8 to 350.9
     - 1247.5
     - 0.88
     - 2216
   * - ff_hot_high_3v0
     - ff, 3.0 V, 125 C, high
     - 265.8 to 265.9
     - 1248.1
     - 0.85
     - 2302
   * - ss_cold_low_3v6
     - ss, 3.6 V, -40 C, low
     - 386.6 to 386.7
     - 1248.2 to 1248.3
     - 0.19
     - 1880
   * - fs_cold_high_3v0
     - fs, 3.0 V, -40 C, high
     - 290.3
     - 1248.7
     - 0.43
     - 2137
   * - fs_hot_high_3v0
     - fs, 3.0 V, 125 C, high
     - 266.1 to 266.2
     - 1248.1 to 1248.2
     - 0.94
     - 2341
   * - sf_cold_low_3v6
     - sf, 3.6 V, -40 C, low
     - 385.7 to 385.8
     - 1248.2
     - 0.14
     - 1794
   * - sf_hot_low_3v6
     - sf, 3.6 V, 125 C, low
     - 353.3 to 353.4
     - 1247.6
     - 0.62
     - 2114
   * - sf_cold_3v0
     - sf, 3.0 V, -40 C, nominal
     - 330.2
     - 1247.8
     - 0.32
     - 2047
   * - sf_hot_3v0
     - sf, 3.0 V, 125 C, nominal
     - 302.6 to 302.7
     - 1247.2
     - 0.85
     - 2330
   * - ss_hot_low_3v0
     - ss, 3.0 V, 125 C, low
     - 352.1 to 352.3
     - 1246.9
     - 0.92
     - 2404
   * - sf_hot_low_3v0
     - sf, 3.0 V, 125 C, low
     - 352.3 to 352.4
     - 1246.8
     - 0.87
     - 2356

VOD stays inside 250 to 400 mV at every crossing, with the least margin at ff_hot_high_3v0 (265.8 mV) and the most VOD at ss_cold_low_3v6 (386.7 mV). At the headroom corner VOD is 352 mV and VOS stays within 3.3 mV of VREF, so the current sources keep control of the common mode at the most current and the least supply. The voltage across R_REF stays within 0.94 mV of VREF, so the PMOS pass device holds the reference at the slow-NMOS and slow-PMOS crossings (DR-3). Every start settles within 1 mV after at most 2404 ns (ss_hot_low_3v0), well inside the bench's 7 us and the 5000 ns of the settle row.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise (ps)
     - fall (ps)
     - phase_margin (degrees)
     - ugf (MHz)
     - ugf_ratio
   * - ss_cold_high
     - 231.8
     - 231.7
     - 66.52
     - 2.55
     - 0.43
   * - ff_hot_low_3v0
     - 273.4
     - 278.4
     - 67.42
     - 1.93
     - 0.42
   * - ff_hot_high_3v0
     - 270.9
     - 277.2
     - 66.39
     - 2.02
     - 0.44
   * - ss_cold_low_3v6
     - 239.3
     - 248.9
     - 65.83
     - 3.19
     - 0.45
   * - fs_cold_high_3v0
     - 223.1
     - 217.5
     - 68.85
     - 2.55
     - 0.39
   * - fs_hot_high_3v0
     - 272.6
     - 259.8
     - 68.05
     - 2.02
     - 0.40
   * - sf_cold_low_3v6
     - 239.1
     - 265.4
     - 63.12
     - 3.14
     - 0.51
   * - sf_hot_low_3v6
     - 284.2
     - 311.6
     - 64.15
     - 2.42
     - 0.48
   * - sf_cold_3v0
     - 236.4
     - 250.6
     - 63.08
     - 2.65
     - 0.51
   * - sf_hot_3v0
     - 282.5
     - 302.0
     - 64.90
     - 2.06
     - 0.47
   * - ss_hot_low_3v0
     - 289.7
     - 286.9
     - 67.08
     - 1.78
     - 0.42
   * - sf_hot_low_3v0
     - 285.1
     - 303.6
     - 65.74
     - 1.85
     - 0.45

The table gives the slower edge, the lower phase margin and the lower unity-gain frequency of the two states. The edges stay below the 400 ps stretch rows at every crossing, the slowest being the fall at sf_hot_low_3v6 (311.6 ps). The common-mode loop keeps at least 63.1 degrees (sf_cold_3v0), but its unity-gain frequency reaches 0.51 of the output pole at sf_cold_3v0 and sf_cold_low_3v6, as at sf, above the half of DR-11 (pending row ``bolvod:review:DR-11``). On the hand-sized output stage of commit 9fef11e the same crossings gave at least 69.2 degrees and at most 0.38. The lowest unity-gain frequency, 1.78 MHz at ss_hot_low_3v0, lies 78% above the 1 MHz below which the bench's post script refuses the reading, because the integrator gain is read up to 100 kHz.

Mismatch at the extreme crossings
---------------------------------

Mismatch is sampled only at tt in CI, where VOD has the most room. At the two crossings that put VOD nearest its limits, and at ss_cold_high, 40 mismatch samples of the extracted netlist of commit 9fef11e ran with ``signoff sim studies/crossings.toml dc --corner CORNER --samples 40``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vod (mV)
     - vos (mV)
     - delta_vos, mean -/+ 3 sigma (mV)
   * - ss_cold_low_3v6
     - 380.1 to 390.1
     - 1226.9 to 1263.3
     - -2.78 to 2.87
   * - ff_hot_high_3v0
     - 261.4 to 267.6
     - 1225.8 to 1263.7
     - -1.84 to 1.86
   * - ss_cold_high
     - 286.0 to 294.7
     - 1223.7 to 1265.5
     - -2.09 to 2.12

ss_cold_high is sampled for the tails of the common-mode amplifier, which have the least headroom there (R4-4). Its 40 samples settle after 2482 to 2531 ns, and their vos spreads over 41.8 mV against 37.7 mV at tt (README, Figures). Every sample keeps VOD inside 250 to 400 mV, with 9.9 mV left at the high end and 11.4 mV at the low end, so the trim of R_REF is not adopted. Centring VOD at 320 mV on the extracted netlist moved about 6 mV of room from the high end to the low end against commit 06aad79 (18.1 and 6.5 mV).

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
     - 86.9
     - 959
     - 517
     - 3.25, -0.42 to +2.75
     - 308
     - 82, -4.5
   * - ss_hot
     - 103.3
     - 920
     - 605
     - 2.70, -0.68 to +3.10
     - 306
     - 72, -5.2
   * - ss_cold_high
     - 93.4
     - 972
     - 402
     - 2.95, -0.63 to +3.45
     - 308
     - 74, -3.3
   * - ff_cold
     - 76.7
     - 956
     - 454
     - 3.89, -0.31 to +2.55
     - 309
     - 91, -3.2

The figures are from the schematic of commit 9fef11e. The common mode moves by at most 104 mV peak to peak (ss_hot), against the 150 mV of the vos_pp row. The lowest sink drain is 920 mV at ss_hot and 972 mV at ss_cold_high, the slow and cold crossing, at least 315 mV above the saturation voltage of MS, so the sink never leaves saturation during data (DR-1, R3-4). The pre-driver drives each of the four switches from its own gate net and times both the PMOS and the NMOS pair make-before-break, so no transition leaves the sink without a conducting NMOS switch. The current of MC1 and MC2 stays within 3.5% of its static value through every transition. Against the former loop (commit 06aad79) the source current moves by up to 3.45% instead of 1.99%, and the common mode by up to 9 mV more. Most of the current's extra movement comes from the series resistor xrz, which lets the amplifier move the MC gate at the data rate, where xcc no longer holds it. The same study at ss_hot on a copy of the schematic with xrz shorted gave a current range of -0.42 to +2.08% and a common mode of 103.2 mV pp, against -0.68 to +3.10% and 103.3 mV pp with it.

Each turn-on of a PMOS switch dumps about 0.3 pC of gate charge into the on level, which kicks it up by 72 to 91 mV. The flipped follower of the swing buffer pulls it back within about 1 ns and overshoots a little below its level. One bit after the edge, 3.2 to 5.2 mV is left, at most 7.2% of the kick (ss_hot), so the level is back within 10% of its kick inside one bit at every corner run.

The first buffer of commit 7d6a346 left 13.4 mV of a 76 mV kick (18%) at ss_hot. Three changes brought it within 10%. The gate capacitor of the follower (xcv) is twice as large, which about halves the share of each kick that couples through the follower's gate-source capacitance onto its gate. The amplifier's tail (xmbt) carries about a quarter of its former current, 9.1 uA at tt from one 5 um finger of 1.5 um length (commit 06aad79; commit 3fda1e0 had a 2.5 um finger, narrower than the project's finger rule allows), so the amplifier integrates less of each short kick and holds the follower's gate steadier. The follower transistor (xmf1) and its bias source (xmfb) are larger, so the follower pulls back harder and its overshoot climbs back faster. The cost is 45 uA more static current at tt (3.689 mA in all at tt) and a slower amplifier, which leaves a slow offset of 2 to 3 mV on the on level during a long run of equal bits.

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

The common-mode amplifier compares the sensed common mode with VREF on an NMOS pair (xma1, xma2) whose two tails (xmct1, xmct2) copy the reference current through xmcb and the diode xmcd, about 2 uA each at tt. Ten units of res_high_po between the sources of the pair, about 290 kohm, degenerate it, so its transconductance is 4.5 uS at tt (an AC analysis of the amplifier alone on the schematic of commit 9fef11e). The loop gain is thus set by the resistor and not by the tail current, and the tails can be large enough to slew the MC gate quickly. The compensation xcc on the MC gate has xrz in series, whose zero near crossover adds phase, and the clamp xmcl keeps the gate within 0.8 to 1 V of its level after a start with the outputs low. With the former amplifier, whose tail of 0.4 to 1.6 uA came from a resistor to VDD, a start from VDD took up to 12 us at the slow and cold crossings, and the phase margin was 50.5 to 57.3 degrees at four locked corners and five crossings (the signoff run of commit 3f5eb47 and the crossings study of commit 666aeca, on the extracted netlist).

The cmfb bench injects a 10 uA step into each output and records the common mode and the injected current. Its post script divides their Fourier transforms to get the closed-loop common-mode impedance, takes the loop's integrator gain from it between 30 and 100 kHz, and rebuilds the loop gain, from which it reads the unity-gain frequency and the phase margin (DR-9). ``python3 studies/loop_ac.py --corner CORNER`` breaks the loop at the gate of xma1 on the schematic and runs an AC analysis. It also forms the closed-loop impedance Z_open / (1 + L) from that analysis and passes it to the bench's post script, and prints what the bench should read beside the broken loop's figures.

The series zero gives the loop admittance a proportional part, which the bench counts in the output admittance. Its loop gain then crosses over below the broken loop's while the closed-loop impedance is the same. ``tests/test_loop_ac.py`` therefore holds the bench at tt to the study's reading of Z_open / (1 + L), within 1 degree and 5%, and the broken loop's margin within 6 degrees of the bench's. The table comes from the schematic of commit 9fef11e, the bench run with ``signoff sim signoff/lvds_tx.toml cmfb --corner CORNER --schematic``. Both states gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench margin (degrees), ugf (MHz)
     - Bench reading of Z_open / (1 + L)
     - Broken loop
   * - tt
     - 75.05, 3.85
     - 75.18, 3.77
     - 72.15, 6.04
   * - ss_hot
     - 74.59, 2.56
     - 74.50, 2.51
     - 76.04, 3.24
   * - ff_cold
     - 76.87, 4.65
     - 76.94, 4.57
     - 71.84, 8.86
   * - sf
     - 73.66, 3.87
     - 73.75, 3.80
     - 71.00, 5.67
   * - fs
     - 76.81, 3.76
     - 76.92, 3.69
     - 73.65, 6.48

The bench agrees with the study's reading within 0.13 degrees and crosses over 1.7 to 2.2% higher. The broken loop crosses over 1.3 to 1.9 times higher than the bench, and its margin lies between 5.1 degrees below and 1.5 degrees above the bench's. On the extracted netlist of the same commit the bench reads 2.1 to 4.9 degrees less and crosses over 36 to 39% lower than on the schematic at the locked corners (Studies, Crossings), because the extracted devices carry their drain and source capacitance.

The broken loop also gives the gain margin, where its phase passes -180 degrees, and the largest loop gain above twice the crossover, which would reach 1 at a second crossover. The table gives them at every locked corner and crossing, from the schematic of commit 9fef11e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Broken-loop ugf (MHz)
     - Phase margin (degrees)
     - Gain margin (dB)
     - Largest loop gain above twice the ugf
   * - tt
     - 6.04
     - 72.15
     - 15.99
     - 0.504
   * - ss_hot
     - 3.24
     - 76.04
     - 18.73
     - 0.531
   * - ff_cold
     - 8.86
     - 71.84
     - 15.36
     - 0.499
   * - sf
     - 5.67
     - 71.00
     - 16.68
     - 0.517
   * - fs
     - 6.47
     - 73.65
     - 15.36
     - 0.520
   * - ss_cold_high
     - 7.88
     - 72.92
     - 13.83
     - 0.518
   * - ff_hot_low_3v0
     - 2.02
     - 77.04
     - 25.63
     - 0.480
   * - ff_hot_high_3v0
     - 3.58
     - 74.29
     - 17.70
     - 0.531
   * - ss_cold_low_3v6
     - 9.51
     - 71.60
     - 15.02
     - 0.508
   * - fs_cold_high_3v0
     - 8.91
     - 70.68
     - 12.97
     - 0.488
   * - fs_hot_high_3v0
     - 3.49
     - 76.15
     - 17.93
     - 0.525
   * - sf_cold_low_3v6
     - 8.40
     - 70.87
     - 15.95
     - 0.495
   * - sf_hot_low_3v6
     - 3.37
     - 74.98
     - 21.94
     - 0.514
   * - sf_cold_3v0
     - 5.98
     - 76.78
     - 16.65
     - 0.562
   * - sf_hot_3v0
     - 2.40
     - 77.07
     - 22.68
     - 0.501

The loop keeps at least 70.7 degrees and 13.0 dB (fs_cold_high_3v0), and the loop gain above twice the crossover stays below 0.57, so the flat part that the series zero leaves above crossover never reaches a second crossover.

A first bench that read the damping from the ratio of two extrema of the response read 5 to 6 degrees high, because the drain capacitance of the sink and the current sources puts a pole-zero pair below 1 MHz into the output impedance, whose phase lag near crossover hardly shows in the ringing.

Power-up
--------

``python3 studies/powerup.py CORNER`` starts the schematic with every node at 0 V and ramps VDD, with DIN tied to it, to the corner's supply. In the case fast the ramp takes 1 us and VREF rises with it, in slow it takes 100 us, and in vref_late VREF rises 5 us after a 1 us ramp of VDD. settle counts from the end of the last ramp until VOD and VOS stay within 1 mV of their levels at the end of the run, 10 us later. The runs are on the schematic of commit 9fef11e.

.. list-table::
   :header-rows: 1

   * - Corner
     - vod (mV)
     - vos (mV)
     - settle, fast, slow and vref_late (us)
   * - tt
     - 322.96
     - 1247.09
     - 2.72, 0.15, 2.65
   * - ss_hot
     - 268.80
     - 1246.50
     - 3.09, 0.29, 2.98
   * - ff_cold
     - 387.08
     - 1247.54
     - 2.46, 0.09, 2.41
   * - ss_cold_high
     - 293.98
     - 1247.05
     - 4.29, 0.15, 4.23
   * - ff_hot_low_3v0
     - 352.33
     - 1246.12
     - 2.62, 0.28, 2.52
   * - sf_cold_low_3v6
     - 388.04
     - 1247.09
     - 2.35, 0.09, 2.29
   * - fs_cold_high_3v0
     - 293.31
     - 1247.58
     - 4.54, 0.15, 4.49

At each corner the three cases reach the same levels, and at tt these equal the dc bench's on the schematic (322.96 and 1247.1 mV), so a power-up, with VREF early or late, finds no second operating point (R4-3). The levels are the schematic's, which lie about 0.9% above the extracted netlist's in VOD at tt.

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
