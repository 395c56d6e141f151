lvds_tx eye, PRBS7 at 600 Mb/s into 100 ohm and 2 pF a side

* latency: from the source clock edge of a bit to the zero crossing of OUTP - OUTN, as the extracted
* netlist has it at tt (its crossings lie within 40 ps of it at 400 and 600 Mb/s). step: against 10 ps
* at 400 Mb/s, 100 ps moved eye_height by 0.04 mV, eye_width by 2.7 ps and vos_pp by -3.1 mV (tt).
.param bit=1.6667n lead=8 latency=1.2n step=100p din_level=1
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.25
xdut vdd vss din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.include $ROOT/benches/nodeset.inc
.include $ROOT/benches/eye.inc
.end
