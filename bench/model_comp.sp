model parameters: comparator offset and decision delay, vdiv through the divider's thevenin resistance
.include blocks/huastep.spice

.param vcm=0.6
.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
vcmsrc cm 0 {vcm}
* vdiv - vdac: -5 to +5 mV in 0.1 mV a strobe, then -20 mV and +20 mV for the delays
vdiff dif 0 pwl(0 -5m 1u -5m 201u 5m 203.5u 5m 203.6u -20m 205.5u -20m 205.6u 20m)
einp inpx cm dif 0 0.5
einn innx cm dif 0 -0.5
rinp inpx vdiv 266.7k
rinn innx vdac 100
* strobe at the fast-mode rate from 1 us, one clock long, through 1 kohm
vstb stbx 0 pulse(0 {vdd} 1u 1n 1n 61.5n 2u)
rstb stbx strobe 1k
* clk tied low: lost sets and holds bo_n low, which is not read here
xcore vdiv vref 0 0 strobe vdd vdd bo_n dec vdac 0 lost vdd 0 core
cbo bo_n 0 50f

.save v(dec) v(strobe) v(dif)
* the default truncation tolerance lets a 5 ns step jump over the latch's regeneration
.options trtol=1
.control
set num_threads=1
tran 1n 207.5u 0 5n
* strobe k decides on -5 mV + 0.1 mV k: the first 1 lies between k - 1 and k
meas tran tfirst when v(dec)=$&vddhalf rise=1 from=1u to=202u
let k = floor((tfirst - 1u)/2u)
let vos = -5 + 0.1*(k - 0.5)
echo "vos_mv = $&vos"
* a 0 after the first 1 on a rising input is chatter
let tafter = tfirst + 50n
meas tran decafter min v(dec) from=$&tafter to=204u
if decafter < vddhalf
  echo "comp: decisions chatter on the rising input"
end
* delays from the strobe's rise to dec's fall (at -20 mV) and rise (at +20 mV)
meas tran tsfall when v(strobe)=$&vddhalf rise=103
meas tran tdfall when v(dec)=$&vddhalf fall=1 from=204u
meas tran tsrise when v(strobe)=$&vddhalf rise=104
meas tran tdrise when v(dec)=$&vddhalf rise=1 from=206u
let delayfall = (tdfall - tsfall)/1n
let delayrise = (tdrise - tsrise)/1n
echo "delay_fall_ns = $&delayfall"
echo "delay_rise_ns = $&delayrise"
.endc
.end
