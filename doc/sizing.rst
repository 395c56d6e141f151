Specification file and sizing
=============================

``make size`` sizes the output stage of ``lvds_tx`` from the targets in ``specs/lvds_tx.yaml``: the sink MS with its diode MD and the swing buffer's bias device xmbn, which mirrors the same diode, the PMOS current sources MC1 and MC2, and the switches MP1, MP2, MN1 and MN2. It reads the gm/ID tables, the resistor table and the Pelgrom coefficients under ``build/tables/`` and the hand sizes of the committed size table, and writes ``build/design/sizes.json``. Every other entry of the committed table is carried over unchanged, so the common-mode amplifier, the swing buffer, the reference and the pre-driver keep their hand sizes. ``make netlist`` renders the new table and ``make adopt`` takes both into ``design/lvds_tx/`` (Size table and netlist). A sizing takes about 3 s once the tables exist, of which about 1.2 s loads the tables.

Specification file
------------------

The file holds targets, never sizes. Every number carries its unit, and a bare number is refused. A missing or garbled file, an unknown or missing key, a unit of the wrong kind, a process or resistance level that the kit lacks, and a value that must be positive and is not each stop the sizing with a message that names the key, and nothing is written.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Key
     - Value
     - Meaning
   * - reference.vref
     - 1.25 V
     - VREF, the voltage across R_REF
   * - reference.r_ref_width
     - 2.85 um
     - width of R_REF (xrr), checked against the section of the hand entry
   * - output.vod
     - 323 mV
     - VOD at tt on the schematic
   * - output.load
     - 100 ohm
     - load across the outputs
   * - output.sense_resistance
     - 10.3 kohm
     - each sense resistor, checked within 5% against xrsp and xrsn at tt
   * - headroom.processes, vdd, temp, res
     - ss and sf, 3.0 V, 125 C, low
     - the headroom corner, the slow PMOS at the most current and the least supply
   * - headroom.output_high, output_low
     - 1.53 V, 0.97 V
     - output levels with VOS 100 mV off VREF and VOD at the headroom corner
   * - headroom.switch_n_drop
     - 0.25 V
     - most drop across the on NMOS switch
   * - headroom.sink_vds
     - 0.72 V
     - least VDS of the sink
   * - headroom.margin
     - 0.1 V
     - VDS above VDSsat that the sink and the current sources keep
   * - vod_budget.mirror_mismatch
     - 1.5 %
     - 3 sigma of I_OUT from the NMOS mirror, as a share of VOD
   * - vod_budget.output_conductance
     - 1.0 %
     - change of VOD as the output common mode moves by common_mode_step
   * - vod_budget.common_mode_step
     - 100 mV
     - the common-mode move of the output-conductance share
   * - swing_buffer.on_level
     - 0.3125 V
     - gate level of the on PMOS switch, a quarter of VREF
   * - swing_buffer.bias_current
     - 35 uA
     - current of xmbn, which biases the swing buffer
   * - switches.on_resistance_n, on_resistance_p
     - 70 ohm, 215 ohm
     - most VDS / ID of an on switch at the headroom corner
   * - finger_width.nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5 um
     - finger width of each device type, which must be the width of the tables and the layout

The VOD target is centred for the project's row ``vod_centre`` (262 to 388 mV). Over the locked corners VOD spreads by 0.834 (ss_hot) to 1.198 (ff_cold) of tt, so 320 mV at tt sits in the middle of the row, and the extracted layout gives about 0.9% less than the schematic. The PMOS on-resistance of 215 ohm leaves ``ptop`` at 1.53 V + 215 ohm x 3.56 mA = 2.30 V, so MC1 and MC2 get about 0.7 V, their VDSsat of about 0.6 V plus the margin.

Kit figures
-----------

``make tables`` writes three kinds of file. The gm/ID tables of both MOS devices are swept at the five locked corners and at each process of the headroom corner at its temperature (``headroom_ss`` and ``headroom_sf``, 125 C), as in gm/ID tables and lookup. The MOS models read no resistance level, so the level of the headroom corner matters only to R_REF.

