model parameters: filter and hold capacitance from ramp currents, fast time constant from a step
.include blocks/huastep.spice

.csparam vrefv={vref}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* fine mode, stream low: vdac ramps 0.6 to 1.1 V and back in 4 us, then vdiv does
vdacsrc vdac 0 pwl(0 0.6 2u 1.1 4u 0.6 4.5u 0.85)
vdivsrc vdiv 0 pwl(0 0.85 4.5u 0.85 5u 0.6 7u 1.1 9u 0.6)
xcore vdiv vref 0 0 0 vdd vdd bo_n dec vdac 0 lost vdd 0 core
* a second core, fast mode, vdac free: stream steps high at 0.1 us
vstep stepx 0 pwl(0 0 100n 0 100.1n {vdd})
rstep stepx stream2 1k
xcore2 vdiv2 vref stream2 vdd 0 vdd vdd bo_n2 dec2 vdac2 0 lost2 vdd 0 core
vdiv2src vdiv2 0 0.85

.options reltol=1e-5
.control
set num_threads=1
tran 1n 9u 0 2n
* up less down at the same voltages cancels the resistive current: 2 C dv/dt, 0.25 V/us
meas tran iup avg i(vdacsrc) from=0.8u to=1.2u
meas tran idown avg i(vdacsrc) from=2.8u to=3.2u
meas tran jup avg i(vdivsrc) from=5.8u to=6.2u
meas tran jdown avg i(vdivsrc) from=7.8u to=8.2u
let cf = -(iup - idown)/(2*0.25e6)/1e-12
let cdiv = -(jup - jdown)/(2*0.25e6)/1e-12
echo "cf_pf = $&cf"
echo "cdiv_pf = $&cdiv"
let v63 = (1 - exp(-1))*vrefv
meas tran t63 when v(vdac2)=$&v63 rise=1
let taufast = (t63 - 100.05n)/1u
echo "tau_fast_us = $&taufast"
.endc
.end
