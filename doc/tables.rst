gm/ID tables and lookup
=======================

The sizing tool reads every device figure from gm/ID tables of ``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``, one table for each device at each corner of the specification. ``make tables`` writes them to ``build/tables/DEVICE-CORNER.npz``, and ``bolvod.lookup`` interpolates them. The tables are never committed.

Tables
------

``python -m bolvod tables`` reads the corners from ``signoff/lvds_tx.limits.toml`` and runs one ngspice process for each device and corner, as many at once as the machine has cores, each on one thread. Each process loads ``sky130.lib.spice`` from ``libs.tech/combined`` once, with the corner's process as the section, and sets the corner's temperature. The combined library pairs its resistor and capacitor sections with tt devices only, so a corner's ``res`` and ``cap`` are not loaded. The MOS models read neither, and the header records that they were left out.

One instance of each length stands in the deck, all sharing their gate, drain, source and bulk, because a change of L inside one instance does not select another model bin. Each instance is one finger 5 um wide, the finger width of the layout. ``nf=1`` is given, and the kit's ngspice init (hsa compatibility mode) is copied into the run folder. The deck is written from ``bolvod/templates/sweep.spice.j2`` and kept with its log in ``build/tables/run/DEVICE-CORNER/``.

.. list-table:: Sweep
   :header-rows: 1

   * - Axis
     - Values
   * - L (um)
     - 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 15, 20
   * - VGS (V)
     - 0 to 3.6 in steps of 50 mV
   * - VDS (V)
     - 0.01, 0.025, 0.05 to 1.0 in steps of 50 mV, 1.1 to 3.6 in steps of 100 mV
   * - VSB (V)
     - 0 to 1.6 in steps of 200 mV

Every voltage is a magnitude in the device's own sense, so a PMOS at VGS 1 V has its gate 1 V below its source, and VSB is positive when the bulk junction is reverse biased. ngspice gives ID, VTH and VDSAT of both devices as magnitudes. A sweep whose ID is not positive everywhere is refused, so that a change of sign convention cannot pass unseen.

.. list-table:: Quantities, per point
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - id
     - A
     - drain current of one finger
   * - gm, gds, gmbs
     - S
     - gate, drain and bulk transconductance
   * - cgg
     - F
     - total gate capacitance
   * - cgs, cgd
     - F
     - gate-source and gate-drain capacitance, the negatives of the transcapacitances that ngspice gives
   * - vth, vdsat
     - V
     - threshold and saturation voltage

A table holds one array of each quantity, indexed (L, VSB, VDS, VGS) and stored in single precision, and a JSON header with the fields below. Each table is about 17 MB.

.. list-table:: Header
   :header-rows: 1

   * - Field
     - Contents
   * - format
     - ``bolvod gm/ID table 1``
   * - device, model
     - short name and kit subcircuit
   * - library, section
     - resolved path of ``sky130.lib.spice`` and the section loaded
   * - corner, temp
     - corner name and temperature in C
   * - finger_width, fingers
     - 5 um, 1
   * - length_bins
     - edges in um of the kit's length bins at the finger width, read from the model file
   * - grid
     - the four axes
   * - rescap, ngspice, seconds
     - what was left out of the corner, the ngspice version and the run time

The build checks that ngspice swept every drain step on the grid and wrote every quantity of every length, and only then writes the table. A failed or partial run leaves no table, and the table of an earlier run is deleted before ngspice starts. ``build/tables/index.json`` lists the tables once all of them are written, and ``make tables`` rebuilds them when the sweep code, its template or the limits file changes.

Reading a table
---------------

``bolvod.lookup.load(device, corner)`` reads one table, and ``bolvod.lookup.Library`` reads each table once on first use. Both compute the header that the request needs (device, model, kit library, section, corner, temperature, finger width, length bins and grid) and compare it field by field. A table with any other value raises ``TableMismatch`` with the field, the value found and the value asked. A missing, garbled or truncated file, a quantity that does not fill the grid or a current that is not positive raises ``TableError``.

.. list-table:: Errors
   :header-rows: 1

   * - Exception
     - Raised for
   * - ``TableError``
     - a missing, unreadable or incomplete table, a failed sweep
   * - ``TableMismatch``
     - a table of another device, corner, kit, finger width or grid (a ``TableError``)
   * - ``OutOfGrid``
     - a bias point outside the sweep, or a gm/ID or ID/W that the device does not reach there (a ``ValueError``)

Lookup
------

.. list-table:: ``Table`` methods
   :header-rows: 1

   * - Call
     - Returns
   * - ``look_up(figure, l, vds, vsb=0, vgs=V)``
     - the figure at a VGS (a float, or an array for an array of VGS)
   * - ``look_up(figure, l, vds, vsb=0, gm_id=G)``
     - the figure at the VGS where gm/ID equals G
   * - ``vgs(l, vds, vsb=0, gm_id=G)``
     - the VGS of a gm/ID
   * - ``vgs(l, vds, vsb=0, id_w=J)``
     - the VGS of a current density in A/um
   * - ``width(drain_current, gm_id, l, vds, vsb=0)``
     - the width in um that carries a current at a gm/ID

