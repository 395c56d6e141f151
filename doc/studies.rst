Studies
=======

These runs are made outside CI. Each names the command that made it and the design it ran on. The crossings, switch levels, data, power-up, joined-drain and common-mode loop studies ran on the design of commit 8021376, whose output stage is sized by ``make size`` and whose compensation has xrz of 16 um and xcc of 10 fingers. The mismatch at the extreme crossings ran on commit 9fef11e, with the hand-sized output stage, and was not run again. The eye benches at the crossings ran on commit 61905d6, whose design is that of commit 8021376.

Crossings
---------

The locked corners leave out the crossings of process, supply, temperature and resistor section that the operating range allows. ``studies/crossings.toml`` adds them to the locked corners, together with sf at 3.0 V hot and cold for the reference (Design review findings, DR-3) and the sizing's headroom corner, ss and sf at 3.0 V, 125 C and resistors low (Design review findings, R5-1). The dc, edges and cmfb benches ran on the RC-extracted netlist of commit 8021376, with ``signoff sim studies/crossings.toml dc cmfb edges -j 4 --samples 0``, which also runs the locked corners (README, Figures). The ranges span both states and, for the dc bench, both starts. start_spread is 0 and polarity_errors 0 at every crossing, and no bench refused a reading at any crossing.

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
     - 2551
   * - ff_hot_low_3v0
     - ff, 3.0 V, 125 C, low
     - 350.8 to 350.9
     - 1247.5
     - 0.88
     - 2457
   * - ff_hot_high_3v0
     - ff, 3.0 V, 125 C, high
     - 265.8 to 265.9
     - 1248.1
     - 0.85
     - 2589
   * - ss_cold_low_3v6
     - ss, 3.6 V, -40 C, low
     - 386.6 to 386.7
     - 1248.2 to 1248.3
     - 0.19
     - 2173
   * - fs_cold_high_3v0
     - fs, 3.0 V, -40 C, high
     - 290.3
     - 1248.7
     - 0.43
     - 2423
   * - fs_hot_high_3v0
     - fs, 3.0 V, 125 C, high
     - 266.1 to 266.2
     - 1248.1 to 1248.2
     - 0.94
     - 2610
   * - sf_cold_low_3v6
     - sf, 3.6 V, -40 C, low
     - 385.7 to 385.8
     - 1248.2
     - 0.14
     - 2111
   * - sf_hot_low_3v6
     - sf, 3.6 V, 125 C, low
     - 353.3 to 353.4
     - 1247.6
     - 0.62
     - 2397
   * - sf_cold_3v0
     - sf, 3.0 V, -40 C, nominal
     - 330.2
     - 1247.8
     - 0.32
     - 2357
   * - sf_hot_3v0
     - sf, 3.0 V, 125 C, nominal
     - 302.6 to 302.7
     - 1247.2
     - 0.85
     - 2630
   * - ss_hot_low_3v0
     - ss, 3.0 V, 125 C, low
     - 352.1 to 352.3
     - 1246.9
     - 0.92
     - 2688
   * - sf_hot_low_3v0
     - sf, 3.0 V, 125 C, low
     - 352.3 to 352.4
     - 1246.8
     - 0.87
     - 2639

