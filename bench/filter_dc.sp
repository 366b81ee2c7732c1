ddpm dac level at the strobe against code / 2^N x vref
.include blocks/huastep.spice

* fast codes below 32 run in fast mode as CODE = 8k; larger codes run in fine mode
.param modeval={code < 32 ? 1 : 0}
.param codeword={code < 32 ? 8*code : code}
.param ideal={code < 32 ? code/32*vref : code/256*vref}
.param tpor=2u
.param tstop={code < 32 ? 42u : 134u}
.csparam vddhalf={vdd/2}
.csparam ideal={ideal}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {3*ideal + 0.1}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(xdut.vdac) v(ready) v(strobe)
.control
set num_threads=1
tran 10n $&tstop
meas tran tready when v(ready)=$&vddhalf rise=1
* the first strobe after ready, sampled 1 ns after it rises
meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&tready
let tsample = tstrobe + 1n
meas tran vdac find v(xdut.vdac) at=$&tsample
let error = 3000*(vdac - ideal)
echo "error_mv = $&error"
.endc
.end
