clock stopped and restarted at code 176: the clock-loss flag holds bo_n and reruns the hold
.include blocks/huastep.spice

* fastmode: 0 fine, 1 fast. stopcase 0: vmon below the threshold, the clock stopped low for 10 us;
* stopcase 1: vmon below, stopped high for 150 us; stopcase 2: vmon 100 mV above, stopped low for 10 us
.param modeval={fastmode}
.param codeword=176
.param threshold={176*0.0140625}
.param level={stopcase == 2 ? threshold + 0.1 : threshold - 2*0.0140625}
.param tpor=2u
* ready at 34.16 us (fast) or 114.16 us (fine); the clock runs n periods of 62.5 ns from 0
.param periods={fastmode == 1 ? 736 : 2240}
.param gap={stopcase == 1 ? 150u : 10u}
.param high={stopcase == 1 ? 1 : 0}
* the last edge, and the restart where the next edge would have come after the gap
.param tstop={high ? periods*62.5n : (periods - 1)*62.5n + 31.25n}
.param trestart={high ? periods*62.5n + 31.25n + gap : periods*62.5n + gap}
.param period={fastmode == 1 ? 2u : 16u}
.param tend={trestart + (fastmode == 1 ? 46u : 168u)}
.param decisions={fastmode == 1 ? 3 : 1}
.csparam vddval={vdd}
.csparam vddhalf={vdd/2}
.csparam high={high}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam trestart={trestart}
.csparam period={period}
.csparam tend={tend}
.csparam decisions={decisions}
.csparam above={stopcase == 2 ? 1 : 0}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {level}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe) v(lost) v(clk) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1
* the fixture's clock limited to a count of pulses, then the restart source in series with it;
* a clock that stops high is the same clock inverted, and restarts with a falling edge
if high = 1
  alter @vclk[pulse] = [ $&vddval 0 31.25n 1n 1n 30.25n 62.5n $&periods ]
  let swing = -vddval
else
  alter @vclk[pulse] = [ 0 $&vddval 0 1n 1n 30.25n 62.5n $&periods ]
  let swing = vddval
end
alter @vrestart[pulse] = [ 0 $&swing $&trestart 1n 1n 30.25n 62.5n ]
tran 10n $&tend
let ok = 1

* the clock as intended, and bo_n before the stop
meas tran tfirstready when v(ready)=$&vddhalf rise=1
meas tran tlastclock when v(clk)=$&vddhalf cross=last td=0 to=$&trestart
let tcheck = tstop - 4u
meas tran bobefore max v(bo_n) from=$&tcheck to=$&tstop
meas tran bobeforelow min v(bo_n) from=$&tcheck to=$&tstop
if abs(tlastclock - tstop) gt 2n
  echo "restart: the clock did not stop at tstop"
  let ok = 0
end
if tfirstready gt tcheck
  echo "restart: ready too late for the stop"
  let ok = 0
end
if above = 1
  if bobeforelow lt vddhalf
    echo "restart: bo_n not high before the stop"
    let ok = 0
  end
else
  if bobefore gt vddhalf
    echo "restart: bo_n not low before the stop"
    let ok = 0
  end
end

* the flag during the gap, ready dropped after the restart and back after the hold
meas tran tlost when v(lost)=$&vddhalf rise=1 td=$&tstop
meas tran readylow min v(ready) from=$&trestart to=$&tend
meas tran tready when v(ready)=$&vddhalf rise=1 td=$&trestart
let tmid = (tstop + trestart)/2
meas tran lostmid find v(lost) at=$&tmid
if lostmid lt vddhalf
  echo "restart: the clock-loss flag was not set during the gap"
  let ok = 0
end
if readylow gt vddhalf
  echo "restart: ready did not fall after the restart"
  let ok = 0
end

if above = 1
  * bo_n low within the detector's timeout, high again after the hold and the first decisions
  meas tran tlow when v(bo_n)=$&vddhalf fall=1 td=$&tstop
  meas tran trise when v(bo_n)=$&vddhalf rise=1 td=$&trestart
  let assert = (tlow - tstop)/1u
  let release = (trise - trestart)/1u
  if ok = 1
    echo "assert_us = $&assert"
    echo "release_us = $&release"
  end
else
  * bo_n never rises; the comparator's margin at the first decisions after ready returns, three fast
  * or one fine
  let tfrom = tstop
  meas tran boafter max v(bo_n) from=$&tfrom to=$&tend
  if boafter gt vddhalf
    echo "restart: bo_n rose after the stop"
    let ok = 0
  end
  meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&tready
  let least = 1
  let strobes = 0
  while strobes < decisions
    let tnow = tstrobe + strobes*period
    meas tran vdacnow find v(xdut.vdac) at=$&tnow
    meas tran vdivnow find v(xdut.vdiv) at=$&tnow
    let least = min(least, 3*(vdacnow - vdivnow))
    let strobes = strobes + 1
  end
  let margin = 1000*least
  if tstrobe + (decisions - 1)*period gt tend
    echo "restart: too few decisions after ready"
    let ok = 0
  end
  if ok = 1
    echo "margin_mv = $&margin"
    let lostdelay = (tlost - tstop)/1n
    echo "lost_ns = $&lostdelay"
  end
end
.endc
.end
