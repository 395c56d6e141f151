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

.control
set num_threads=1
foreach level 1 0
  foreach start 0 1
    alterparam din_level=$level
    alterparam start_level=$start
    reset
    * a start from a rail slews the common-mode amplifier output over about 1.5 V, which takes up to 8.5 us
    tran 50n 10u
    meas tran vp avg v(outp) from=9.8u to=10u
    meas tran vn avg v(outn) from=9.8u to=10u
    meas tran vr avg v(xdut.rtop) from=9.8u to=10u
    meas tran vv avg v(vref) from=9.8u to=10u
    echo settled din $level start $start outp $&vp outn $&vn rtop $&vr vref $&vv
  end
end
.endc
.end
