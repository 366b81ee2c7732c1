comparator offset: preamp and latch against a slow differential ramp
.include blocks/huastep.spice

.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vcmsrc cm 0 {vcm}
* differential input: -20 mV to +20 mV and back, 0.25 mV a strobe
vdiff dif 0 pwl(0 -20m 2u -20m 42u 20m 82u -20m)
einp inpx cm dif 0 0.5
einn innx cm dif 0 -0.5
rinp inpx inp 1k
rinn innx inn 1k
xpre inp inn outp outn vdd 0 preamp

* strobe at 4 MHz, one clock long, through 1 kohm
vstb stbx 0 pulse(0 {vdd} 125n 1n 1n 61.5n 250n)
rstb stbx strobe 1k
vrdy ready 0 {vdd}
vpor por_n 0 {vdd}
xlat outp outn strobe ready por_n bo_n dec vdd 0 latch
cbo bo_n 0 50f

.save v(dec) v(dif)
* the default truncation tolerance lets a 5 ns step jump over the latch's regeneration
.options trtol=1
.control
set num_threads=1
tran 5n 82u
* crossing from the share of 1 decisions on each ramp, which also averages any chatter
meas tran shareup avg v(dec) from=2.1u to=42.1u
meas tran sharedown avg v(dec) from=42.1u to=82u
let crossup = 20m - 40m*shareup/(2*vddhalf)
let crossdown = 20m - 40m*sharedown/(2*vddhalf)
* chatter: spread between the first and the last rise of dec on the rising ramp
meas tran firstrise when v(dec)=$&vddhalf rise=1 from=2.2u to=42u
meas tran lastrise when v(dec)=$&vddhalf rise=last from=2.2u to=42u
let spread = 1000*(lastrise - firstrise)*1m/1u
let vos = 1000*(crossup + crossdown)/2
echo "chatter_mv = $&spread"
if spread > 4
  echo "offset: decisions chatter over more than 4 mV of input"
else
  echo "vos_mv = $&vos"
end
.endc
.end
