# bolvod

Bolvod is a gm/ID and mismatch sizing tool for analog blocks on SKY130. It is proved on `lvds_tx`, a switchable-current-source LVDS transmitter on the 3.3 V devices `nfet_g5v0d10v5`, `pfet_g5v0d10v5` and `res_high_po`, used as the serial output port of a microcontroller. The transmitter is drawn, laid out and signed off here. Of the tool, the gm/ID tables of both devices at the five locked corners and their lookup exist (doc/tables.rst). The sizing step that reads them is still to come, so the first transmitter is sized from the budgets of the architecture and the kit's device figures.

## The transmitter

The output stage is an H-bridge. Two PMOS current sources (MC1, MC2) with a static gate feed one node (`ptop`), from which the PMOS switches MP1 and MP2 steer the current into OUTP or OUTN. The NMOS switches MN1 and MN2 return it through one long-L NMOS sink (MS). The sink mirrors a reference current set by VREF across the on-chip resistor R_REF, so the output current is the same in both states. A common-mode loop senses the output common mode on two res_high_po resistors and drives the common gate of MC1 and MC2 until the common mode equals VREF. The amplifier tails are biased from a resistor to VDD, so no part of the block has a zero-current state.

The gates of MP1 and MP2 swing between VDD and an on level `von` of a quarter of VREF (about 0.31 V), taken from a tap of R_REF. At that level MC1 and MC2 keep at least 0.6 V at ss_hot. The swing buffer holds `von`: a PMOS-input amplifier compares it with the tap and drives a flipped follower (xmf1, xmf2), which sinks the gate charge that every switch turn-on dumps into `von`, with a MOS reservoir capacitor (xcb) on the node. The buffer's bias is a copy of the reference current.

The pre-driver turns DIN into four gate signals, one for each switch. A pass gate matches the first inverter, so DIN and its complement reach the logic together. A NAND gate of DIN and a delayed copy of it turns a PMOS switch on at the DIN edge and off at the delayed edge, and a NOR gate does the same for the NMOS switches, so each pair is make-before-break. Through the overlap both switches of a pair conduct, and a MOS capacitor on `ptop` (xcp) holds the current-source drains, so the current of MC1 and MC2 stays within about 2% of its static value.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 3.3 V, 3.0 to 3.6 V |
| VSS | supply | ground |
| DIN | input | data, 3.3 V CMOS levels |
| VREF | input | 1.25 V reference for the common mode and the bias |
| OUTP | output | high when DIN is high |
| OUTN | output | low when DIN is high |

The schematic is `design/lvds_tx/lvds_tx.spice`. Its instance lines are the size table: the layout writer in `layout/` reads every size and net from them.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds the gm/ID tables (`make tables`) and the layout (`make layout`), and runs the sign-off (`make signoff`) |
| `make test` | builds the tables if they are missing or older than their sources, and runs the tests |
| `make tables` | sweeps both devices at every locked corner into `build/tables/DEVICE-CORNER.npz` |
| `make plot` | draws gm/ID against ID/W, gm/gds and fT of each table into `build/plots/` |
| `python -m bolvod lookup DEVICE CORNER FIGURE... --l L --vds V (--vgs V \| --gm-id G)` | prints figures of one device at one bias point, from `.venv` |

The first `make` or `make test` creates `.venv` and installs the Python packages of `requirements.txt` into it. CI runs `.ci/run`, which installs the packages, builds the tables and the layout, runs `make test` and `signoff run signoff/lvds_tx.toml`, and prints `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench over the corners and mismatch |
| ngspice 45 | benches and tests |
| Magic | layout, with the kit's device generators |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| Python 3.11 | the `bolvod` package (numpy, scipy, jinja2, matplotlib), layout writer, bench post scripts, tests (pytest) |

The sign-off is `signoff run signoff/lvds_tx.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

## Figures

The figures below come from `signoff run signoff/lvds_tx.toml` on the RC-extracted netlist of commit 3f5eb47, the CI run on two cores timed below. Each bench runs in both states, and the two agree within 0.05 mV, 0.3 ps, 0.12 degrees and 1.2% of the unity-gain frequency, so each figure is given once, as the bench printed it first. The dc figures are in mV.

| Corner | vod | vos | delta_vod | delta_vos | start_spread | vref_error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 313.72 | 1246.230 | -0.030 | 0.015 | 0.000 | 0.310 |
| ss_hot | 261.09 | 1244.605 | -0.040 | 0.010 | 0.010 | 0.740 |
| ff_cold | 376.05 | 1247.155 | -0.050 | 0.025 | 0.000 | 0.010 |
| sf | 314.02 | 1246.290 | -0.030 | 0.015 | 0.000 | 0.280 |
| fs | 313.41 | 1246.135 | -0.030 | 0.015 | 0.010 | 0.340 |

In the 40 mismatch samples at tt, vod lies between 309.71 and 316.45 mV and vos between 1223.1 and 1267.1 mV. The mean minus and plus three sigma of delta_vos are -2.24 and 2.31 mV, and those of delta_vod -0.060 and -0.008 mV.

