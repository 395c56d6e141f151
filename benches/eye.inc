* PRBS7 from the operating point of its first bit and the bit checker, shared by the eye benches,
* which set bit, lead, latency and step

.csparam bit={bit}
.csparam lead={lead}
.csparam latency={latency}
.csparam step={step}
.csparam stop={(lead + 128) * bit + latency}

* digital clocks, because the edges of analog ones cost two breakpoints each and more than a third
* of the time points. The source sends bit k from (k - 1/2) bit on, bit 0 from the operating point.
vcontrol control 0 0.5
aclock control clock source_clock
.model source_clock d_osc(cntl_array=[0 1] freq_array=[{1 / bit} {1 / bit}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
xsource clock din prbs7_source vhigh={vdd} edge=100p

* the checker samples bit k at k bit + latency, half a bit after it reaches the outputs, and counts
* the bits from lead to lead + 126. Its clock starts a quarter bit before the sample of bit 0, so
* that a latency a whole bit off slips every comparison by one bit.
asample control sclk sample_clock
.model sample_clock d_osc(cntl_array=[0 1] freq_array=[{1 / bit} {1 / bit}] duty_cycle=0.5
+ init_phase={360 * (0.5 - latency / bit - floor(0.5 - latency / bit))} rise_delay=1p fall_delay=1p)
vstart start 0 pwl(0 0 {latency - bit / 4} 0 {latency - bit / 4 + 20p} 1)
vwindow window 0 pwl(0 0 {(lead + 0.25) * bit + latency} 0 {(lead + 0.25) * bit + latency + 20p} 1
+ {(lead + 126.75) * bit + latency} 1 {(lead + 126.75) * bit + latency + 20p} 0)
xcheck outp outn sclk start window e0 e1 e2 e3 e4 e5 e6 e7 c0 c1 c2 c3 c4 c5 c6 c7 prbs7_check
.include $ROOT/benches/prbs7.inc

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present; the other benches keep 7
set xtrtol=7
save v(outp) v(outn) v(din) v(xdut.nbot) i(vdd) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
tran 10p $&stop 0 $&step
write eye.raw v(outp) v(outn) v(din) v(xdut.nbot) i(vdd)
echo eye bit $&bit lead $&lead latency $&latency raw eye.raw
let last = length(time) - 1
foreach counter e c
  let b0 = v({$counter}0)[last]
  let b1 = v({$counter}1)[last]
  let b2 = v({$counter}2)[last]
  let b3 = v({$counter}3)[last]
  let b4 = v({$counter}4)[last]
  let b5 = v({$counter}5)[last]
  let b6 = v({$counter}6)[last]
  let b7 = v({$counter}7)[last]
  echo counter $counter $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7
end
.endc
