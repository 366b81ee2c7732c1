fast-mode flag delay after a 200 mV step of vmon, code 22
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param tpor=2u
* strobes fall on 34.094 us + n * 2 us for this clock and reset; the deck checks it
.param tafter={48.094u + 0.1u}
.param tbefore={60.094u - 0.1u}
.param tstop=64u
.csparam vddhalf={vdd/2}
.csparam tafter={tafter}
.csparam tbefore={tbefore}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
* vmon: 100 mV above, a step below just after a strobe, back above, a step below just before a strobe
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.1} {tafter} {threshold+0.1} {tafter+10n} {threshold-0.1}
+ 53u {threshold-0.1} {53u+10n} {threshold+0.1} {tbefore} {threshold+0.1} {tbefore+10n} {threshold-0.1})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe) v(vmon) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1
tran 10n $&tstop
meas tran tready when v(ready)=$&vddhalf rise=1
let tcheck = tafter - 4u
meas tran highafter min v(bo_n) from=$&tcheck to=$&tafter
let tcheck = tbefore - 2u
meas tran highbefore min v(bo_n) from=$&tcheck to=$&tbefore
let tlook = tafter - 0.5u
meas tran strobeafter when v(strobe)=$&vddhalf rise=1 td=$&tlook
let tlook = tbefore - 0.5u
meas tran strobebefore when v(strobe)=$&vddhalf rise=1 td=$&tlook
meas tran fallafter when v(bo_n)=$&vddhalf fall=1 td=$&tafter
meas tran fallbefore when v(bo_n)=$&vddhalf fall=1 td=$&tbefore
let delayafter = (fallafter - tafter)/1u
let delaybefore = (fallbefore - tbefore)/1u
let gapafter = tafter - strobeafter
let gapbefore = strobebefore - tbefore
let ok = 1
if tready + 4u > tafter - 4u
  echo "step: ready too late for the first step"
  let ok = 0
end
if highafter < vddhalf
  echo "step: bo_n not high before the first step"
  let ok = 0
end
if highbefore < vddhalf
  echo "step: bo_n not high again before the second step"
  let ok = 0
end
if gapafter < 0 | gapafter > 0.2u
  echo "step: the first step is not just after a strobe"
  let ok = 0
end
if gapbefore < 0 | gapbefore > 0.2u
  echo "step: the second step is not just before a strobe"
  let ok = 0
end
if ok = 1
  if delayafter > delaybefore
    let delay = delayafter
  else
    let delay = delaybefore
  end
  echo "delay_us = $&delay"
end
* waveforms for the datasheet, 641 points from 44 us, half a clock apart
* interpolate() cannot read a plot-qualified v() of a subcircuit node, so copy first
let wave_vmon = v(vmon)
let wave_strobe = v(strobe)
let wave_bo_n = v(bo_n)
let wave_vdac = v(xdut.vdac)
let wave_vdiv = v(xdut.vdiv)
set wavesource = $curplot
setplot new
let time = 44u + 31.25n*vector(641)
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
