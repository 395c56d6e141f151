# bolvod

Bolvod is a gm/ID and mismatch sizing tool for analog blocks on SKY130. It is proved on `lvds_tx`, a switchable-current-source LVDS transmitter on the 3.3 V devices `nfet_g5v0d10v5`, `pfet_g5v0d10v5` and `res_high_po`, used as the serial output port of a microcontroller. The transmitter is drawn, laid out and signed off here. The sizing tool itself is still to come, so the first transmitter is sized from the budgets of the architecture and the kit's device figures.

## The transmitter

The output stage is an H-bridge. Two PMOS current sources (MC1, MC2) with a static gate feed one node (`ptop`), from which the PMOS switches MP1 and MP2 steer the current into OUTP or OUTN. The NMOS switches MN1 and MN2 return it through one long-L NMOS sink (MS). The sink mirrors a reference current set by VREF across the on-chip resistor R_REF, so the output current is the same in both states. A common-mode loop senses the output common mode on two res_high_po resistors and drives the common gate of MC1 and MC2 until the common mode equals VREF. The amplifier tails are biased from a resistor to VDD, so no part of the block has a zero-current state.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 3.3 V, 3.0 to 3.6 V |
| VSS | supply | ground |
| DIN | input | data, 3.3 V CMOS levels |
| VREF | input | 1.25 V reference for the common mode and the bias |
| OUTP | output | high when DIN is high |
| OUTN | output | low when DIN is high |

The schematic is `design/lvds_tx/lvds_tx.spice`. Its instance lines are the size table: the layout writer in `layout/` reads every size and net from them. Until the swing buffer of the next release is in, the PMOS switch gates swing from rail to rail.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds the layout (`make layout`) and runs the sign-off (`make signoff`) |
| `make test` | runs the tests |

Both install what they need into `.venv` on first use. CI runs `.ci/run`, which installs the packages, builds the layout, runs `make test` and `signoff run signoff/lvds_tx.toml`, and prints `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench over the corners and mismatch |
| ngspice 45 | benches and tests |
| Magic | layout, with the kit's device generators |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| Python 3.11 | layout writer, bench post scripts, tests (pytest) |

The sign-off is `signoff run signoff/lvds_tx.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.