The cmfb bench reads the common-mode loop from a 10 uA step into each output, and the edges bench the 20 to 80% edges of a 1010 pattern at 100 Mb/s into 100 ohm and 2 pF a side. `phase_margin`, `rise` and `fall` are stretch rows. `ugf_ratio` is the loop's unity-gain frequency over the output pole, to be below 0.5 (DR-11).

| Corner | phase_margin (degrees) | ugf (MHz) | ugf_ratio | rise (ps) | fall (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | 56.83 | 3.183 | 0.654 | 254.9 | 268.2 |
| ss_hot | 62.85 | 1.883 | 0.513 | 290.4 | 289.3 |
| ff_cold | 54.63 | 4.499 | 0.710 | 238.6 | 259.6 |
| sf | 57.33 | 3.541 | 0.641 | 259.5 | 291.2 |
| fs | 56.41 | 2.825 | 0.664 | 251.2 | 248.8 |

The edges meet the 400 ps stretch rows at every corner. The phase margin misses 60 degrees at tt, ff_cold, sf and fs, and ugf_ratio is above 0.5 at every corner; both stand in `signoff/pending` (`bolvod:review:DR-11`). The layout's bounding box is 40132 um2, against the 30000 um2 stretch row (`bolvod:layout:area`).

## Layout

`make layout` runs `layout/lvds_tx_layout.py`, which reads the schematic and the floorplan `layout/floorplan.toml`, generates each device with Magic's device generators, reads the generated geometry back and writes the Magic Tcl that draws and wires the whole block in batch. The GDS is written to `build/gds/lvds_tx.gds` and never committed. The top cell `lvds_tx` holds one sub-cell for each of the bias, reference, sink, common-mode loop, swing buffer, bridge and pre-driver, and the guard rings: a p+ ring on VSS round the bridge NMOS, the sink and the pre-driver NMOS, and an n+ ring on VDD in each of the two nwells. The sink diode MD stands in the middle of the sink array in the place of one four-finger piece of MS, so that its source lands on the same source stub as the pieces around it, and the displaced piece sits at the end of the bridge NMOS row. The sense resistors sit in one row, interleaved D P N N P P N N P D with shorted dummies at the ends. Every port and the inner net `rtop` is labelled in the top cell.

## CI

`.ci/run` was timed on a clean clone of commit 44afe4d, pinned to two cores with `taskset -c 0,1` and with an empty HOME, while the machine's other six cores were mostly idle. The whole run took 2474 s. `signoff run` runs the benches in parallel, so the bench rows overlap. Each bench's time runs from its first deck to its last log.

| Step | Time |
| --- | --- |
| Install (the packages were already on the machine) | 30 s |
| gm/ID tables, 2 devices at 5 corners (10 tables, 174.6 MB) | 94 s |
| Layout | 11 s |
| Tests | 85 s |
| `signoff run`: DRC, LVS and extraction | 26, 13 and 47 s |
| `signoff run`: dc at 5 corners and 40 mismatch samples | about 530 s |
| `signoff run`: edges at 5 corners | about 380 s |
| `signoff run`: cmfb at 5 corners | about 305 s |
| `signoff run`: all benches together | 1155 s |
| `signoff run`: the three planted faults | 1098 s |

Every ngspice run uses one thread and the KLU solver, which halved the time of a transient on the extracted netlist. The dc bench integrates with gear at steps of at most 200 ns, the edges bench steps at most 25 ps and the cmfb bench 2 ns. Against the trapezoidal rule at 50 ns, 10 ps and 1 ns on the extracted netlist, these moved the settled levels by at most 0.05 mV at the locked corners, the edges at tt by at most 0.4 ps and the phase margin at tt by 0.02 degrees (single runs outside CI). The trapezoidal rule at 200 ns left the start from VDD 1.35 mV off at 10 us at sf, 3.0 V, -40 C, and gear 0.07 mV. The dc and edges benches give Newton's method a starting guess of the operating point (`benches/nodeset.inc`). Without it ngspice needs some 450 iterations of gmin stepping for each operating point of the extracted netlist. At tt one dc run then takes 24 s on one core, against 71 s before these changes. At the other corners the guess misses and gmin stepping still runs.

## Open items

`signoff/pending` lists everything that is not met or not built, a row each. The three eye400 rows fail because the eye bench does not exist yet. The rows starting with `bolvod:` are the tool's and the studies' own, and `signoff` does not read them. Note that `signoff` refuses a pending row under which nothing fails, and a stretch row that misses does not fail. The stretch rows whose benches are missing (eye_width, vos_pp, eye_height_600, bit_errors_600) therefore appear only in the `bolvod:prbs` row, and the stretch misses in the rows of the parts that carry them: phase_margin in `bolvod:review:DR-11` and area in `bolvod:layout:area`.

The common-mode loop settles slowly from a start at VDD, because the amplifier slews the current-source gate with less than 1 uA. Started from VDD with DIN high, its common mode comes within 1 mV of its final level after 6.4 to 7.9 us at the locked corners (one 20 us run of the extracted netlist of commit 3ef69d8 at each), so the dc bench reads its levels at 10 us. At ss and fs, 3.0 V and -40 C it needs about 12 us (Studies, Crossings).
