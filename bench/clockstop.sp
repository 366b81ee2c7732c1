fast-mode flag after the clock stops, code 22: the strobe watchdog
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param tpor=2u
* fast periods start on 34.0625 us + n * 2 us for this clock and reset, the strobe rising 31.25 ns in
* stop = 0: held low from the falling edge in slot 16 of the sixth period (strobe low)
* stop = 1: held high from the rising edge of that slot (strobe low)
* stop = 2: held high from the rising edge of slot 1 of that period, with the strobe stuck high
.param tstop={stop == 0 ? 45.09375u : (stop == 1 ? 45.0625u : 44.125u)}
.param pulses={stop == 0 ? 722 : (stop == 1 ? 721 : 706)}
.param tend={tstop + 150u}
.csparam vddval={vdd}
.csparam vddhalf={vdd/2}
.csparam stop={stop}
.csparam pulses={pulses}
.csparam tstop={tstop}
.csparam tend={tend}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
* vmon: 100 mV above the threshold, 100 mV below from 1 us after the clock stops
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.1} {tstop+1u} {threshold+0.1} {tstop+1.01u} {threshold-0.1})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

* the clock-loss detector asserts bo_n within a microsecond; the watchdog is timed on its own output,
* named as in the extracted core
.save v(bo_n) v(ready) v(strobe) v(clk) v(vmon) v(xdut.xcore.xlatch_alive)
.control
set num_threads=1
* the fixture's clock, limited to a count of pulses; stops 1 and 2 invert it to end high
if stop = 0
  alter @vclk[pulse] = [ 0 $&vddval 0 1n 1n 30.25n 62.5n $&pulses ]
else
  alter @vclk[pulse] = [ $&vddval 0 31.25n 1n 1n 30.25n 62.5n $&pulses ]
end
tran 10n $&tend
meas tran tready when v(ready)=$&vddhalf rise=1
let tcheck = tstop - 4u
meas tran bohigh min v(bo_n) from=$&tcheck to=$&tstop
meas tran tlastclock when v(clk)=$&vddhalf cross=last
meas tran strobeend find v(strobe) at=$&tend
let tlost = tstop + 1u
meas tran bolost max v(bo_n) from=$&tlost to=$&tend
meas tran tfall when v(xdut.xcore.xlatch_alive)=$&vddhalf fall=1 td=$&tstop
let delay = (tfall - tstop)/1u
let ok = 1
if tready + 4u > tcheck
  echo "clockstop: ready too late for the check"
  let ok = 0
end
if bohigh < vddhalf
  echo "clockstop: bo_n not high before the clock stops"
  let ok = 0
end
if bolost gt 0.1*vddval
  echo "clockstop: bo_n not held low from 1 us after the stop"
  let ok = 0
end
if abs(tlastclock - tstop) > 2n
  echo "clockstop: the clock did not stop at tstop"
  let ok = 0
end
let strobehigh = strobeend gt vddhalf
let stuckhigh = stop gt 1.5
if abs(strobehigh - stuckhigh) > 0.5
  echo "clockstop: the strobe is not in the state that this stop means"
  let ok = 0
end
if ok = 1
  echo "delay_us = $&delay"
end
.endc
.end
