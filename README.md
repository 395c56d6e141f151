# bolvod

Bolvod is a gm/ID and mismatch sizing tool for analog blocks on SKY130. It is proved on `lvds_tx`, a switchable-current-source LVDS transmitter on the 3.3 V devices `nfet_g5v0d10v5`, `pfet_g5v0d10v5` and `res_high_po`, used as the serial output port of a microcontroller. The transmitter is drawn, laid out and signed off here. The sizing tool itself is still to come, so the first transmitter is sized from the budgets of the architecture and the kit's device figures.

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
| `make` | builds the layout (`make layout`) and runs the sign-off (`make signoff`) |
| `make test` | runs the tests |

`make test` installs pytest into `.venv` on first use. `make` needs only the tools listed below. CI runs `.ci/run`, which installs the packages, builds the layout, runs `make test` and `signoff run signoff/lvds_tx.toml`, and prints `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench over the corners and mismatch |
| ngspice 45 | benches and tests |
| Magic | layout, with the kit's device generators |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| Python 3.11 | layout writer, bench post scripts, tests (pytest) |

The sign-off is `signoff run signoff/lvds_tx.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

## Figures

The dc figures below come from `signoff run signoff/lvds_tx.toml` on the RC-extracted netlist, in the CI run of commit 5ace558 on a clean clone pinned to two cores. VOD and VOS agree within 0.1 mV between the two states and the two starts, so each is given once. All figures are in mV.

| Corner | vod | vos | delta_vod | delta_vos | start_spread | vref_error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 312.6 | 1246.3 | 0.00 | 0.02 | 0.00 | 0.68 |
| ss_hot | 260.4 | 1244.8 | 0.01 | 0.01 | 0.00 | 1.08 |
| ff_cold | 374.2 | 1247.2 | 0.00 | 0.04 | 0.00 | 0.42 |
| sf | 312.9 | 1246.4 | -0.01 | 0.03 | 0.00 | 0.64 |
| fs | 312.3 | 1246.2 | 0.00 | 0.03 | 0.00 | 0.74 |

In the 40 mismatch samples at tt, vod lies between 308.3 and 317.1 mV and vos between 1233.3 and 1269.9 mV. The mean plus or minus three sigma of delta_vos reaches 2.32 mV, and that of delta_vod 0.02 mV. The layout's bounding box is 26815 um2.

## Layout

`make layout` runs `layout/lvds_tx_layout.py`, which reads the schematic and the floorplan `layout/floorplan.toml`, generates each device with Magic's device generators, reads the generated geometry back and writes the Magic Tcl that draws and wires the whole block in batch. The GDS is written to `build/gds/lvds_tx.gds` and never committed. The top cell `lvds_tx` holds one sub-cell for each of the bias, reference, sink, common-mode loop, swing buffer, bridge and pre-driver, and the guard rings: a p+ ring on VSS round the bridge NMOS, the sink and the pre-driver NMOS, and an n+ ring on VDD in each of the two nwells. The sense resistors sit in one row, interleaved D P N N P P N N P D with shorted dummies at the ends. Every port and the inner net `rtop` is labelled in the top cell.

## CI

`.ci/run` was timed once on a clean clone of commit 5ace558, pinned to two cores with `taskset -c 0,1` and with an empty HOME. The whole run took 1214 s.

| Step | Time |
| --- | --- |
| Install (the packages were already on the machine) | 11 s |
| Layout | 8 s |
| Tests | 9 s |
| `signoff run`: lock, DRC, LVS and extraction | 45 s |
| `signoff run`: dc at 5 corners and 40 mismatch samples | 428 s |
| `signoff run`: the three planted faults | 757 s |

Every ngspice run uses one thread and the KLU solver, which halved the time of a transient on the extracted netlist. The dc bench steps at most 50 ns, which gave the same settled levels as 10 ns in half the time.

## Open items

`signoff/pending` lists everything that is not met or not built, a row each. The three eye400 rows fail because the eye bench does not exist yet. The rows starting with `bolvod:` are the tool's and the studies' own, and `signoff` does not read them. Note that `signoff` refuses a pending row under which nothing fails, and a stretch row that misses does not fail. The stretch rows whose benches are missing (eye_width, vos_pp, eye_height_600, bit_errors_600) therefore appear only in the `bolvod:prbs` row, and the stretch misses in the rows of the parts that carry them: phase_margin in `bolvod:review:DR-11` and area in `bolvod:layout:area`.

The common-mode loop settles slowly from a start at VDD, because the amplifier slews the current-source gate with less than 1 uA. At the locked corners it settles within 8.5 us, so the dc bench reads its levels at 10 us. At ss and fs, 3.0 V and -40 C it needs up to 20 us (Studies, Crossings).
