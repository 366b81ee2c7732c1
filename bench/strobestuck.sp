fast-mode flag after the strobe sticks with the clock running, code 22: the strobe watchdog
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param tpor=2u
* fast periods start on 34.0625 us + n * 2 us for this clock and reset, the strobe high from 31.25 to 93.75 ns in
* stuck = 0: the strobe held low from 1 us into the sixth period; stuck = 1: held high from 20 ns after it rises
.param tstuck={stuck == 0 ? 45.09375u : 44.11375u}
.param tend={tstuck + 150u}
.csparam vddhalf={vdd/2}
.csparam stuck={stuck}
.csparam tstuck={tstuck}
.csparam tend={tend}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
* vmon: 100 mV above the threshold, 100 mV below from 1 us after the strobe sticks
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.1} {tstuck+1u} {threshold+0.1} {tstuck+1.01u} {threshold-0.1})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

* a bench switch holds the strobe wire at a rail against its 1 kohm driver, as a stuck modulator output would
vstuckrail stuckrail 0 {stuck*vdd}
vstuckon stuckon 0 pwl(0 0 {tstuck} 0 {tstuck+1n} 1)
sstuck strobe stuckrail stuckon 0 stuckswitch
.model stuckswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(bo_n) v(ready) v(strobe) v(vmon) v(lost)
.control
set num_threads=1
tran 10n $&tend
meas tran tready when v(ready)=$&vddhalf rise=1
let tcheck = tstuck - 4u
meas tran bohigh min v(bo_n) from=$&tcheck to=$&tstuck
let tlate = tstuck + 10n
meas tran strobemin min v(strobe) from=$&tlate to=$&tend
meas tran strobemax max v(strobe) from=$&tlate to=$&tend
meas tran lostmax max v(lost) from=$&tcheck to=$&tend
meas tran tfall when v(bo_n)=$&vddhalf fall=1 td=$&tstuck
let delay = (tfall - tstuck)/1u
let ok = 1
if tready + 4u > tcheck
  echo "strobestuck: ready too late for the check"
  let ok = 0
end
if bohigh lt vddhalf
  echo "strobestuck: bo_n not high before the strobe sticks"
  let ok = 0
end
if stuck = 0
  if strobemax gt 0.1
    echo "strobestuck: the strobe moved after it stuck low"
    let ok = 0
  end
else
  if strobemin lt 1.8*vddhalf
    echo "strobestuck: the strobe moved after it stuck high"
    let ok = 0
  end
end
if lostmax gt vddhalf
  echo "strobestuck: the clock-loss flag rose with the clock running"
  let ok = 0
end
if ok = 1
  echo "delay_us = $&delay"
end
.endc
.end