VOD stays inside 250 to 400 mV at every crossing, with the least margin at ff_hot_high_3v0 (265.8 mV) and the most VOD at ss_cold_low_3v6 (386.7 mV). At the headroom corner VOD is 352 mV and VOS stays within 3.3 mV of VREF, so the current sources keep control of the common mode at the most current and the least supply. There MC1 keeps 149 mV above its VDSsat at ss_hot_low_3v0 and 142 mV at sf_hot_low_3v0, read from an operating point of the schematic (Switch levels), since the extracted netlist renumbers its devices. The voltage across R_REF stays within 0.94 mV of VREF, so the PMOS pass device holds the reference at the slow-NMOS and slow-PMOS crossings (Design review findings, DR-3). Every start settles within 1 mV after at most 2744 ns (ss_hot), inside the bench's 7 us and the 5000 ns of the settle row.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise (ps)
     - fall (ps)
     - phase_margin (degrees)
     - ugf (MHz)
     - ugf_ratio
     - k_width
   * - ss_cold_high
     - 231.5
     - 231.6
     - 70.43
     - 2.00
     - 0.35
     - 14.6
   * - ff_hot_low_3v0
     - 273.2
     - 278.3
     - 70.52
     - 1.56
     - 0.35
     - 11.3
   * - ff_hot_high_3v0
     - 270.6
     - 277.1
     - 70.43
     - 1.60
     - 0.35
     - 12.9
   * - ss_cold_low_3v6
     - 239.0
     - 248.8
     - 69.27
     - 2.52
     - 0.38
     - 15.0
   * - fs_cold_high_3v0
     - 222.9
     - 217.4
     - 72.28
     - 1.99
     - 0.32
     - 14.7
   * - fs_hot_high_3v0
     - 272.4
     - 259.6
     - 71.64
     - 1.60
     - 0.33
     - 13.3
   * - sf_cold_low_3v6
     - 238.8
     - 265.3
     - 67.51
     - 2.50
     - 0.41
     - 14.4
   * - sf_hot_low_3v6
     - 283.9
     - 311.5
     - 67.73
     - 1.94
     - 0.41
     - 13.0
   * - sf_cold_3v0
     - 236.1
     - 250.5
     - 67.82
     - 2.12
     - 0.41
     - 13.6
   * - sf_hot_3v0
     - 282.3
     - 301.8
     - 68.73
     - 1.66
     - 0.39
     - 12.3
   * - ss_hot_low_3v0
     - 289.7
     - 286.8
     - 69.83
     - 1.46
     - 0.37
     - 11.0
   * - sf_hot_low_3v0
     - 285.0
     - 303.6
     - 68.92
     - 1.51
     - 0.39
     - 10.8


The table gives the slower edge, the lower phase margin and unity-gain frequency, the higher ugf_ratio and the narrower K plateau of the two states. The edges stay below the 400 ps stretch rows at every crossing, the slowest being the fall at sf_hot_low_3v6 (311.5 ps). The common-mode loop keeps at least 67.5 degrees (sf, a locked corner) and its unity-gain frequency at most 0.42 of the output pole (sf), inside the project's rows ``cmfb_phase_margin`` and ``cmfb_ugf_ratio``. The lowest unity-gain frequency, 1.46 MHz, is at ss_hot_low_3v0, and the narrowest K plateau, 10.8, at sf_hot_low_3v0, against the factor of sqrt(10) below which the post script refuses the reading. ``tests/test_cmfb_post.py`` holds a two-pole loop with the crossover, margin and plateau width of ss_hot_low_3v0, which must be read within 1% and 0.5 degrees, and the same loop at 3% above and below 199.5 kHz, the lowest crossover that settles within the bench's 3 us record.

With the former compensation (xrz of 12 um, xcc of 8 fingers) and the same output stage (commit 7eb690b), the loop kept at least 63.1 degrees, ugf_ratio reached 0.51 at sf_cold_3v0, sf_cold_low_3v6 and sf, and the lowest unity-gain frequency was 1.78 MHz. The bench then read K between fixed frequencies of 30 and 100 kHz and refused a crossover below 1 MHz. At the headroom corner of that design's predecessor (commit e0b57a6), with the current sources out of saturation, the extracted crossover fell to 0.70 MHz and the reading was refused (Design review findings, R5-1).

Mismatch at the extreme crossings
---------------------------------

Mismatch is sampled only at tt in CI, where VOD has the most room. At the two crossings that put VOD nearest its limits, and at ss_cold_high, 40 mismatch samples of the extracted netlist of commit 8021376 ran with ``signoff sim studies/crossings.toml dc --corner ss_cold_low_3v6,ff_hot_high_3v0,ss_cold_high --samples 40``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vod (mV)
     - vos (mV)
     - delta_vos, mean -/+ 3 sigma (mV)
   * - ss_cold_low_3v6
     - 381.1 to 392.4
     - 1224.4 to 1269.2
     - -2.50 to 2.86
   * - ff_hot_high_3v0
     - 262.4 to 268.9
     - 1224.9 to 1268.9
     - -1.68 to 1.89
   * - ss_cold_high
     - 286.8 to 296.5
     - 1219.9 to 1272.3
     - -1.88 to 2.13

