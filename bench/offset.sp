comparator offset: the core's preamp and latch against a slow differential ramp
.include blocks/huastep.spice

.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
vcmsrc cm 0 {vcm}
* differential input: -16 mV to +16 mV and back, 0.5 mV a strobe
vdiff dif 0 pwl(0 -16m 2u -16m 130u 16m 258u -16m)
einp inpx cm dif 0 0.5
einn innx cm dif 0 -0.5
* vdiv through the divider's thevenin resistance (800k parallel 400k); vdac held from a low impedance
rinp inpx vdiv 266.7k
rinn innx vdac 100

* strobe at the fast-mode rate, one clock long, through 1 kohm
vstb stbx 0 pulse(0 {vdd} 1u 1n 1n 61.5n 2u)
rstb stbx strobe 1k
* stream and fast low: the filter's 3 Mohm to the driver loads vdac by 20 uV at most
* clk tied low: lost sets and holds bo_n low, which is not read here
xcore vdiv vref 0 0 strobe vdd vdd bo_n dec vdac 0 lost vdd 0 core
cbo bo_n 0 50f

.save v(dec) v(dif)
* the default truncation tolerance lets a 5 ns step jump over the latch's regeneration
.options trtol=1
.control
set num_threads=1
* steps up to 50 ns between strobes: each strobe edge is a breakpoint and trtol=1 follows the regeneration
tran 5n 258u 0 50n
* crossing from the share of 1 decisions on each ramp, which also averages any chatter
meas tran shareup avg v(dec) from=2u to=130u
meas tran sharedown avg v(dec) from=130u to=258u
let crossup = 16m - 32m*shareup/(2*vddhalf)
let crossdown = 16m - 32m*sharedown/(2*vddhalf)
* chatter: spread between the first and the last rise of dec on the rising ramp
meas tran firstrise when v(dec)=$&vddhalf rise=1 from=2u to=130u
meas tran lastrise when v(dec)=$&vddhalf rise=last from=2u to=130u
let spread = 1000*(lastrise - firstrise)*32m/128u
let vos = 1000*(crossup + crossdown)/2
echo "chatter_mv = $&spread"
if spread > 4
  echo "offset: decisions chatter over more than 4 mV of input"
else
  echo "vos_mv = $&vos"
end
.endc
.end
