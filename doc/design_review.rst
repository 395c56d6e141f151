Design review findings
======================

Two readings of the plan and the specification, made before any design work, found the cases below: DR-1 to DR-12 in the first and R2-1 to R2-3 in the second. R3-1 to R3-4 come from a reading of the landed block with short ngspice runs on the schematic and from a random draw of single-device faults run with the dc bench. R4-1 to R4-4 come from a paper review of the common-mode amplifier of R3-1 against the specification, made from the plan of that change and the specification alone. Each is listed with the fix the design carries and the test or run that covers it. A finding whose test does not exist yet stands in ``signoff/pending`` under the row named here.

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
     - ``studies/transitions.py`` at tt, ss_hot, ss_cold_high and ff_cold on the schematic, 2 us of PRBS7 at 400 Mb/s (Studies, Data at 400 Mb/s), and the edges bench in ``signoff run``. The eye400 bench with its vos_pp and sink_vds_min rows waits for the PRBS7 source. Pending row ``bolvod:review:DR-1``.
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
     - The cmfb bench injects a common-mode current step into both outputs and reads the phase margin from the damping.
     - The cmfb bench at every locked corner in ``signoff run``, and ``studies/loop_ac.py``, which breaks the loop on the schematic (Studies, Common-mode loop). ``tests/test_loop_ac.py`` runs both at tt, holds the bench within 1 degree and 5% of the study's reading of the closed-loop impedance, and requires the broken loop's margin to be no more than 1 degree below the bench's.
   * - DR-10
     - low
     - Bridge devices sized at ss_hot miss their tt operating point by design, which hides a real lookup error in the trust check.
     - Each size carries a tt prediction, and the trust check refuses one recorded at another corner.
     - ``make size`` writes ``predicted.tt`` beside ``headroom_ss`` and ``headroom_sf`` for every device it sizes, and ``make trust`` compares the tt figures alone. ``tests/test_trust.py`` holds the refusal of a device whose only prediction is tagged ss_hot, in the parse of the table and in a whole run (``test_prediction_of_another_corner_refused``, ``test_prediction_of_another_corner_refused_by_run``).
   * - DR-11
     - low
     - With the unity-gain frequency at a third of the output pole and a further pole just above it, the phase margin is about 54 degrees.
     - The unity-gain frequency stays below half the output pole at every corner, and other poles lie at least 1.6 times above it.
     - ``cmfb.ugf_ratio`` of the cmfb bench, printed at every locked corner in ``signoff run``, and the project's own row ``cmfb_phase_margin`` (at least 60 degrees). On the RC-extracted netlist of commit 9fef11e, ugf_ratio lies between 0.28 and 0.38 and the margin between 69.2 and 74.3 degrees at the locked corners and the crossings (Studies, Crossings). With the former amplifier, in the signoff run of commit 06aad79, ugf_ratio lay between 0.51 and 0.71. With the output stage that ``make size`` sizes, the sink at L = 4 um instead of 6 um has about 18% more output resistance at tt, which raises the loop gain and lowers the output pole alike, and MP1 and MP2 are half as wide again. In a ``signoff run`` of that design outside CI, ugf_ratio lay between 0.42 (fs) and 0.51 (sf) and the margin between 62.9 and 67.0 degrees, so the unity-gain frequency is no longer below half the output pole at sf. In a second such run with a compensation capacitor 25% larger (xcc of 10 fingers), the margin at sf rose by 0.4 degrees and ugf_ratio fell by 0.008 only, since crossover lies above the zero of xrz and xcc. Pending row ``bolvod:review:DR-11``.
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
     - The amplifier's two tails are a copy of the reference current, and a resistor between the sources of its input pair keeps its transconductance near 3 uS, so the tails slew the MC gate without raising the loop gain. A resistor in series with the compensation capacitor puts a zero near crossover, and a clamp limits how far the gate falls after a start with the outputs low. The reference amplifier's tail stays on the resistor path (DR-3).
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
     - ``studies/transitions.py`` at tt, ss_hot, ss_cold_high and ff_cold on the schematic of commit 9fef11e. The lowest sink drain is 920 mV at ss_hot and 972 mV at ss_cold_high, at least 315 mV above the saturation voltage of MS (Studies, Data at 400 Mb/s).
   * - R4-1
     - high
     - The cmfb bench reads the loop as an integrator in parallel with the output admittance, so above the series zero it cannot see the gain margin, a second crossover or poles far above crossover.
     - ``studies/loop_ac.py`` breaks the loop on the schematic and prints the gain margin and the largest loop gain above twice the crossover beside the phase margin. The extracted netlist cannot be broken, because ``signoff`` renumbers its devices.
     - ``studies/loop_ac.py`` at every locked corner and crossing on the schematic of commit 9fef11e: phase margin 70.7 to 77.1 degrees, gain margin 13.0 to 25.6 dB, and at most 0.56 of loop gain above twice the crossover, so there is no second crossover (Studies, Common-mode loop). ``tests/test_loop_ac.py`` holds the gain margin of a third-order loop, one just below 0 dB and the largest of two shelves in both orders.
   * - R4-2
     - high
     - Above the zero the compensation capacitor sits behind xrz, so the data edges move the MC gate and the source current, and no bench with data at speed exists yet.
     - Not changed. The eye400 bench waits for the PRBS7 source.
     - ``studies/transitions.py`` at ss_hot on the schematic of commit 9fef11e, with and without xrz: the source current moves by -0.68 to +3.10% with it and -0.42 to +2.08% without, and the common mode by 103.3 and 103.2 mV pp (Studies, Data at 400 Mb/s). Pending row ``bolvod:review:DR-1``.
   * - R4-3
     - high
     - Every bench starts with the biases settled, so a power-up from 0 V, in which ``pbias`` rises with VDD before the reference current flows and the clamp may act on the MC gate, is never run.
     - None needed so far: every power-up run settles at the levels of the dc bench.
     - ``python3 studies/powerup.py CORNER`` ramps VDD, with DIN tied to it, in 1 us and in 100 us with VREF rising alongside, and in 1 us with VREF 5 us later. At tt, ss_hot, ff_cold, ss_cold_high, ff_hot_low_3v0, sf_cold_low_3v6 and fs_cold_high_3v0 on the schematic of commit 9fef11e, every case settles within 1 mV of the dc bench's levels at most 4.54 us after the last ramp (Studies, Power-up). ``tests/test_powerup.py`` holds its settle measurement.
   * - R4-4
     - medium
     - At ss and -40 C the tails of the amplifier have the least headroom, and mismatch was sampled only at tt and at the two crossings that set VOD's extremes.
     - Not changed.
     - 40 mismatch samples at ss_cold_high on the extracted netlist of commit 9fef11e: vos 1223.7 to 1265.5 mV, against 1226.0 to 1263.7 mV at tt, and settle 2482 to 2531 ns (Studies, Mismatch at the extreme crossings), beside the dc and cmfb benches at that crossing (Studies, Crossings).

The same review raised lower findings that need no change. The clamp may act on the MC gate while ``pbias`` rises with VDD, which the power-up runs of R4-3 cover. A start from 0 V overdrives the current sources until the amplifier slews back, which the settle row bounds in time. The amplifier's transconductance follows the resistor corner, which the crossings with resistors high and low cover. The clamp's leakage into the MC gate shifts VOS by about 0.2 mV per nA, and the copy of the reference current into the tails has another length than the pass device, which sets only the size of the tail current.