ss_cold_high is sampled for the tails of the common-mode amplifier, which have the least headroom there (Design review findings, R4-4). Its 40 samples settle after 2501 to 2597 ns, and their vos spreads over 52.4 mV against 45.6 mV at tt (README, Figures). Every sample keeps VOD inside 250 to 400 mV, with 7.6 mV left at the high end and 12.4 mV at the low end, so the trim of R_REF is not adopted. On the hand-sized output stage of commit 9fef11e the same samples left 9.9 and 11.4 mV, and vos spread over 41.8 mV at ss_cold_high.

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
     - 45.1
     - 941
     - 420
     - 3.25, -0.56 to +1.98
     - 308
     - 98, -6.0
   * - ss_hot
     - 49.8
     - 893
     - 491
     - 2.71, -0.30 to +2.13
     - 306
     - 86, -7.8
   * - ss_cold_high
     - 45.0
     - 959
     - 327
     - 2.96, -0.30 to +2.34
     - 308
     - 88, -4.7
   * - ff_cold
     - 59.0
     - 939
     - 369
     - 3.90, -1.04 to +1.86
     - 308
     - 108, -4.5

The figures are from the schematic of commit 8021376. The common mode moves by at most 59 mV peak to peak (ff_cold), against the 150 mV of the vos_pp row. The lowest sink drain is 893 mV at ss_hot and 959 mV at ss_cold_high, the slow and cold crossing, at least 400 mV above the saturation voltage of MS, so the sink never leaves saturation during data (Design review findings, DR-1 and R3-4). The pre-driver drives each of the four switches from its own gate net and times both the PMOS and the NMOS pair make-before-break, so no transition leaves the sink without a conducting NMOS switch. The current of MC1 and MC2 stays within -1.04 to +2.34% of its static value through every transition (ff_cold and ss_cold_high). On the hand-sized output stage of commit 9fef11e the same study gave -0.68 to +3.45% and a common mode of up to 103 mV peak to peak. Most of the current's movement comes from the series resistor xrz, which lets the amplifier move the MC gate at the data rate, where xcc no longer holds it. On that design, the study at ss_hot on a copy of the schematic with xrz shorted gave a current range of -0.42 to +2.08%, against -0.68 to +3.10% with it, and was not run again.

Each turn-on of a PMOS switch dumps about 0.3 pC of gate charge into the on level, which kicks it up by 86 to 108 mV. The flipped follower of the swing buffer pulls it back within about 1 ns and overshoots a little below its level. One bit after the edge, 4.5 to 7.8 mV is left, at most 9.0% of the kick (ss_hot), so the level is back within 10% of its kick inside one bit at every corner run.

