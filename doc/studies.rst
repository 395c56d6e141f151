Studies
=======

These runs are made outside CI. Each names the command that made it. All of them ran on the design of commit d373e69.

Crossings
---------

The locked corners leave out the crossings of process, supply, temperature and resistor section that the operating range allows. ``studies/crossings.toml`` adds them to the locked corners, together with sf at 3.0 V hot and cold for the reference (DR-3). The dc bench ran on the RC-extracted netlist with ``signoff sim studies/crossings.toml dc --samples 0``.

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
     - 273.4 to 284.1
     - 599.2 to 1247.1
     - 647.9
     - 0.61
   * - ff_hot_low_3v0
     - ff, 3.0 V, 125 C, low
     - 341.2
     - 1244.0
     - 0
     - 1.11
   * - ff_hot_high_3v0
     - ff, 3.0 V, 125 C, high
     - 259.0
     - 1244.9
     - 0
     - 1.04
   * - ss_cold_low_3v6
     - ss, 3.6 V, -40 C, low
     - 376.7
     - 1247.1
     - 0
     - 0.45
   * - fs_cold_high_3v0
     - fs, 3.0 V, -40 C, high
     - 259.5 to 282.9
     - 536.9 to 1247.1
     - 710.2
     - 0.64
   * - fs_hot_high_3v0
     - fs, 3.0 V, 125 C, high
     - 259.3
     - 1244.6
     - 0.01
     - 1.13
   * - sf_cold_low_3v6
     - sf, 3.6 V, -40 C, low
     - 375.8
     - 1247.2
     - 0.01
     - 0.39
   * - sf_hot_low_3v6
     - sf, 3.6 V, 125 C, low
     - 343.7
     - 1245.0
     - 0
     - 0.85
   * - sf_cold_3v0
     - sf, 3.0 V, -40 C, nominal
     - 321.7
     - 1247.0
     - 0
     - 0.55
   * - sf_hot_3v0
     - sf, 3.0 V, 125 C, nominal
     - 294.6
     - 1244.6
     - 0
     - 1.05

VOD stays inside 250 to 400 mV at every crossing once settled, with the least margin at ff_hot_high_3v0 (259.0 mV) and the most VOD at ss_cold_low_3v6 (376.7 mV). The voltage across R_REF stays within 1.2 mV of VREF, so the PMOS pass device holds the reference at the slow-NMOS and slow-PMOS crossings (DR-3).

The two slow and cold crossings at 3.0 V fail the dc bench. Started from VDD, the outputs are still low when the bench reads them at 10 us. A 60 us run of the same extracted netlist at ss_cold_high reached the levels of the 0 V start by 20 us in both states (OUTP 1.3893 V high and 1.1052 V low), so the loop does settle, but too slowly. The common-mode amplifier's tail current is below 1 uA at -40 C, and it has to slew the MC gate over about 1.5 V across xcc. This miss stands in ``signoff/pending`` as ``bolvod:crossings:slow_cold_start``.

Mismatch at the extreme crossings
---------------------------------

Mismatch is sampled only at tt in CI, where VOD has the most room. At the two crossings that put VOD nearest its limits, 40 mismatch samples of the extracted netlist ran with ``signoff sim studies/crossings.toml dc --corner CORNER --samples 40``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vod (mV)
     - vos (mV)
     - delta_vos, mean +/- 3 sigma (mV)
   * - ss_cold_low_3v6
     - 371.3 to 382.4
     - 1233.9 to 1269.8
     - 2.87
   * - ff_hot_high_3v0
     - 255.6 to 262.5
     - 1231.8 to 1268.8
     - 1.87

Every sample keeps VOD inside 250 to 400 mV, with 17.6 mV left at the high end and 5.6 mV at the low end. The trim of R_REF is therefore not adopted.

Joined current-source drains
----------------------------

``python3 studies/overlap.py`` runs the schematic at tt with a 1010 pattern at 400 Mb/s into 100 ohm and 2 pF a side, once with the drains of MC1 and MC2 joined (the design) and once with a drain for each leg, and reads the total current-source current and the output common mode over the last 0.5 us.

.. list-table::
   :header-rows: 1

   * - Drains
     - Current-source current (mA)
     - Common mode (mV pp)
   * - joined
     - 0.09 to 3.94
     - 139.3
   * - split
     - 0.12 to 5.85
     - 175.6

The plain pre-driver overlaps the switches on one edge and leaves a gap on the other. With split drains the overlap lets both sources deliver their current, and the total reaches 5.85 mA. With joined drains it stays below 3.94 mA, and the common mode moves 36 mV less. The gap, in which both switches are off, empties the current sources in both variants. That is the make-before-break pre-driver's to remove, so R2-1 stays pending until it is drawn.
