Design review findings
======================

Two readings of the plan and the specification, made before any design work, found the cases below: DR-1 to DR-12 in the first and R2-1 to R2-3 in the second. R3-1 to R3-4 come from a reading of the landed block with short ngspice runs on the schematic and from a random draw of single-device faults run with the dc bench. R4-1 to R4-4 come from a paper review of the common-mode amplifier of R3-1, made from the plan of that change and the specification alone. R5-1 to R5-4 come from a clean clone of commit e0b57a6, whose runs, tests and documents were read against the specification and the plan, with short ngspice runs at corners outside the crossing list. Each is listed with the fix the design carries and the test or run that covers it. A finding whose test does not exist yet stands in ``signoff/pending`` under the row named here.

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - Switching the gates of the PMOS current sources loses about 1 pC from the 4.6 pF output common mode at every transition, so the common mode swings far beyond vos_pp and the sink leaves saturation at ss_hot.
     - The MC gates are static and driven only by the common-mode loop. The data is carried by the PMOS switches MP1 and MP2 below them.
     - The eye400 bench in ``signoff run`` prints ``vos_pp`` (the stretch row vos_pp) and ``sink_vds_min`` at every locked corner on the extracted netlist, and the project's own row ``sink_vds_min`` holds the sink's drain at least 100 mV above the VDSsat of MS that ``make size`` predicts at the headroom corner (Eye benches). The fault predriver_overlap_lost, which drives each NMOS switch from the gate net of the PMOS switch of its leg, must fail that row. ``studies/transitions.py`` runs 2 us of PRBS7 at 400 Mb/s on the schematic at tt, ss_hot, ss_cold_high and ff_cold (Studies, Data at 400 Mb/s).
   * - DR-2
     - high
     - A CI run with every bench on the RC netlist takes about 135 minutes on two cores, and ngspice uses two threads a run by default.
     - One ngspice thread a run, set in the sign-off configuration's spice init and in every deck. Transients are short and the dc bench reads its levels after 7 us. CI logs each step's time.
     - The CI run timed on two cores, with its step times in the README.
   * - DR-3
     - high
     - An NMOS pass device in the reference needs its gate near 2.5 V, which the reference amplifier cannot reach, so the voltage across R_REF falls well short of VREF.
     - The reference drives a PMOS pass device from VDD into R_REF, and a matched PMOS copies the current into the sink diode.
     - ``vref_error`` of the dc bench, printed at every corner and mismatch sample of ``signoff run``, and at fs and sf, 3.0 V, -40 C and 125 C, in the crossings study (Studies, Crossings).
   * - DR-4
     - medium
     - The res_high_po spread depends on the transistor section it is paired with, and at the crossings it reaches 0.821 and 1.218, so VOD leaves its window with 4% of other error.
     - R_REF is at least 2 um wide and VOD is centred near 320 mV on the extracted netlist at tt, leaving about 3.5% for all other systematic error. A 2-bit trim of R_REF is the fall-back.
     - The crossings study with the dc bench (Studies, Crossings). The slow and cold start that it found is R3-1, with its fix and runs.
   * - DR-5
     - medium
     - A signed VOD in the low state fails both VOD rows, and a delta taken from signed values reads twice the VOD.
     - ``vod`` is printed as a magnitude in each state. Only ``delta_vod`` and ``delta_vos`` are signed.
     - ``tests/test_dc_post.py`` (magnitude and sign in both state orders) and ``tests/test_hand_vod.py`` (the dc bench at tt against I_OUT times 100 ohm in parallel with the two sense resistors).
   * - DR-6
     - medium
     - With the common-mode amplifier inputs swapped the loop still has a balanced but unstable operating point, which an operating-point bench reports as a pass.
     - The dc bench settles each state by a transient from the outputs at 0 V and at VDD.
     - The dc bench in ``signoff run`` and ``start_spread``, and the fault entry cmfb_swap, which ``signoff run`` plants and which fails the vos row.
   * - DR-7
     - medium
     - The views and the trust check were in no CI step, and the Verilog-A model was only compared with the figures it was fitted to.
     - CI runs ``make trust`` and ``make views`` after ``signoff run``, and the model is compared at 80 and 120 ohm.
     - The trust step of ``.ci/run`` runs ``make trust`` after ``signoff run``, and it fails on a miss that ``signoff/pending`` does not list (Specification file and sizing, Trust check). ``make views`` and the agreement test at 80 and 120 ohm are not built. Pending row ``bolvod:review:DR-7``.
   * - DR-8
     - medium
     - A netlist written to the committed path before the rebuilt check compares the file with itself.
     - The netlist is rendered from the size table and the template under build/, and ``make adopt`` alone updates design/. The layout and the fault builds read the adopted copies and never size again.
     - The two ``[[rebuilt]]`` entries of ``signoff/lvds_tx.toml``, which require the committed size table to equal the one that CI writes with ``make size`` and the committed netlist to equal the render that CI makes with ``make netlist``, both before ``signoff run``. The fault entries netlist_edited (one size changed in the committed netlist alone), sizes_not_adopted (one size changed in the size table alone) and sizes_hand_edited (the NMOS switches changed in the table and its adopted render alike, which a fresh sizing undoes) must fail it in ``signoff run``. The other fault builds render the committed table with ``SIZES=design/lvds_tx/sizes.json`` and never size again. ``tests/test_netlist_writer.py`` holds the refusal of ``make adopt`` when the rendered netlist or its table was changed after the render (Size table and netlist).
   * - DR-9
     - low
     - The whole common-mode loop lies inside the cell, so a bench cannot break it, and injecting at VREF measures the side path through the sink.
     - The cmfb bench injects a common-mode current step into both outputs and reads the loop gain from the closed-loop impedance.
     - The cmfb bench at every locked corner in ``signoff run``, and ``studies/loop_ac.py``, which breaks the loop on the schematic (Studies, Common-mode loop). ``tests/test_loop_ac.py`` runs both at tt and ff_cold, holds the bench within 1 degree and 5% of the study's reading of the closed-loop impedance and the broken loop's margin within 5 degrees of the bench's, and requires the broken loop's margin to be no more than 1 degree below the bench's (R5-2). On the schematic of commit 8021376, the broken loop's margin lies 0.6 degrees above the bench's at tt and 1.1 above at ff_cold.
   * - DR-10
     - low
     - Bridge devices sized at ss_hot miss their tt operating point by design, which hides a real lookup error in the trust check.
     - Each size carries a tt prediction, and the trust check refuses one recorded at another corner.
     - ``make size`` writes ``predicted.tt`` beside ``headroom_ss`` and ``headroom_sf`` for every device it sizes, and ``make trust`` compares the tt figures alone. ``tests/test_trust.py`` holds the refusal of a device whose only prediction is tagged ss_hot, in the parse of the table and in a whole run (``test_prediction_of_another_corner_refused``, ``test_prediction_of_another_corner_refused_by_run``).
   * - DR-11
     - low
     - With the unity-gain frequency at a third of the output pole and a further pole just above it, the phase margin is about 54 degrees.
     - The unity-gain frequency stays below half the output pole at every corner, and other poles lie at least 1.6 times above it. After the output stage was sized by ``make size`` (commit 7eb690b), the sink at L = 4 um had about 18% more output resistance than the hand sink at 6 um, and ugf_ratio reached 0.51 at sf. The series resistor xrz of the compensation is now 16 um long instead of 12 um, and xcc has 10 fingers instead of 8. The bench counts the proportional part of the loop admittance that xrz gives in the output admittance, so the longer xrz raises the conductance that sets the output pole, and the larger xcc lowers the crossover.
     - The project's own row ``cmfb_ugf_ratio`` (figure ``cmfb.ugf_ratio``, at most 0.5) and ``cmfb_phase_margin`` (at least 60 degrees) at every locked corner in ``signoff run`` (README, Figures). In the crossings study on the extracted netlist, ugf_ratio lies between 0.32 and 0.42 and the margin between 67.5 and 72.3 degrees at the locked corners and the crossings (Studies, Crossings). With the former compensation on the same output stage, ugf_ratio lay between 0.42 and 0.51 and the margin between 62.9 and 67.0 degrees at the locked corners.
   * - DR-12
     - low
     - For the 5 V devices the kit's ``sf`` is a fast NMOS and ``fs`` a slow one, so a crossing list of ss and ff misses the slowest NMOS.
     - The crossings name fs and sf at both temperature extremes.
     - The crossings study names fs and sf at 3.0 V and 3.6 V, -40 C and 125 C (Studies, Crossings). ``tests/test_lookup.py`` holds the sense of both sections in the gm/ID tables: at L = 2 um and VGS 2 V the NMOS carries more current in sf than in fs, and the PMOS less (gm/ID tables and lookup, Checks).
   * - R2-1
     - high
     - With a current source in each leg, the make-before-break overlap lets MC1 and MC2 both deliver their full current, and the parked drain of the idle source adds charge, so the common mode steps up at every transition.
     - The drains of MC1 and MC2 are joined in one node above MP1 and MP2, so the overlap steers one total current.
     - The schematic and layout carry the joined node (``ptop``). ``studies/overlap.py`` compares joined and split drains with the make-before-break pre-driver at tt (Studies, Joined current-source drains).
   * - R2-2
     - medium
     - At the resistor extremes the systematic VOD error leaves almost no room for mismatch, and mismatch is sampled only at tt.
     - Mismatch samples at both extreme crossings, outside CI.
     - 40 mismatch samples at ss, 3.6 V, -40 C, resistors low, and at ff, 3.0 V, 125 C, resistors high (Studies, Mismatch at the extreme crossings).
   * - R2-3
     - medium
     - A loop that latches from one of the two starts passes every row, because vod and vos were printed once a state.
     - The dc bench prints vod and vos for each state from each start, so the locked rows hold both starts.
     - ``tests/test_dc_post.py`` (a latched start shows in vod and vos) and the vod and vos rows of ``signoff run``.
   * - R3-1
     - high
     - The common-mode amplifier's tail was fed from a resistor to VDD and carried 0.40 to 1.59 uA over the corners, so the loop's unity-gain frequency spanned 2.3 to 8.8 MHz and its phase margin fell below 60 degrees at 7 of 12 corners. About 1 uA slewed the 4.75 pF on the MC gate so slowly that a start from VDD took 12 us at the slow and cold crossings.
     - The amplifier's two tails are a copy of the reference current, and a resistor between the sources of its input pair keeps its transconductance near 4.5 uS at tt, so the tails slew the MC gate without raising the loop gain. A resistor in series with the compensation capacitor puts a zero near crossover, and a clamp limits how far the gate falls after a start with the outputs low. The reference amplifier's tail stays on the resistor path (DR-3).
     - The rows ``cmfb_phase_margin`` (at least 60 degrees, binding) and ``settle`` (at most 5000 ns) at every locked corner in ``signoff run``, and the crossings study with both figures at every crossing (Studies, Crossings). ``tests/test_dc_post.py`` holds the settle measurement: a start that settles just inside and one just outside the averaged window, a start that never settles, and the latest start in both orders.
   * - R3-2
     - medium
     - VOD fell by 2.3 mV (0.7%) between the schematic and the extracted netlist at tt, which left 5.6 mV to the lower limit with mismatch at ff, 3.0 V, 125 C, resistors high. Lengthening one unit of R_REF by 25% raised R_REF by 3% and no row failed.
     - The sink diode MD stands in the middle of the MS array. Shorting parasitic resistors of the extracted netlist showed that nearly all of the loss comes from about 170 ohm of wiring in series with the units of R_REF, and only 0.4 mV from the VSS rail. The units of R_REF are therefore 25.6 um long instead of 26.2 um, which centres VOD near 320 mV on the extracted netlist at tt.
     - The row ``vod_centre`` (262 to 388 mV at every locked corner) and the fault entry rref_long, which lengthens the units of R_REF by 3.1% in the size table and must fail that row. Before the netlist was rendered from the size table, the fault lengthened one unit, xrr7, by 25%, which raises R_REF by the same 3.1%.
   * - R3-3
     - medium
     - vod is a magnitude (DR-5), so a block whose OUTP is low while DIN is high passes every dc row. The first pre-driver NMOS with its gate tied to its source passed them all.
     - The dc bench prints ``polarity_errors``, the number of the four settled cases in which the sign of VOUTP - VOUTN differs from DIN.
     - The row ``polarity_errors`` (0 at every locked corner) and the fault entry bridge_gates_swapped, which exchanges the gate nets of the two bridge sides and must fail that row. ``tests/test_dc_post.py`` holds an error in each state, in both orders, and a garbled level line.
   * - R3-4
     - medium
     - With MP1 and MN1 on one gate net and MP2 and MN2 on the other, no NMOS switch conducts for a moment at every falling DIN edge, and the sink drain fell to 0.39 V at ss, 3.0 V, -40 C, resistors high, below the saturation voltage of MS.
     - The pre-driver gives each switch its own gate and times both pairs make-before-break.
     - ``studies/transitions.py`` at tt, ss_hot, ss_cold_high and ff_cold on the schematic of commit 8021376. The lowest sink drain is 893 mV at ss_hot and 959 mV at ss_cold_high, at least 400 mV above the saturation voltage of MS (Studies, Data at 400 Mb/s). On the schematic of commit 9fef11e it was 920 and 972 mV.
   * - R4-1
     - high
     - The cmfb bench reads the loop as an integrator in parallel with the output admittance, so above the series zero it cannot see the gain margin, a second crossover or poles far above crossover.
     - ``studies/loop_ac.py`` breaks the loop on the schematic and prints the gain margin and the largest loop gain above twice the crossover beside the phase margin. The extracted netlist cannot be broken, because ``signoff`` renumbers its devices.
     - ``studies/loop_ac.py`` at every locked corner and crossing on the schematic of commit 9fef11e: phase margin 70.7 to 77.1 degrees, gain margin 13.0 to 25.6 dB, and at most 0.56 of loop gain above twice the crossover, so there is no second crossover (Studies, Common-mode loop). ``tests/test_loop_ac.py`` holds the gain margin of a third-order loop, one just below 0 dB and the largest of two shelves in both orders.
   * - R4-2
     - high
     - Above the zero the compensation capacitor sits behind xrz, so the data edges move the MC gate and the source current, and no bench with data at speed exists yet.
     - Not changed. The eye400 bench waits for the PRBS7 source.
     - ``studies/transitions.py`` at ss_hot on the schematic of commit 9fef11e, with and without xrz: the source current moves by -0.68 to +3.10% with it and -0.42 to +2.08% without, and the common mode by 103.3 and 103.2 mV pp. On the schematic of commit 8021376, the source current moves by -1.04 to +2.34% at tt, ss_hot, ss_cold_high and ff_cold, and the common mode by at most 59 mV pp (Studies, Data at 400 Mb/s). Pending row ``bolvod:review:DR-1``.
   * - R4-3
     - high
     - Every bench starts with the biases settled, so a power-up from 0 V, in which ``pbias`` rises with VDD before the reference current flows and the clamp may act on the MC gate, is never run.
     - None needed so far: every power-up run settles at the levels of the dc bench at its corner.
     - ``python3 studies/powerup.py CORNER`` ramps VDD, with DIN tied to it, in 1 us and in 100 us with VREF rising alongside, and in 1 us with VREF 5 us later. At tt, ss_hot, ff_cold, ss_cold_high, ff_hot_low_3v0, sf_cold_low_3v6, fs_cold_high_3v0 and both headroom crossings, on the schematic of commit 8021376, every case settles at most 4.63 us after the last ramp, at levels within 0.01 mV of the dc bench's on the schematic at the same corner (Studies, Power-up). On the schematic of commit 9fef11e the same cases at the first seven corners settled within 4.54 us, and only tt was compared with the dc bench. ``tests/test_powerup.py`` holds its settle measurement.
   * - R4-4
     - medium
     - At ss and -40 C the tails of the amplifier have the least headroom, and mismatch was sampled only at tt and at the two crossings that set VOD's extremes.
     - Not changed.
     - 40 mismatch samples at ss_cold_high on the extracted netlist of commit 8021376: vos 1219.9 to 1272.3 mV, against 1223.9 to 1269.5 mV at tt in CI, and settle 2501 to 2597 ns (Studies, Mismatch at the extreme crossings), beside the dc and cmfb benches at that crossing (Studies, Crossings). On commit 9fef11e the same samples gave vos 1223.7 to 1265.5 mV and settle 2482 to 2531 ns.
   * - R5-1
     - high
     - At ss and sf, 3.0 V, 125 C, resistors low, the slow PMOS carries the most current (I_OUT about 3.56 mA) at the least supply. On the hand-sized output stage of commit e0b57a6, MC1 had 0.52 V against a VDSsat of 0.675 V there (0.51 against 0.666 V at sf), its gain fell, and on the extracted netlist the cmfb bench read a crossover of 0.70 MHz, which its post script refused because it read the integrator gain between fixed frequencies of 30 and 100 kHz. The binding row ``cmfb_phase_margin`` had no figure at two corners inside the operating range.
     - That crossing is the headroom corner of ``specs/lvds_tx.yaml``, at which ``make size`` sizes MC1, MC2, MP1 and MP2 to keep VDSsat plus 100 mV (commit 7eb690b, Specification file and sizing). The post script now takes the integrator gain from the top of the plateau of -w Im(1/Z) and requires it within 1% over a factor of sqrt(10), so its band follows the loop and no crossover floor is left. Both corners are crossings of ``studies/crossings.toml``. The project's own row ``cmfb_ugf_ratio`` holds DR-11's limit.
     - The crossings study on the extracted netlist with dc, cmfb and edges at both corners, where no reading is refused, the lowest crossover is 1.46 MHz (ss_hot_low_3v0) and the narrowest plateau 10.8 (Studies, Crossings). ``studies/levels.py`` at every corner and crossing, where MC1 keeps 142 mV above its VDSsat at sf_hot_low_3v0 and 149 mV at ss_hot_low_3v0 (Studies, Switch levels). ``tests/test_cmfb_post.py`` holds a loop with the crossover, margin and plateau of ss_hot_low_3v0, loops 3% either side of the plateau's limit and of the lowest crossover that settles within the bench's record, which must fail below, and the plateau around the highest estimate in both orders.
   * - R5-2
     - medium
     - Commit 9fef11e replaced the check of commit fb16464, that the broken loop's margin is no more than 1 degree below the bench's, by a two-sided band. The one-sided check failed on that design (2.9 degrees below at tt and 5.0 at ff_cold on the schematic), and the miss was listed nowhere.
     - The one-sided check is back beside the band of 5 degrees, and both run at tt and ff_cold. With the compensation of DR-11 the broken loop's margin lies above the bench's at both corners, so the check is a plain test and no pending row is left.
     - ``tests/test_loop_ac.py`` (``test_broken_loop_margin_not_below_the_bench`` and ``test_broken_loop_margin_follows_the_bench``, at tt and ff_cold): 76.10 against 75.47 degrees at tt and 77.12 against 76.01 at ff_cold on the schematic (Studies, Common-mode loop).
   * - R5-3
     - medium
     - Tests that could not fail or missed their limits. The edges test compared readings with the sign-off's own rise and fall limits, and its window of 125 to 500 ps let a doubled rise pass. The minimum counts of the edges, dc and cmfb post scripts and the tables' refusal of non-finite or non-positive data had no case just past them, and ``studies/overlap.py`` had no test. A comment of the hand VOD test claimed a catch that its band cannot make. The dc and edges fixtures came from an earlier design with no note of their run. Runs were bounded by wall-clock seconds, and two studies read their data and measured settling with copies of their own.
     - The edges test has its own hand estimates for the rise (190 ps) and the fall (180 ps), held to 25%, and compares nothing with a sign-off limit. Every ngspice deck of the tests and studies carries iteration limits (itl1, itl2, itl4) and a limit of time points, the transient operating point is off, and a clock stays only as a backstop that fails with the deck's name. The fixtures are written by committed scripts and name the commit and bench that made them. The transitions and power-up studies read through ``benches/wrdata.py`` and take settling from the dc post script. The overlap study refuses an odd finger count of xcp, a schematic without xcp and a result that is not a number.
     - ``tests/test_edges_post.py``, ``tests/test_dc_post.py`` (9 and 10 waveform points), ``tests/test_cmfb_post.py`` (99 and 100 samples), ``tests/test_tables.py`` (a NaN in gm, an infinite VT, a negative or zero ID, a zero gds), ``tests/test_overlap.py``, ``tests/test_transitions.py``, ``tests/test_powerup.py`` and ``tests/test_levels.py`` (a runaway transient and an operating point that cannot be found, each stopped by its count). The rise and fall estimates lie 6% apart, so a swap of rise and fall by the post script passes the hand check. The swap is held by the fixture values of ``tests/test_edges_post.py`` alone.
   * - R5-4
     - low
     - Claims that the runs did not support: the README called the transmitter signed off, gave the source current within about 2% during data, said every ngspice run used KLU and the clamp stayed 0.8 V below its threshold. The studies gave the lowest crossover's distance to a floor and 0.6 V across MC at every crossing without the runs to show it, and this table named figures of another design.
     - The README, Studies and this table give the verdict SIGNOFF OPEN, the range of the transitions study, the solver of each kind of run, the clamp's least distance to its threshold and MC1's VDS and VDSsat at every corner and crossing, each with the run that made it.
     - The runs named in Studies (Crossings, Switch levels, Data at 400 Mb/s, Power-up) and README (Figures, CI).

The same review raised lower findings that need no change. The clamp may act on the MC gate while ``pbias`` rises with VDD, which the power-up runs of R4-3 cover. A start from 0 V overdrives the current sources until the amplifier slews back, which the settle row bounds in time. The amplifier's transconductance follows the resistor corner, which the crossings with resistors high and low cover. The clamp's leakage into the MC gate shifts VOS by about 0.2 mV per nA, and the copy of the reference current into the tails has another length than the pass device, which sets only the size of the tail current.
