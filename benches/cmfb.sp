lvds_tx common-mode loop, response to a common-mode current step in each logic state

.param din_level=1
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.25
vdin din 0 {din_level*vdd}
xdut vdd vss din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p

* equal steps into both outputs, small enough to keep the amplifier input pair linear
istepp 0 injectp pwl(0 0 200n 0 201n 10u)
istepn 0 injectn pwl(0 0 200n 0 201n 10u)
* current probes, read by the post script
vsensep injectp outp 0
vsensen injectn outn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam din_level=$level
  reset
  * 2 ns steps give a phase margin within 0.02 degrees of 1 ns steps (tt, extracted)
  tran 2n 3u
  let cm = (v(outp) + v(outn)) / 2
  let drive = (i(vsensep) + i(vsensen)) / 2
  wrdata cmfb_din$level cm drive
  echo response din $level file cmfb_din$level
end
.endc
.end
