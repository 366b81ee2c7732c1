fine-mode power-up with vmon 1.5 LSB below the code-143 threshold, every node from 0 V
.include blocks/huastep.spice

.param modeval=0
.param codeword=143
.param threshold={143*0.0140625}
.param slope={1.62/20u}
.param tvdd={vdd/slope}
.param tvref={vref/slope}
* reset released at vdd = 1.5 V, delayed by a share of the fine period
.param share={phase}
.param tpor={1.5/slope + share*16u}
.param tstart={0.9/slope}
.param tstop={tpor + 180u}
.csparam tstart={tstart}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 {tvdd} {vdd})
vrefsrc vref_ideal 0 pwl(0 0 {tvref} {vref})
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold - 1.5*0.0140625}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(vdd) v(ready)
.control
set num_threads=1
tran 10n $&tstop uic
let excess = v(vdd)/2 - v(bo_n)
meas tran least min excess from=$&tstart to=$&tstop
meas tran tready when v(ready)=0.9 rise=1
let margin = 1000*least
echo "margin_mv = $&margin"
.endc
.end