L is in um and every voltage in V. The figures are ID, GM, GDS, GMBS, CGG, CGS, CGD, VTH and VDSAT of one 5 um finger, the ratios below, and VGS itself, which is useful with a gm/ID.

.. list-table:: Ratios
   :header-rows: 1

   * - Figure
     - Meaning
   * - ID_W
     - ID per width (A/um)
   * - GM_ID
     - gm/ID (1/V)
   * - GM_GDS
     - intrinsic gain
   * - FT
     - gm / (2 pi cgg) (Hz)
   * - CGG_W
     - gate capacitance per width (F/um)

A point outside the grid on any axis raises ``OutOfGrid``, and nothing is extrapolated. L is interpolated against log L with up to four nodes, all inside the kit's length bin that holds the point, because the models' parameters kink at each bin edge. In a trial run of the lookup before it kept to one bin, a cubic through nodes on both sides of the edge at L = 1 um missed ID by 1.6% and gds by 16% at L = 1.1 um, VDS 1.23 V and VGS 1.23 V. VSB and VDS are interpolated with up to four nearby nodes, VDS against log VDS, since ID is nearly proportional to VDS in deep triode. A cubic spline then runs along VGS. ID, gm and gds are interpolated as logarithms. The interpolation is scipy's (``make_interp_spline``, ``CubicSpline``), and the root of an inverse lookup is found with ``brentq``.

gm/ID of the 5 V NMOS has a hump in weak inversion. At L = 2 um, VDS 1.2 V and tt it falls from 27.5 at VGS = 0 to 17.3, rises to 18.6 near 0.75 V and then falls steadily. The inverse lookup solves only on the branch on which gm/ID falls steadily up to the top of the table, and a larger gm/ID raises ``OutOfGrid`` that names where the branch starts.

Worked example
--------------

An NMOS at tt is to carry 100 uA at gm/ID = 8 with L = 2 um, 1 V across it and its source at the bulk.

.. code-block:: python

   from bolvod import lookup

   nfet = lookup.load("nfet_g5v0d10v5", "tt")
   gate = nfet.vgs(2.0, 1.0, gm_id=8)           # 1.0177 V
   density = nfet.look_up("ID_W", 2.0, 1.0, vgs=gate)   # 1.361 uA/um
   width = nfet.width(100e-6, 8, 2.0, 1.0)       # 73.5 um, 14.7 fingers
   fingers = 15
   gate = nfet.vgs(2.0, 1.0, id_w=100e-6 / (fingers * 5))   # 1.0152 V
   nfet.look_up("GM_ID", 2.0, 1.0, vgs=gate)     # 8.077

``python -m bolvod lookup nfet_g5v0d10v5 tt ID_W GM_GDS FT VDSAT --l 2 --vds 1 --gm-id 8`` prints the same point from the command line: gm/gds 582, fT 415 MHz and VDSAT 185 mV. The device is sized up to 15 whole fingers (w=75 nf=15), which moves its VGS to 1.0152 V and its gm/ID to 8.077. A direct ngspice operating point of that device at tt, VGS 1.015188 V and VDS 1 V gives ID = 99.998 uA and gm = 0.8077 mS, against 100 uA and 8.077 x 100 uA = 0.8077 mS from the table, so the finger count does not move the figures measurably. These figures come from the tables that ``make tables`` built at commit 44afe4d and from a single operating point run outside CI.

Checks
------

``tests/test_tables.py`` compares the lookup with a direct ngspice operating point of each device at tt, at L = 1.7 um, VSB 0.3 V, VDS 1.23 V and VGS 1.33 V (NMOS) or 1.43 V (PMOS), a point between the nodes of every axis. ID and gm must agree within 2%. On the tables of commit 44afe4d they agreed within 0.05%. The same test holds gm/ID within 25% of the square law 2/(VGS - VT) at L = 2 um, VDS 1.5 V and VSB 0, with VT the threshold that ngspice gives at the point. At VGS 1.3 V the NMOS has VGS - VT = 0.498 V and gm/ID = 3.71 against 4.01, and at VGS 1.5 V the PMOS 0.485 V and 3.73 against 4.12. A factor of 2 in gm/ID falls outside that band, and so would a PMOS swept with its gate on the wrong side of its source, whose gm/ID would read near its weak-inversion value of about 20.

``studies/lookup_accuracy.py`` compares the lookup with ngspice at 40 random bias points for each device (seed 7, L from 0.5 to 20 um, VGS from 0.9 to 3.3 V). On the tables of commit 44afe4d, at tt, ss_hot and ff_cold, ID, gm, VTH, VDSAT and cgg agreed within 1.6% at every point and gds within 9.0%. Points with less than 1 nA were left out of the comparison of ID (one at tt and two at ff_cold, all PMOS). The largest gds error, at ff_cold, is that of an NMOS with L = 0.97 um at VDS 3.3 V, where gds rises steeply with VDS.

The tables also show the kit's skewed sections in the sense that DR-12 records. At L = 2 um, VGS 2 V, VDS 1.5 V and VSB 0 the NMOS carries 170 uA in ``sf`` and 141 uA in ``fs``, and the PMOS 34 uA and 48 uA, so ``sf`` is a fast NMOS and a slow PMOS. ``tests/test_lookup.py`` holds both senses.
