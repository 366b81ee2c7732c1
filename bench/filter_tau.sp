ddpm driver and filter: fast and fine time constants, driver edges
.include blocks/huastep.spice

.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* stream: one 100 ns pulse for the edges, a step at 1 us, back to 0 at 41 us
vstream streamx 0 pwl(0 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 1u 0 1.0001u {vdd} 41u {vdd} 41.0001u 0)
rstream streamx stream 1k
* fast cutoff until 41 us, then the fine cutoff
vfast fastx 0 pwl(0 {vdd} 41u {vdd} 41.0001u 0)
rfast fastx fast 1k
xdriver stream vref dds vdd 0 driver
xfilter dds fast vdac vref vdd 0 filter
* next stage: preamp input
xpre vdac vdac outp outn bias vdd 0 preamp

.save v(dds) v(vdac) v(vref) v(stream)
.control
set num_threads=1
tran 0.01n 2u
meas tran vrefnow find v(vref) at=550n
let lo = 0.1*vrefnow
let hi = 0.9*vrefnow
meas tran trise10 when v(dds)=$&lo rise=1
meas tran trise90 when v(dds)=$&hi rise=1
meas tran tfall90 when v(dds)=$&hi fall=1
meas tran tfall10 when v(dds)=$&lo fall=1
meas tran tin50 when v(stream)=$&vddhalf rise=1
meas tran tout50 when v(stream)=$&vddhalf fall=1
meas tran area integ v(dds) from=450n to=700n
let skew = 1000*((trise90 - trise10) - (tfall10 - tfall90))/1n
let areaerror = 1000*(area/vrefnow - (tout50 - tin50))/1n
echo "edge_skew_ps = $&skew"
echo "pulse_area_error_ps = $&areaerror"
tran 20n 191u
meas tran vtop find v(vdac) at=41u
let up = 0.632*vtop
let down = 0.368*vtop
meas tran tup when v(vdac)=$&up rise=1
meas tran tdown when v(vdac)=$&down fall=1
let taufast = (tup - 1u)/1u
let taufine = (tdown - 41u)/1u
echo "tau_fast_us = $&taufast"
echo "tau_fine_us = $&taufine"
.endc
.end
