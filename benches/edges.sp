lvds_tx differential edges, 1010 at 100 Mb/s into 100 ohm and 2 pF a side

.param din_level=1
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.25
vdin din 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
xdut vdd vss din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.include $ROOT/benches/nodeset.inc
* the settled levels of the common-mode loop and the bridge, as the schematic has them at tt
.nodeset v(xdut.mcg)=1.77 v(xdut.ccz)=1.77 v(xdut.vcm)=1.25 v(xdut.ptop)={vdd-0.92} v(xdut.nbot)=0.98
+ v(xdut.cd1)={vdd-1.27} v(xdut.as1)=0.38 v(xdut.as2)=0.38

.control
set num_threads=1
* 25 ps steps give edges within 0.4 ps of 10 ps steps (tt, extracted) in a third of the time
tran 5p 80n 0 25p
let diff = v(outp) - v(outn)
let levels = vector(8)

* settled levels over the last 2 ns of bits 3 to 7
* clear each vector first, because a failed measure leaves the one from the previous pass in place
foreach bit 3 4 5 6 7
  let stop = ($bit + 1) * 10n
  let start = stop - 2n
  unlet level
  meas tran level avg diff from=$&start to=$&stop
  let din = 1 - $bit % 2
  echo settled bit $bit din $&din diff $&level
  let levels[$bit] = level
end

* 20 and 80% crossings of the edges that open bits 4 to 7
foreach bit 4 5 6 7
  let before = levels[$bit - 1]
  let after = levels[$bit]
  let edge = $bit * 10n
  let l20 = before + 0.2 * (after - before)
  let l80 = before + 0.8 * (after - before)
  if $bit % 2 = 0
    set kind = rise
  else
    set kind = fall
  end
  * skip the crossings of a stuck output, which has none to find and is rejected by the post script
  if abs(after - before) > 0.05
    unlet t20 t80
    meas tran t20 when diff=$&l20 td=$&edge cross=1
    meas tran t80 when diff=$&l80 td=$&edge cross=1
    echo edge bit $bit $kind t20 $&t20 t80 $&t80
  else
    echo edge bit $bit $kind t20 none t80 none
  end
end
.endc
.end