The first buffer of commit 7d6a346 left 13.4 mV of a 76 mV kick (18%) at ss_hot. Three changes brought it within 10%. The gate capacitor of the follower (xcv) is twice as large, which about halves the share of each kick that couples through the follower's gate-source capacitance onto its gate. The amplifier's tail (xmbt) carries about a quarter of its former current, 9.1 uA at tt from one 5 um finger of 1.5 um length (commit 06aad79; commit 3fda1e0 had a 2.5 um finger, narrower than the project's finger rule allows), so the amplifier integrates less of each short kick and holds the follower's gate steadier. The follower transistor (xmf1) and its bias source (xmfb) are larger, so the follower pulls back harder and its overshoot climbs back faster. The cost is 45 uA more static current at tt (3.689 mA in all at tt) and a slower amplifier, which leaves a slow offset of 2 to 3 mV on the on level during a long run of equal bits.

Data at the crossings
---------------------

The eye benches ran at the locked corners and every crossing of ``studies/crossings.toml`` on the RC-extracted netlist of commit 61905d6, with ``signoff sim studies/crossings.toml eye400 eye600 -j 6 --samples 0``. bit_errors is 0 at 400 and 600 Mb/s everywhere, and neither the checker nor the post script refused a run.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd (mA)
     - eye_height (mV)
     - eye_width (ps)
     - vos_pp (mV)
     - sink_vds_min (mV)
     - idd at 600 Mb/s (mA)
     - eye_height at 600 Mb/s (mV)
     - eye_width at 600 Mb/s (ps)
   * - tt
     - 4.4684
     - 641.47
     - 2454.2
     - 57.75
     - 905.53
     - 4.8242
     - 641.14
     - 1607.6
   * - ss_hot
     - 3.7633
     - 533.88
     - 2412.2
     - 27.66
     - 878.06
     - 4.0769
     - 531.78
     - 1533.5
   * - ff_cold
     - 5.3083
     - 768.51
     - 2479
     - 92.68
     - 887.88
     - 5.7076
     - 768.59
     - 1645.1
   * - sf
     - 4.4712
     - 642.2
     - 2463.9
     - 68.93
     - 906.5
     - 4.8263
     - 641.93
     - 1619.3
   * - fs
     - 4.4622
     - 640.69
     - 2441.7
     - 50.48
     - 899.71
     - 4.817
     - 640.19
     - 1593.1
   * - ss_cold_high
     - 4.0044
     - 581.04
     - 2439.4
     - 44.26
     - 937.49
     - 4.3045
     - 580.78
     - 1577.5
   * - ff_hot_low_3v0
     - 4.7924
     - 698.89
     - 2439.2
     - 34.31
     - 814.07
     - 5.1302
     - 697.7
     - 1577.7
   * - ff_hot_high_3v0
     - 3.7847
     - 531.66
     - 2439.4
     - 38.24
     - 904.17
     - 4.1182
     - 530.69
     - 1579.6
   * - ss_cold_low_3v6
     - 5.2939
     - 772.22
     - 2463.3
     - 79.39
     - 881.63
     - 5.6754
     - 772.12
     - 1629.4
   * - fs_cold_high_3v0
     - 4.0022
     - 580.44
     - 2424.5
     - 46.72
     - 933.4
     - 4.3094
     - 579.86
     - 1584.3
   * - fs_hot_high_3v0
     - 3.7695
     - 531.91
     - 2416.7
     - 33.19
     - 873.35
     - 4.0937
     - 530.35
     - 1540.5
   * - sf_cold_low_3v6
     - 5.3058
     - 770.99
     - 2487.9
     - 97.19
     - 883.7
     - 5.6968
     - 770.61
     - 1644.7
   * - sf_hot_low_3v6
     - 4.9834
     - 706.75
     - 2479.4
     - 75.41
     - 844.63
     - 5.3971
     - 706.11
     - 1629.4
   * - sf_cold_3v0
     - 4.4738
     - 658.3
     - 2454.2
     - 60.35
     - 917.73
     - 4.7816
     - 656.72
     - 1610.3
   * - sf_hot_3v0
     - 4.1985
     - 603.61
     - 2451.4
     - 37.17
     - 867.54
     - 4.5233
     - 602.24
     - 1572.9
   * - ss_hot_low_3v0
     - 4.7708
     - 698.97
     - 2412.8
     - 46.49
     - 775.97
     - 5.0901
     - 695.57
     - 1530.7
   * - sf_hot_low_3v0
     - 4.7889
     - 701.26
     - 2450.6
     - 47.11
     - 817.14
     - 5.1169
     - 699.34
     - 1572.9

Every row of the eye benches holds at every crossing. idd is highest at ff_cold (5.31 mA at 400 Mb/s, 5.71 mA at 600 Mb/s), where the output current is highest, and the 6 mA row binds only at 400 Mb/s. The eye is lowest at ff_hot_high_3v0 and fs_hot_high_3v0 (531.7 and 531.9 mV), the crossings of the least VOD, and narrowest at ss_hot (2412.2 ps). The sink's drain comes lowest at the headroom corner ss_hot_low_3v0 (776.0 mV), 113 mV above the project's row ``sink_vds_min``, and the common mode moves most at sf_cold_low_3v6 (97.2 mV at 400 Mb/s, 110.9 mV at 600 Mb/s).

At 400 Mb/s the locked corners of this run differ from those of ``signoff sim signoff/lvds_tx.toml eye400 eye600 --samples 0`` on the same commit by up to 3.2 mV in vos_pp (sf), 3.5 ps in eye_width (ss_hot) and 0.9 mV in sink_vds_min (sf), and tt not at all. Each ``signoff`` command extracts the layout again, and the two extracted netlists differ in the names and order of their nets and devices. With the same devices the transient then takes other time steps (3891 and 3912 points at ss_hot).

Switch levels
-------------

``python3 studies/levels.py CORNER`` runs an operating point of the schematic with DIN high and reads the on level of the PMOS switches, the voltage left across MC1 and MC2 (VDD minus ptop) and the VDSsat of MC1, the off switch's current, the sink's drain voltage and VDSsat, and how far the clamp's gate-source voltage stays below its threshold. The table comes from the schematic of commit 8021376, at every locked corner and crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - On level (mV)
     - VDD - ptop (mV)
     - VDSsat of MC1 (mV)
     - Off switch (A)
     - Sink drain, VDSsat (mV)
     - Clamp VGS below VT (mV)
   * - tt
     - 308
     - 1080
     - 431
     - 7.8e-30
     - 946, 420
     - 1169
   * - ss_hot
     - 306
     - 870
     - 512
     - 2.1e-20
     - 902, 491
     - 1002
   * - ff_cold
     - 309
     - 1324
     - 368
     - 1.8e-35
     - 948, 369
     - 1304
   * - sf
     - 308
     - 1003
     - 440
     - 1.1e-29
     - 956, 418
     - 1053
   * - fs
     - 306
     - 1157
     - 421
     - 5.7e-30
     - 934, 421
     - 1284
   * - ss_cold_high
     - 308
     - 787
     - 359
     - 1.2e-33
     - 966, 327
     - 1194
   * - ff_hot_low_3v0
     - 305
     - 863
     - 550
     - 2.4e-19
     - 843, 553
     - 935
   * - ff_hot_high_3v0
     - 306
     - 981
     - 473
     - 1.0e-20
     - 936, 481
     - 1017
   * - ss_cold_low_3v6
     - 308
     - 1203
     - 396
     - 1.8e-35
     - 933, 375
     - 1298
   * - fs_cold_high_3v0
     - 307
     - 920
     - 338
     - 4.8e-34
     - 963, 325
     - 1312
   * - fs_hot_high_3v0
     - 302
     - 998
     - 481
     - 1.3e-20
     - 899, 488
     - 1129
   * - sf_cold_low_3v6
     - 309
     - 1184
     - 390
     - 1.8e-35
     - 947, 371
     - 1188
   * - sf_hot_low_3v6
     - 307
     - 1244
     - 558
     - 5.5e-25
     - 899, 556
     - 987
   * - sf_cold_3v0
     - 309
     - 727
     - 379
     - 7.3e-33
     - 957, 344
     - 1051
   * - sf_hot_3v0
     - 307
     - 801
     - 540
     - 6.7e-20
     - 898, 515
     - 850
   * - ss_hot_low_3v0
     - 305
     - 748
     - 599
     - 5.6e-19
     - 803, 564
     - 902
   * - sf_hot_low_3v0
     - 307
     - 733
     - 591
     - 4.2e-19
     - 844, 556
     - 790

MC1 keeps at least 142 mV above its VDSsat, at sf_hot_low_3v0 (733 against 591 mV), and 149 mV at ss_hot_low_3v0 (748 against 599 mV), so the sizing's 100 mV margin at the headroom corner holds on the schematic (Design review findings, R5-1). The least voltage across MC1 and MC2 is 727 mV, at sf_cold_3v0. The sink keeps at least 239 mV above its VDSsat (ss_hot_low_3v0). The off switch, with its gate at VDD, carries far less than 1 uA at every corner. Note that the figure is the model's channel current alone, without the junction leakage of its drain. The clamp's gate-source voltage stays at least 790 mV below its threshold (sf_hot_low_3v0), so the clamp stays off in operation.

Common-mode loop
----------------

The common-mode amplifier compares the sensed common mode with VREF on an NMOS pair (xma1, xma2) whose two tails (xmct1, xmct2) copy the reference current through xmcb and the diode xmcd, about 2 uA each at tt. Ten units of res_high_po between the sources of the pair, about 290 kohm, degenerate it, so its transconductance is 4.5 uS at tt (an AC analysis of the amplifier alone on the schematic of commit 9fef11e). The loop gain is thus set by the resistor and not by the tail current, and the tails can be large enough to slew the MC gate quickly. The compensation xcc on the MC gate has xrz in series, whose zero near crossover adds phase, and the clamp xmcl keeps the gate within 0.8 to 1 V of its level after a start with the outputs low. With the former amplifier, whose tail of 0.4 to 1.6 uA came from a resistor to VDD, a start from VDD took up to 12 us at the slow and cold crossings, and the phase margin was 50.5 to 57.3 degrees at four locked corners and five crossings (the signoff run of commit 3f5eb47 and the crossings study of commit 666aeca, on the extracted netlist).

The cmfb bench injects a 10 uA step into each output and records the common mode and the injected current. Its post script divides their Fourier transforms to get the closed-loop common-mode impedance, takes the loop's integrator gain K from it, and rebuilds the loop gain, from which it reads the unity-gain frequency and the phase margin (Design review findings, DR-9). K is the top of the plateau that -w Im(1/Z) forms below crossover, between the slow end of the record and the output pole. The plateau must stay within 1% of K over at least a factor of sqrt(10) in frequency, and its width is printed as ``k_width``, so the band moves with the loop and a slow corner is read like a fast one (Design review findings, R5-1). ``python3 studies/loop_ac.py --corner CORNER`` breaks the loop at the gate of xma1 on the schematic and runs an AC analysis. It also forms the closed-loop impedance Z_open / (1 + L) from that analysis and passes it to the bench's post script, and prints what the bench should read beside the broken loop's figures.

The series zero gives the loop admittance a proportional part, which the bench counts in the output admittance. Its loop gain then crosses over below the broken loop's while the closed-loop impedance is the same. ``tests/test_loop_ac.py`` runs both at tt and ff_cold. It holds the bench to the study's reading of Z_open / (1 + L) within 1 degree and 5%, the broken loop's margin within 5 degrees of the bench's, and the broken loop's margin no more than 1 degree below the bench's (Design review findings, R5-2). The table comes from the schematic of commit 8021376, the bench run with ``signoff sim studies/crossings.toml dc cmfb --schematic --samples 0`` and the study with ``python3 studies/loop_ac.py --corner CORNER``. Both states gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench margin (degrees), ugf (MHz)
     - Bench reading of Z_open / (1 + L)
     - Broken loop
   * - tt
     - 75.47, 2.95
     - 75.43, 2.92
     - 76.10, 6.66
   * - ss_hot
     - 75.11, 2.36
     - 75.03, 2.34
     - 77.22, 4.31
   * - ff_cold
     - 76.00, 3.43
     - 75.98, 3.40
     - 77.12, 9.17
   * - sf
     - 74.47, 2.99
     - 74.43, 2.97
     - 74.78, 6.25
   * - fs
     - 76.64, 2.87
     - 76.62, 2.85
     - 77.46, 7.19

The bench agrees with the study's reading within 0.08 degrees and crosses over 0.9 to 1.0% higher. The broken loop crosses over 1.8 to 2.7 times higher than the bench, and its margin lies 0.3 to 2.1 degrees above the bench's. On the extracted netlist the bench reads 5.2 to 7.1 degrees less and crosses over 25 to 31% lower than on the schematic at the locked corners (Studies, Crossings), because the extracted devices and wires carry their drain, source and wiring capacitance.

The broken loop also gives the gain margin, where its phase passes -180 degrees, and the largest loop gain above twice the crossover, which would reach 1 at a second crossover. The table gives them at every locked corner and crossing, on the same schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Broken-loop ugf (MHz)
     - Phase margin (degrees)
     - Gain margin (dB)
     - Largest loop gain above twice the ugf
   * - tt
     - 6.66
     - 76.10
     - 14.21
     - 0.546
   * - ss_hot
     - 4.31
     - 77.22
     - 15.35
     - 0.573
   * - ff_cold
     - 9.17
     - 77.12
     - 14.30
     - 0.536
   * - sf
     - 6.25
     - 74.78
     - 14.82
     - 0.561
   * - fs
     - 7.19
     - 77.46
     - 13.64
     - 0.563
   * - ss_cold_high
     - 9.24
     - 73.92
     - 12.03
     - 0.511
   * - ff_hot_low_3v0
     - 3.13
     - 80.51
     - 20.63
     - 0.562
   * - ff_hot_high_3v0
     - 4.07
     - 76.94
     - 15.66
     - 0.564
   * - ss_cold_low_3v6
     - 10.38
     - 76.37
     - 13.52
     - 0.541
   * - fs_cold_high_3v0
     - 10.04
     - 72.27
     - 11.59
     - 0.486
   * - fs_hot_high_3v0
     - 4.09
     - 78.82
     - 15.71
     - 0.572
   * - sf_cold_low_3v6
     - 8.79
     - 76.14
     - 14.67
     - 0.541
   * - sf_hot_low_3v6
     - 4.42
     - 77.02
     - 18.33
     - 0.562
   * - sf_cold_3v0
     - 7.30
     - 77.93
     - 14.39
     - 0.560
   * - sf_hot_3v0
     - 3.79
     - 78.40
     - 17.64
     - 0.562
   * - ss_hot_low_3v0
     - 2.77
     - 80.05
     - 21.11
     - 0.534
   * - sf_hot_low_3v0
     - 2.98
     - 79.11
     - 21.30
     - 0.550

The loop keeps at least 72.3 degrees and 11.6 dB (fs_cold_high_3v0), and the loop gain above twice the crossover stays below 0.58, so the flat part that the series zero leaves above crossover never reaches a second crossover. On the schematic of commit 9fef11e the broken loop's margin lay 2.9 degrees below the bench's at tt and 5.0 below at ff_cold, and with the output stage of commit 0e7b8e6 and the former compensation (xrz of 12 um, xcc of 8 fingers) 1.5 degrees below the bench's reading at tt, so the one-sided check failed on both. The longer xrz and the larger xcc together lift the broken loop's margin at tt from 66.8 to 76.1 degrees and lower its gain margin from 16.2 to 14.2 dB.

A first bench that read the damping from the ratio of two extrema of the response read 5 to 6 degrees high, because the drain capacitance of the sink and the current sources puts a pole-zero pair below 1 MHz into the output impedance, whose phase lag near crossover hardly shows in the ringing.

Power-up
--------

``python3 studies/powerup.py CORNER`` starts the schematic with every node at 0 V and ramps VDD, with DIN tied to it, to the corner's supply. In the case fast the ramp takes 1 us and VREF rises with it, in slow it takes 100 us, and in vref_late VREF rises 5 us after a 1 us ramp of VDD. settle counts from the end of the last ramp until VOD and VOS stay within 1 mV of their levels at the end of the run, 10 us later, by the dc post script's rule. The runs are on the schematic of commit 8021376.

.. list-table::
   :header-rows: 1

   * - Corner
     - vod (mV)
     - vos (mV)
     - settle, fast, slow and vref_late (us)
   * - tt
     - 323.52
     - 1247.60
     - 2.89, 0.15, 2.82
   * - ss_hot
     - 269.68
     - 1247.15
     - 3.20, 0.24, 3.08
   * - ff_cold
     - 387.42
     - 1247.99
     - 2.53, 0.08, 2.47
   * - ss_cold_high
     - 294.45
     - 1247.54
     - 4.38, 0.14, 4.32
   * - ff_hot_low_3v0
     - 354.00
     - 1246.96
     - 2.42, 0.21, 2.31
   * - sf_cold_low_3v6
     - 388.22
     - 1247.55
     - 2.43, 0.08, 2.38
   * - fs_cold_high_3v0
     - 293.92
     - 1248.01
     - 4.63, 0.15, 4.58
   * - ss_hot_low_3v0
     - 356.42
     - 1246.48
     - 2.81, 0.24, 2.70
   * - sf_hot_low_3v0
     - 354.98
     - 1246.38
     - 2.44, 0.22, 2.32

At each corner the three cases reach the same levels, and these lie within 0.01 mV of the dc bench's on the schematic at the same corner (``signoff sim studies/crossings.toml dc cmfb --schematic --samples 0``), so a power-up, with VREF early or late, finds no second operating point (Design review findings, R4-3). The latest settles, 4.63 us after the ramp, are at fs_cold_high_3v0, and the headroom corner settles within 2.81 us. The levels are the schematic's, which lie about 0.9% above the extracted netlist's in VOD at tt.

Joined current-source drains
----------------------------

``python3 studies/overlap.py`` runs the schematic at tt with a 1010 pattern at 400 Mb/s into 100 ohm and 2 pF a side, once with the drains of MC1 and MC2 joined (the design) and once with a drain for each leg, and reads the total current-source current and the output common mode over the last 0.5 us. In the split variant each drain carries half of the reservoir capacitor xcp.

.. list-table::
   :header-rows: 1

   * - Drains
     - Current-source current (mA)
     - Common mode (mV pp)
   * - joined
     - 3.23 to 3.31
     - 39.3
   * - split
     - 2.60 to 3.61
     - 440.2

With split drains the source behind an open switch has nowhere to send its current, so its drain rises toward VDD and the source stops. When its switch closes, the drain charge goes into the output and the source takes time to come back, so the total swings by 1.01 mA and the common mode by 440 mV. With the drains joined and both switches conducting through the overlap, the total stays within 1.3% of 3.27 mA, and the common mode moves 39 mV (Design review findings, R2-1). The figures are from the schematic of commit 8021376. On the schematic of commit 06aad79 the joined drains gave 3.17 to 3.22 mA and 67.4 mV, and the split drains 2.53 to 3.47 mA and 365.7 mV. Before the make-before-break pre-driver, the plain one of commit 3289114 emptied the sources in the gap between its switches (0.09 to 3.94 mA, 139 mV).
