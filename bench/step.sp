fast-mode flag delay after a 200 mV step of vmon, code 22, worst over the step's lead before a strobe
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param tpor=2u
* strobes rise at 34.094 us + n * 2 us for this clock and reset; the deck checks each one it uses
.param tfirst=44.094u
* a step every five periods, its lead growing by 0.1 us from 0.05 us, so the leads cover a whole period
* and vdiv settles for at least 5.9 us (five time constants at ss_cold) before each step
.param steps=20
.param leadfirst=0.05u
.param leadstep=0.1u
.param cycle=10u
* vmon returns 0.1 us after the second strobe that follows a step, when the flag must have fallen
.param uplag=2.1u
.param tstop={tfirst + (steps - 1)*cycle + uplag + 0.1u}
.csparam vddhalf={vdd/2}
.csparam threshold={threshold}
.csparam tfirst={tfirst}
.csparam steps={steps}
.csparam leadfirst={leadfirst}
.csparam leadstep={leadstep}
.csparam cycle={cycle}
.csparam uplag={uplag}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.1})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe) v(vmon) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1

* vmon steps, 10 ns edges
* every time is a whole number of ns under 1 ms, so the six digits of $& keep it exact
let high = threshold + 0.1
let low = threshold - 0.1
set points = ( 0 $&high )
let k = 0
while k lt steps
  let tstrobe = tfirst + k*cycle
  let tdown = tstrobe - leadfirst - k*leadstep
  let tdownend = tdown + 10n
  let tup = tstrobe + uplag
  let tupend = tup + 10n
  set points = ( $points $&tdown $&high $&tdownend $&low $&tup $&low $&tupend $&high )
  let k = k + 1
end
alter @vmonsrc[pwl] = [ $points ]
tran 10n $&tstop

meas tran tready when v(ready)=$&vddhalf rise=1
let ok = 1
if tready + 4u > tfirst - leadfirst - 4u
  echo "step: ready too late for the first step"
  let ok = 0
end

* each step: flag high before it, the strobe where intended, the fall before vmon returns
let leads = vector(steps)
let delays = vector(steps)
let k = 0
while k lt steps
  let tstrobe = tfirst + k*cycle
  let tdown = tstrobe - leadfirst - k*leadstep
  let tup = tstrobe + uplag
  let tcheck = tdown - 2.2u
  if k = 0
    let tcheck = tdown - 4u
  end
  meas tran bohigh min v(bo_n) from=$&tcheck to=$&tdown
  let strobenext = 0
  meas tran strobenext when v(strobe)=$&vddhalf rise=1 td=$&tdown
  let fall = 0
  meas tran fall when v(bo_n)=$&vddhalf fall=1 td=$&tdown
  let leads[k] = (strobenext - tdown)/1u
  let delays[k] = (fall - tdown)/1u
  let leadnow = leads[k]
  let delaynow = delays[k]
  echo "step $&k: lead $&leadnow us, delay $&delaynow us"
  if bohigh < vddhalf
    echo "step: bo_n not high before step $&k"
    let ok = 0
  end
  if abs(strobenext - tstrobe) > 20n
    let leadwanted = (leadfirst + k*leadstep)/1u
    echo "step: step $&k is not $&leadwanted us before a strobe"
    let ok = 0
  end
  if fall < tdown | fall > tup
    echo "step: no fall after step $&k before vmon returns"
    let ok = 0
  end
  let k = k + 1
end

* worst lead, and the step after it for the datasheet
let worst = 0
let k = 0
while k lt steps
  if delays[k] > delays[worst]
    let worst = k
  end
  let k = k + 1
end
let neighbour = worst + 1
if worst = steps - 1
  let neighbour = worst - 1
end
let delay = delays[worst]
let worstlead = leads[worst]
let neighbourdelay = delays[neighbour]
let neighbourlead = leads[neighbour]
if ok = 1
  echo "delay_us = $&delay"
  echo "worst_lead_us = $&worstlead"
  echo "neighbour_lead_us = $&neighbourlead"
  echo "neighbour_delay_us = $&neighbourdelay"
end

* waveforms for the datasheet: 641 points half a clock apart, from 2 us before the worst step
* interpolate() cannot read a plot-qualified v() of a subcircuit node, so copy first
let tworst = tfirst + worst*cycle - leadfirst - worst*leadstep
let twave = 31.25n*floor((tworst - 2u)/31.25n)
if twave + 20u > tstop
  let twave = 31.25n*floor((tstop - 20u)/31.25n)
end
let wave_vmon = v(vmon)
let wave_strobe = v(strobe)
let wave_bo_n = v(bo_n)
let wave_vdac = v(xdut.vdac)
let wave_vdiv = v(xdut.vdiv)
set wavesource = $curplot
setplot new
let time = {$wavesource}.twave + 31.25n*vector(641)
setscale time
let vmon = interpolate({$wavesource}.wave_vmon)
let strobe = interpolate({$wavesource}.wave_strobe)
let bo_n = interpolate({$wavesource}.wave_bo_n)
let vdac = interpolate({$wavesource}.wave_vdac)
let vdiv = interpolate({$wavesource}.wave_vdiv)
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vmon strobe bo_n vdac vdiv
setplot $wavesource
.endc
.end
