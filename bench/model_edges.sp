model parameters: pulse-area offset of the driver edges, from two pulse trains of equal duty
.include blocks/huastep.spice

.csparam vddv={vdd}
.csparam vrefv={vref}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* 1 us period: one 500 ns pulse, or eight 62.5 ns pulses; 50 % widths, 0.1 ns edges as the modulator's
vlong longx 0 pulse(0 {vdd} 100n 0.1n 0.1n 499.9n 1u)
vshort shortx 0 pulse(0 {vdd} 100n 0.1n 0.1n 62.4n 125n)
rlongfast longx slf 1k
rshortfast shortx ssf 1k
rlongfine longx sln 1k
rshortfine shortx ssn 1k
* vdac forced at the code-16 level: its current is the filtered drive
vlf vlf 0 0.6
vsf vsf 0 0.6
vln vln 0 0.6
vsn vsn 0 0.6
xlf 0 vref slf vdd 0 vdd vdd bo1 dec1 vlf 0 lost1 vdd 0 core
xsf 0 vref ssf vdd 0 vdd vdd bo2 dec2 vsf 0 lost2 vdd 0 core
xln 0 vref sln 0 0 vdd vdd bo3 dec3 vln 0 lost3 vdd 0 core
xsn 0 vref ssn 0 0 vdd vdd bo4 dec4 vsn 0 lost4 vdd 0 core

.options reltol=1e-5
.control
set num_threads=1
tran 0.05n 3.1u 0 1n
* third period: the distributed filter is periodic by then
* each pulse's extra time at the high state, from the current into vdac (fast and fine mode)
foreach mode f n
  meas tran ilong avg i(vl$mode) from=2.1u to=3.1u
  meas tran ishort avg i(vs$mode) from=2.1u to=3.1u
  meas tran ihigh avg i(vl$mode) from=2.4u to=2.55u
  meas tran ilow avg i(vl$mode) from=2.95u to=3.1u
  let area = (ishort - ilong)*1e-6/(7*(ihigh - ilow))/1e-12
  echo "area_$mode = $&area"
end
* and from the driver's output alone, fine mode
meas tran along integ v(xln.dds) from=2.1u to=3.1u
meas tran ashort integ v(xsn.dds) from=2.1u to=3.1u
meas tran vhigh avg v(xln.dds) from=2.4u to=2.55u
let areadds = (ashort - along)/(7*vhigh)/1e-12
echo "area_dds_n = $&areadds"
meas tran tin when v(slf)=$&vddv/2 rise=1
meas tran tout when v(xlf.dds)=$&vrefv/2 rise=1
meas tran tinfall when v(slf)=$&vddv/2 fall=1
meas tran toutfall when v(xlf.dds)=$&vrefv/2 fall=1
let delayrise = (tout - tin)/1e-12
let delayfall = (toutfall - tinfall)/1e-12
echo "delay_rise = $&delayrise"
echo "delay_fall = $&delayfall"
.endc
.end
