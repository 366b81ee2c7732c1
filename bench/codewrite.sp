fast mode, code 159 -> 160 written across the synchroniser's three sampling edges with skewed bits
.include blocks/huastep.spice

* skew = 1: bit 5 rises 2.5 ns before the clock edge, bits 4..0 fall 1.5 ns after it, vmon 150 mV above
* the k = 20 threshold and bo_n high; a blend loads 191 (k = 24, a false brown-out).
* skew = -1: bits 4..0 fall first, vmon 150 mV below the k = 20 threshold and bo_n asserted;
* a blend loads 128 (k = 16, a false release). both codes round to fast k = 20.
.param skew=1
.param modeval=1
.param codeword=159
.param threshold={20*0.1125}
.param tpor=2u
* fast-mode ready at 34.16 us; wraps at 2.0625 us + n * 2 us, on the clock's rising edge
.param tready=34.157u
.param twrap=40.0625u
* a write every six periods, across the edge 3, 2, then 1 clocks before a wrap;
* 159 returns 8.5 us after each wrap, between the synchroniser's samples
.param cycle=12u
.param writes=3
.param tback=8.5u
.param tstop={twrap + (writes - 1)*cycle + 9u}
.csparam vddval={vdd}
.csparam vddhalf={vdd/2}
.csparam skew={skew}
.csparam tready={tready}
.csparam twrap={twrap}
.csparam cycle={cycle}
.csparam writes={writes}
.csparam tback={tback}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold + skew*0.15}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe) v(code5) v(code0) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1

* code pins, 1 ns edges like the clock
* every time is a whole number of 0.1 ns under 100 us, so the six digits of $& keep it exact
set rise5 = ( 0 0 )
set fall40 = ( 0 $&vddval )
let w = 0
while w lt writes
  let wrap = twrap + w*cycle
  let edge = wrap - (3 - w)*62.5n
  let t5 = edge + 1.5n
  let t40 = edge - 2.5n
  if skew > 0
    let t5 = edge - 2.5n
    let t40 = edge + 1.5n
  end
  let t5end = t5 + 1n
  let t40end = t40 + 1n
  let tbackstart = wrap + tback
  let tbackend = tbackstart + 1n
  set rise5 = ( $rise5 $&t5 0 $&t5end $&vddval $&tbackstart $&vddval $&tbackend 0 )
  set fall40 = ( $fall40 $&t40 $&vddval $&t40end 0 $&tbackstart 0 $&tbackend $&vddval )
  let w = w + 1
end
alter @vcode5[pwl] = [ $rise5 ]
alter @vcode4[pwl] = [ $fall40 ]
alter @vcode3[pwl] = [ $fall40 ]
alter @vcode2[pwl] = [ $fall40 ]
alter @vcode1[pwl] = [ $fall40 ]
alter @vcode0[pwl] = [ $fall40 ]
tran 10n $&tstop

* ready and two decisions, then bo_n on its side up to the end
meas tran tready when v(ready)=$&vddhalf rise=1
let tcheck = tready + 4.1u
meas tran bohigh min v(bo_n) from=$&tcheck to=$&tstop
meas tran bolow max v(bo_n) from=$&tcheck to=$&tstop
let ok = 1
if tcheck > twrap - 3*62.5n - 1u
  echo "codewrite: ready too late for the first write"
  let ok = 0
end
if skew > 0 & bohigh < vddhalf
  echo "codewrite: bo_n not high throughout"
  let ok = 0
end
if skew < 0 & bolow > vddhalf
  echo "codewrite: bo_n not asserted throughout"
  let ok = 0
end

* each write: bits either side of the edge, the edge a whole number of clocks before a wrap,
* then the comparator input at the strobe after the write and four more, referred to vmon
let least = 1
let w = 0
while w lt writes
  let wrap = twrap + w*cycle
  let edge = wrap - (3 - w)*62.5n
  let twrite = edge - 10n
  meas tran t5mid when v(code5)=$&vddhalf cross=1 td=$&twrite
  meas tran t0mid when v(code0)=$&vddhalf cross=1 td=$&twrite
  meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&twrite
  let tlook = tstrobe + 7.9u
  meas tran tlast when v(strobe)=$&vddhalf rise=1 td=$&tlook
  let clocks = 3 - w
  if (t5mid - edge - 0.5n)*(t0mid - edge - 0.5n) > 0
    echo "codewrite: the bits do not straddle the edge $&clocks clocks before the wrap"
    let ok = 0
  end
  let gap = tstrobe - wrap
  if gap < 25n | gap > 40n
    echo "codewrite: the write $&clocks clocks before a wrap is not there"
    let ok = 0
  end
  if abs(tlast - tstrobe - 8u) > 20n
    echo "codewrite: no strobe 8 us after the write's"
    let ok = 0
  end
  let strobes = 0
  while strobes lt 5
    let tnow = tstrobe + strobes*2u
    meas tran vdacnow find v(xdut.vdac) at=$&tnow
    meas tran vdivnow find v(xdut.vdiv) at=$&tnow
    let least = min(least, 3*skew*(vdivnow - vdacnow))
    let strobes = strobes + 1
  end
  let w = w + 1
end
let margin = 1000*least
if ok = 1
  echo "margin_mv = $&margin"
end
.endc
.end
