flag delay across a mode change: vmon falls 1 us after the wrap that starts the new mode
.include blocks/huastep.spice

* tofast = 1: fine to fast, code 176; tofast = 0: fast to fine, the same code
.param direction={tofast}
.param codeword=176
.param threshold={176*0.0140625}
.param tpor=2u
* first mode: ready at 114.16 us (fine) or 34.16 us (fast); the mode pin flips 11 us later
.param tready={direction > 0.5 ? 114.157u : 34.157u}
.param tflip={tready + 11u}
* the new mode starts at the first wrap after the flip; wraps lie half a clock before strobes
.param period={direction > 0.5 ? 16u : 2u}
.param twrap={tready - 93.75n + period*ceil(11u/period)}
.param tstep={twrap + 1u}
.param tstop={tstep + 20u}
.csparam vddhalf={vdd/2}
.csparam tflip={tflip}
.csparam tstep={tstep}
.csparam twrap={twrap}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 pwl(0 {(1-direction)*vdd} {tflip} {(1-direction)*vdd} {tflip+10n} {direction*vdd})
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.1} {tstep} {threshold+0.1} {tstep+10n} {threshold-0.1})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe)
.control
set num_threads=1
tran 10n $&tstop
let tcheck = tflip - 4u
meas tran highbefore min v(bo_n) from=$&tcheck to=$&tstep
meas tran fall when v(bo_n)=$&vddhalf fall=1 td=$&tstep
meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&twrap
let delay = (fall - tstep)/1u
let gap = tstrobe - twrap
if highbefore < vddhalf
  echo "modechange: bo_n not high before the step"
else
  if gap < 0 | gap > 100n
    echo "modechange: no strobe just after the assumed wrap"
  else
    echo "delay_us = $&delay"
  end
end
.endc
.end
