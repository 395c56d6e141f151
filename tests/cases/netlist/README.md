# Netlist cases

`hand_e0b57a6.spice` is `design/lvds_tx/lvds_tx.spice` of commit e0b57a6, the last hand-written schematic, taken with `git show e0b57a6:design/lvds_tx/lvds_tx.spice`.

`sizes_first.json` is the size table as it was first committed, in the same commit as the template. It was written from that schematic by a one-off conversion that is not kept. `tests/test_netlist_writer.py` renders it with the template and compares every instance line with the schematic above.