``build/tables/res_high_po.json`` holds the resistance of one unit of each section, R = end + per_um x L, fitted over six lengths at the low, nominal and high levels and at -40, 27 and 125 C. The kit's model is linear in L, and the fit's worst relative residual is 2e-12. At nominal and 27 C a 2p85 unit has per_um = 113.90 ohm/um and end = 143.2 ohm, so a unit of 25.6 um is 3059 ohm. ``tests/test_resistors.py`` compares per_um with the sheet resistance and effective width that it reads from the kit's model file.

``build/tables/pelgrom.json`` holds the Pelgrom coefficients, fitted from one ngspice operating point of the kit's mismatch section ``tt_mm`` at 27 C, with 200 instances at each of four areas of each MOS device and of several res_high_po units, and seed 1. The kit draws a fresh value for every instance. sigma(VT) is read from each instance's threshold, and sigma(beta)/beta from the rest of its current deviation at 0.5 V overdrive. The fit prints the relative rms of sigma x sqrt(WL) about each coefficient.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fit
     - Residual
     - Kit's parameter
   * - A_VT, nfet_g5v0d10v5
     - 8.36 mV um
     - 0.019
     - 8.2 mV um
   * - A_VT, pfet_g5v0d10v5
     - 12.24 mV um
     - 0.061
     - 12 mV um
   * - A_beta, nfet_g5v0d10v5
     - 0.073 % um
     - 0.095
     - none
   * - A_beta, pfet_g5v0d10v5
     - 0.34 % um
     - 0.096
     - none
   * - A_R, res_high_po
     - 2.55 % um
     - 0.15
     - 2.06 % um for the body, and a head term in 1/sqrt(W)

The kit varies VT alone, so the beta term is a part of the current deviation that moves with VT (correlation about -1 at every area). The sizing therefore adds gm/ID x sigma(VT) and sigma(beta)/beta linearly for each device. The head term of res_high_po does not scale with length, which leaves the 15% residual of A_R. ``tests/test_pelgrom.py`` compares both A_VT with the kit's parameters.

Sizing method
-------------

The output current follows from the VOD target and the load in parallel with the two sense resistors in series, I_OUT = VOD / (R_L || 2 R_S). The reference current is I_REF = VREF / R_REF, with R_REF the eight hand-sized units of xrr from the resistor table, and the copy xmpc carries it into MD with the VDS correction of the PMOS tables. The headroom corner takes R_REF at its own level and temperature. The bridge is sized first for an estimate of the headroom current, I_OUT scaled by R_REF at tt over R_REF there, and sized again, up to six rounds, until the sink's current at the headroom corner no longer exceeds the estimate.

The bridge devices use the shortest length of the tables, 0.5 um, which gives the least area and gate charge. Each is sized at both processes of the headroom corner, and the larger count of fingers is kept.

- MN1 and MN2 have their gates at VDD and their drains at the output low level. The count is the least whole number of fingers that carries the headroom current with a drop no larger than switch_n_drop and than on_resistance_n times the current.
- MP1 and MP2 have their gates at the on level and their drains at the output high level. The count is the least that carries the current with ``ptop`` no higher than output_high plus on_resistance_p times the current.
- MC1 and MC2 carry half the current each with their drains at ``ptop``, which is solved for the chosen switch. The count is the least for which VDSsat plus the margin fits within VDD minus ``ptop``.

The sink is searched over every length of the tables, with MD and MS at one length. For each length the diode's count of fingers is the least that meets three targets, and MS gets the count that carries I_OUT at tt. The length with the least gate area of MD and MS wins.

- VDSsat of MS at the headroom corner, with its own I_REF and VDS = sink_vds, plus the margin, within sink_vds.
- The output conductance, gds / ID of MS times common_mode_step, at tt and at the headroom corner, within its share.
- 3 sigma of I_OUT from MD and MS, from their gm/ID at tt and the Pelgrom coefficients, within its share.

