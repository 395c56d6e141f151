lvds_tx dc levels, each state settled from both starts

.param din_level=1 start_level=0
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.25
vdin din 0 {din_level*vdd}
xdut vdd vss din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.ic v(outp)={start_level*vdd} v(outn)={start_level*vdd}
* gear, because with 200 ns steps the trapezoidal rule left a start from VDD 1.35 mV off its
* level at sf, 3.0 V, -40 C, against 0.07 mV with gear; gear at 200 ns costs 30% less than trap at 100 ns
.option method=gear
.include $ROOT/benches/nodeset.inc
* the nets that the start drives far from their settled levels, as the schematic has them at tt
.nodeset v(xdut.mcg)={start_level*vdd+(1-start_level)*0.81} v(xdut.ccz)={start_level*vdd+(1-start_level)*0.81}
+ v(xdut.vcm)={start_level*vdd} v(xdut.as1)={0.04+start_level*1.86} v(xdut.as2)={0.37+start_level*0.63}
+ v(xdut.ptop)={vdd-0.46*(1-start_level)} v(xdut.nbot)={start_level*1.77} v(xdut.cd1)={vdd-0.53-0.86*start_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1 0
  foreach start 0 1
    alterparam din_level=$level
    alterparam start_level=$start
    reset
    * the slowest start settles within 1 mV after about 3.5 us, and the settle row reads up to 6.8 us
    tran 200n 7u
    meas tran vp avg v(outp) from=6.8u to=7u
    meas tran vn avg v(outn) from=6.8u to=7u
    meas tran vr avg v(xdut.rtop) from=6.8u to=7u
    meas tran vv avg v(vref) from=6.8u to=7u
    echo settled din $level start $start outp $&vp outn $&vn rtop $&vr vref $&vv
    let vod = v(outp) - v(outn)
    let vos = (v(outp) + v(outn)) / 2
    * the braces end the variable name, which would otherwise run on into the underscore
    wrdata dc_din{$level}_start$start vod vos
    echo waveform din $level start $start file dc_din{$level}_start$start
  end
end
.endc
.end
