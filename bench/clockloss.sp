clock-loss detector: the core's clock stopped low or high, restarted, and lost cleared by ready
.include blocks/core.spice

.param per=62.5n
* 20 us of clock before the stop; each run's duty lengthens the phase that it stops in
.param nrun=320
.param duty={stop == 0 ? 0.4 : 0.6}
.param thigh={duty*per - 1n}
.param polarity={1 - 2*stop}
* end of the last edge: the fall of the last pulse (stop = 0) or one more rise (stop = 1)
.param tstop={stop == 0 ? (nrun - 1)*per + duty*per + 1n : nrun*per + 1n}
* the modulator sees lost a few clocks after the restart and drops ready
.param trestart={tstop + 2u}
.param tdrop={trestart + 4*per}
.param trise={tdrop + 2u}
.param tend={trise + 1u}
.csparam vddval={vdd}
.csparam vddhalf={vdd/2}
.csparam stop={stop}
.csparam tstop={tstop}
.csparam trestart={trestart}
.csparam tdrop={tdrop}
.csparam trise={trise}
.csparam tend={tend}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* vdiv 50 mV above vdac, so dec is 1 and bo_n follows ready and lost alone
vdivsrc divx 0 0.65
rdiv divx vdiv 266.7k
vdacsrc dacx 0 0.6
rdac dacx vdac 100
* the strobe runs on through the stop, so the watchdog stays alive
vstb stbx 0 pulse(0 {vdd} 2u 1n 1n 61.5n 2u)
rstb stbx strobe 1k
vpor por_n 0 {vdd}

* clock: nrun pulses, then held at the stop level, restarted at 50 % duty
vclk1 clk1 0 pulse(0 {vdd} 0 1n 1n {thigh} {per} {nrun})
vclk2 clk2 clk1 pwl(0 0 {nrun*per} 0 {nrun*per + 1n} {stop*vdd})
vclk3 clkx clk2 pulse(0 {polarity*vdd} {trestart} 1n 1n 30.25n {per})
rclk clkx clk 1k

* ready: high from 1 us, dropped after the restart, high again 2 us later
vrdy readyx 0 pwl(0 0 1u 0 {1u + 1n} {vdd} {tdrop} {vdd} {tdrop + 1n} 0 {trise} 0 {trise + 1n} {vdd})
rrdy readyx ready 1k

xcore vdiv vref 0 0 strobe ready por_n bo_n dec vdac clk lost vdd 0 core
cbo bo_n 0 50f
* the modulator's input and the wire to it
clost lost 0 10f

.save v(clk) v(ready) v(lost) v(bo_n) v(xcore.xclockloss.low_timer) v(xcore.xclockloss.high_timer)
.control
set num_threads=1
tran 0.1n $&tend 0 2n
let ok = 1

* clock running
meas tran lostrun max v(lost) from=1.5u to=$&tstop
meas tran borun min v(bo_n) from=2.5u to=$&tstop
meas tran lowrun min v(xcore.xclockloss.low_timer) from=1.5u to=$&tstop
meas tran highrun min v(xcore.xclockloss.high_timer) from=1.5u to=$&tstop
if lostrun gt 0.1*vddval
  echo "clockloss: lost set with the clock running"
  let ok = 0
end
if borun lt 0.9*vddval
  echo "clockloss: bo_n not high with the clock running"
  let ok = 0
end

* stop: measured only once found, since a failed measure voids the run
let tto = tstop + 1n
meas tran tlast when v(clk)=$&vddhalf cross=last from=0 to=$&tto
meas tran lostset find v(lost) at=$&trestart
let timeout = 0
if lostset lt 0.9*vddval
  echo "clockloss: lost not set before the restart"
  let ok = 0
else
  meas tran tset when v(lost)=$&vddhalf rise=1 td=$&tstop
  let timeout = (tset - tlast)/1n
  * margin: the least timer level with the clock running, above the level at which lost set
  meas tran lowset find v(xcore.xclockloss.low_timer) at=$&tset
  meas tran highset find v(xcore.xclockloss.high_timer) at=$&tset
  let margin = min(lowrun, highrun) - lowset
  if stop = 1
    let margin = min(lowrun, highrun) - highset
  end
  let tlow = tset + 5n
  meas tran boset max v(bo_n) from=$&tlow to=$&tdrop
  if boset gt 0.1*vddval
    echo "clockloss: bo_n not held low by lost"
    let ok = 0
  end
end

* restart with ready high: lost stays set
meas tran lostheld min v(lost) from=$&trestart to=$&tdrop
if lostheld lt 0.9*vddval
  echo "clockloss: lost cleared while ready was high"
  let ok = 0
end

* ready low: lost clears, bo_n stays low
meas tran tready when v(ready)=$&vddhalf fall=1 td=$&tdrop
let tlimit = tready + 100n
meas tran lostcleared find v(lost) at=$&tlimit
let clear = 0
if lostcleared gt 0.1*vddval
  echo "clockloss: lost did not clear within 100 ns of ready falling"
  let ok = 0
else
  meas tran tclear when v(lost)=$&vddhalf fall=1 td=$&tdrop
  let clear = (tclear - tready)/1n
end
meas tran boglitch max v(bo_n) from=$&tdrop to=$&trise
if boglitch gt 0.1*vddval
  echo "clockloss: bo_n rose while ready was low"
  let ok = 0
end

* ready high again: bo_n follows the decision
let tlook = tend - 10n
meas tran boend find v(bo_n) at=$&tlook
meas tran lostend max v(lost) from=$&trise to=$&tend
if boend lt 0.9*vddval
  echo "clockloss: bo_n not high once ready rose again"
  let ok = 0
end
if lostend gt 0.1*vddval
  echo "clockloss: lost set again after the restart"
  let ok = 0
end

if ok = 1
  echo "timeout_ns = $&timeout"
  echo "clear_ns = $&clear"
  echo "run_margin_v = $&margin"
end
.endc
.end