VDSsat and the output conductance only improve with a wider diode, so their bound is found by halving. The mismatch is nearly flat in the width and rises slightly in strong inversion, so from that bound it is tried on a doubling grid and then finger by finger. The count of MS is then corrected with the full operating point at tt, in which the loop holds the output common mode at VREF, until the predicted VOD is the target within one finger. xmbn takes the sink's length and the count of fingers that carries the buffer's bias current. A target that no size meets stops the sizing with a message that names it, for example the mirror's share with the nearest length and what it misses.

Each entry of the tool carries ``source: bolvod``, its predicted ID, gm, gds, VDSsat and bias voltages at tt (``predicted.tt``, with ``din`` for a switch, the state of DIN in which it conducts) and at each process of the headroom corner, and its sigma(VT) and sigma(beta)/beta. The entry of MS also carries sigma(I_OUT)/I_OUT and its parts: the NMOS mirror, the PMOS copy xmpr to xmpc, R_REF (its eight units) and the reference amplifier's input offset over VREF. The amplifier's tail is solved from its resistor feed, and its PMOS load is referred to the input by the ratio of gm/ID.

The sink, worked through
------------------------

With VOD = 323 mV, R_L = 100 ohm and R_S = 10.3 kohm, R_L || 2 R_S = 99.517 ohm and I_OUT = 3.2457 mA. R_REF is 8 x 3059 ohm = 24.47 kohm at tt, so I_REF = 51.08 uA and N = I_OUT / I_REF = 63.5. The tool gives MD 3 fingers and MS 192 fingers at L = 4 um, N = 64, because MS sits at 0.95 V against the diode's 1.32 V and carries slightly less per finger.

MD carries 51.0 uA in 15 um at L = 4 um, 3.4 uA/um, where the tt table gives gm/ID = 3.60 and VGS = 1.323 V. sigma(VT) is 8.36 mV um / sqrt(15 x 4 um2) = 1.08 mV, so MD alone gives 3.60 x 1.08 mV + 0.0095% = 0.40% of I_OUT, and MS (960 um) adds 0.05%. The tool's sigma of the mirror is 0.401%, or 1.20% at 3 sigma against the share of 1.5%. At the headroom corner MS carries 3.55 mA with VDSsat = 0.563 V at ss, within 0.72 - 0.1 = 0.62 V, and gds / ID x 0.1 V = 0.97%, just within the 1% share, which is the target that sets the width. At L = 3 um the mirror would spread 1.6% at 3 sigma, and at L = 5 um the sink needs four diode fingers and 6400 um2 of gate against 3900 um2 at L = 4 um.

``tests/test_sizing.py`` holds I_OUT against the formula and N against I_OUT / I_REF within 4%, the mirror's sigma against the sum of its devices' Pelgrom terms, each target out of reach and just past its limit, and the headroom processes alone and in both orders.

Trust check
-----------

``make trust`` runs one ngspice process on the committed netlist at tt with the dc bench's testbench, an operating point with DIN high and one with DIN low, and compares ID, gm and VDSsat of every device that the tool sized with its tt prediction, in the state of DIN in which it conducts. The loop must hold the output common mode within 50 mV of 1.25 V and VOD must take the sign of DIN, else nothing is compared. A difference above 10% is a miss. A sized device whose predictions lack ``tt`` is refused, whatever other corner it holds (Design review findings, DR-10).

The check also compares sigma(I_OUT)/I_OUT of the sink times VOD with the standard deviation of vod over the 40 mismatch samples that ``signoff run`` writes for the dc bench (``build/signoff/lvds_tx/spec/values.csv``, the mean of the two states of each sample). A ratio outside 1/1.5 to 1.5 is a miss. The check prints every comparison, the worst difference of each figure and the list of misses, and fails on a miss that ``signoff/pending`` does not list or on anything it cannot read or run. CI runs it after ``signoff run``.
