fast to fine with vmon one fine lsb below the fine threshold: bo_n must stay asserted
.include blocks/huastep.spice

* code 183: fast threshold k = 23 (2.5875 V), fine threshold 2.5734 V, vmon 2.5594 V
.param codeword=183
.param threshold={183*0.0140625}
.param tpor=2u
* fast-mode ready at 34.16 us; the mode pin flips 11 us later
.param tready=34.157u
.param tflip={tready + 11u}
.param twrap={tready - 93.75n + 2u*ceil(11u/2u)}
* the fine window of five periods, then three fine decisions
.param tstop={twrap + 8*16u + 1u}
.csparam vddhalf={vdd/2}
.csparam tready={tready}
.csparam tflip={tflip}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 pwl(0 {vdd} {tflip} {vdd} {tflip+10n} 0)
vmonsrc vmon_ideal 0 {threshold - 0.0140625}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(fast) v(vdd)
.control
set num_threads=1
tran 10n $&tstop
meas tran readyup when v(ready)=$&vddhalf rise=1
* the fast cutoff must be released, or the run never reached fine mode
let tlate = tstop - 1u
meas tran fastend max v(fast) from=$&tlate to=$&tstop
let excess = v(vdd)/2 - v(bo_n)
let tfrom = readyup
meas tran least min excess from=$&tfrom to=$&tstop
let margin = 1000*least
if fastend > vddhalf
  echo "modechange_hold: still in fast mode at the end"
else
  echo "margin_mv = $&margin"
end
.endc
.end
