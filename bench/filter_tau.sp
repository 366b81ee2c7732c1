ddpm driver and filter in the drawn core: time constants, driver edges, transmission-gate step, path resistance
.include blocks/core.spice

.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}

* stream sources, chosen by vsel: 0 steps, 1 alternating slots, 2 held high
* steps: one 100 ns pulse for the edges, high from 1 us to 41 us
vsteps steps 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 1u 0 1.0001u {vdd} 41u {vdd} 41.0001u 0)
* slots: fast code 29, the highest level, low in slots 0, 8 and 24 of each 2 us period
* slot 0 is centred on 41 us, where the cutoff opens
vslots slots 0 pwl(0 0 968.75n 0 1031.25n 0 1031.35n {vdd} 1468.75n {vdd} 1468.85n 0 1531.25n 0
+ 1531.35n {vdd} 2468.75n {vdd} 2468.85n 0 2531.25n 0 2531.35n {vdd} 2968.65n {vdd} 2968.75n 0) r=968.75n
vsel sel 0 0
bstream streamx 0 v = v(sel) > 1.5 ? {vdd} : (v(sel) > 0.5 ? v(slots) : v(steps))
rstream streamx stream 1k

* fast cutoff until 41 us, then the fine cutoff
vfast fastx 0 pwl(0 {vdd} 41u {vdd} 41.0001u 0)
rfast fastx fast 1k

* vdiv from the divider's thevenin resistance; test current into vdac for the path resistance
vdivsrc divx 0 0.6
rdiv divx vdiv 266.7k
itest 0 vdac 0

xcore vdiv vref stream fast 0 0 vdd bo_n dec vdac 0 lost vdd 0 core

.save v(xcore.dds) v(xcore.xfilter_mid) v(vdac) v(vref) v(stream) i(vrefsrc)
.control
set num_threads=1

* driver edges into the filter
tran 0.02n 300n
meas tran vrefnow find v(vref) at=150n
let lo = 0.1*vrefnow
let hi = 0.9*vrefnow
meas tran trise10 when v(xcore.dds)=$&lo rise=1
meas tran trise90 when v(xcore.dds)=$&hi rise=1
meas tran tfall90 when v(xcore.dds)=$&hi fall=1
meas tran tfall10 when v(xcore.dds)=$&lo fall=1
meas tran tin50 when v(stream)=$&vddhalf rise=1
meas tran tout50 when v(stream)=$&vddhalf fall=1
meas tran area integ v(xcore.dds) from=50n to=300n
let skew = 1000*((trise90 - trise10) - (tfall10 - tfall90))/1n
let areaerror = 1000*(area/vrefnow - (tout50 - tin50))/1n
echo "edge_skew_ps = $&skew"
echo "pulse_area_error_ps = $&areaerror"

* fast and fine time constants, the fast one from what the edge pulse left on vdac
tran 20n 191u
meas tran vstart find v(vdac) at=1u
meas tran vtop find v(vdac) at=41u
let up = vstart + 0.632*(vtop - vstart)
let down = 0.368*vtop
meas tran tup when v(vdac)=$&up rise=1
meas tran tdown when v(vdac)=$&down fall=1
let taufast = (tup - 1u)/1u
let taufine = (tdown - 41u)/1u
echo "tau_fast_us = $&taufast"
echo "tau_fine_us = $&taufine"

* vdac step as the gate opens in slot 0; the fine-mode drift after it is taken out
* by extrapolating the next two slot-0 samples back to 41 us
alter vsel dc=1
tran 5n 45.1u
meas tran vopen find v(vdac) at=41u
meas tran vone find v(vdac) at=43u
meas tran vtwo find v(vdac) at=45u
let step = 1000*(vopen - (2*vone - vtwo))
echo "tg_step_mv = $&step"
* mean current from the reference over the fast period before the opening
meas tran qref integ i(vrefsrc) from=39u to=41u
let iref = -qref/2u/1u
echo "iref_ua = $&iref"

* path resistance in fast mode, driver and gate, 1 uA each way
alter vsel dc=0
alter itest dc=1u
op
let ronlow = v(xcore.xfilter_mid)/1u/1k
echo "ron_low_kohm = $&ronlow"
alter vsel dc=2
alter itest dc=-1u
op
let ronhigh = (v(vref) - v(xcore.xfilter_mid))/1u/1k
echo "ron_high_kohm = $&ronhigh"
.endc
.end
