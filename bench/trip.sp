fast-mode trip point against a 2 mV/us falling ramp, resolved on a slower second pass
.include blocks/huastep.spice

.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param tpor=2u
.param tanchor=48u
.param tstop={tanchor + 150u}
.csparam vddhalf={vdd/2}
.csparam tstop={tstop}
.csparam tanchor={tanchor}
.csparam threshold={threshold}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
* vmon: threshold + 80 mV until the anchor, then falling at 2 mV/us (4 mV a decision)
vcoarse coarse 0 pwl(0 {threshold+0.08} {tanchor} {threshold+0.08} {tanchor+90u} {threshold-0.1})
* after the first fall the control section turns the ramp: up at 2 mV/us to vtop, then down at
* 0.25 mV/us (0.5 mV a decision) through the bracket that the first fall found
vturn turn 0 1
vstart start 0 0
vtop top 0 0
bvmon vmon_ideal 0 v = time < v(turn)*1e-3 ? v(coarse) :
+ min(v(start) + 2e3*(time - v(turn)*1e-3), v(top) - 250*(time - v(turn)*1e-3 - (v(top) - v(start))/2e3))
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(vmon) v(strobe)
.control
set num_threads=1
let ok = 1

* first pass: the 2 mV/us ramp to the first fall after the anchor
stop when time > $&tanchor
tran 10n $&tstop
delete all
let tcheck = tanchor - 4u
meas tran bohigh min v(bo_n) from=$&tcheck to=$&tanchor
let readymax = vecmax(v(ready))
if readymax lt vddhalf
  echo "trip: ready never rose"
  let ok = 0
else
  meas tran tready when v(ready)=$&vddhalf rise=1
  if tready gt tcheck
    echo "trip: ready too late for the anchor"
    let ok = 0
  end
end
if bohigh lt vddhalf
  echo "trip: bo_n not high before the ramp"
  let ok = 0
end
if ok = 1
  stop when v(bo_n) < $&vddhalf
  resume
  delete all
  let tfall = time[length(time) - 1]
  if tfall gt tstop - 100n
    echo "trip: no fall on the ramp"
    let ok = 0
  end
end
if ok = 1
  let tlook = tfall - 1.9u
  meas tran tlow when v(strobe)=$&vddhalf rise=1 td=$&tlook
  let thigh = tlow - 2u
  meas tran vlow find v(vmon) at=$&tlow
  meas tran vhigh find v(vmon) at=$&thigh
  let coarse = 1000*(vlow - threshold)
  if tlow gt tfall
    echo "trip: no strobe just before the first fall"
    let ok = 0
  end
end

* second pass: back up 3 mV past the last high decision (the slower ramp lags vdiv 1.6 mV less),
* wait for bo_n high, then the slow ramp to the next fall
if ok = 1
  let tturn = time[length(time) - 1]
  let vturnnow = v(vmon)[length(time) - 1]
  let turnms = tturn/1e-3
  let vtopnow = vhigh + 0.003
  alter vturn dc = $&turnms
  alter vstart dc = $&vturnnow
  alter vtop dc = $&vtopnow
  stop when v(bo_n) > $&vddhalf
  resume
  delete all
  let trise = time[length(time) - 1]
  if trise gt tstop - 100n
    echo "trip: bo_n not high again after the turn"
    let ok = 0
  end
end
if ok = 1
  stop when v(bo_n) < $&vddhalf
  resume
  delete all
  let tfall2 = time[length(time) - 1]
  if tfall2 gt tstop - 100n
    echo "trip: no fall on the slow ramp"
    let ok = 0
  end
end
if ok = 1
  let tlook = tfall2 - 1.9u
  meas tran tlow2 when v(strobe)=$&vddhalf rise=1 td=$&tlook
  let thigh2 = tlow2 - 2u
  meas tran vlow2 find v(vmon) at=$&tlow2
  meas tran vhigh2 find v(vmon) at=$&thigh2
  let peak = tturn + (vtopnow - vturnnow)/2e3
  if thigh2 lt peak
    echo "trip: the slow ramp tripped at its first decision, above the bracket"
    let ok = 0
  end
  if tlow2 gt tfall2
    echo "trip: no strobe just before the slow ramp's fall"
    let ok = 0
  end
end

* the trip lies between the last high and the first low decision of the slow ramp
if ok = 1
  let err = 1000*((vlow2 + vhigh2)/2 - threshold)
  let bracket = 1000*(vhigh2 - vlow2)
  echo "err_mv = $&err"
  echo "bracket_mv = $&bracket"
  echo "coarse_err_mv = $&coarse"
end
.endc
.end
