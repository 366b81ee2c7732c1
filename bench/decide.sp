core decision: the drawn core's comparator resolving 2.5 mV of alternating input at the fast strobe rate
.include blocks/core.spice

.csparam vddhalf={vdd/2}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* vdiv through the divider's thevenin resistance, alternating +-2.5 mV about vdac every 2 us
vdivsrc divx 0 pwl(0 {vcm+2.5m} 3u {vcm+2.5m} 3.01u {vcm-2.5m} 5u {vcm-2.5m} 5.01u {vcm+2.5m}
+ 7u {vcm+2.5m} 7.01u {vcm-2.5m} 9u {vcm-2.5m} 9.01u {vcm+2.5m})
rdiv divx vdiv 266.7k
vdacsrc dacx 0 {vcm}
rdac dacx vdac 100
vstb stbx 0 pulse(0 {vdd} 2u 1n 1n 61.5n 2u)
rstb stbx strobe 1k
* clk tied low: lost sets and holds bo_n low, which is not read here
xcore vdiv vref 0 0 strobe vdd vdd bo_n dec vdac 0 lost vdd 0 core
cbo bo_n 0 50f

.save v(dec) v(strobe)
.options trtol=1
.control
set num_threads=1
tran 1n 11u
let worst = 0
let wrong = 0
let n = 0
* strobes at 4, 6, 8 and 10 us; vdiv below vdac at 4 and 8 us (dec = 0), above at 6 and 10 us
while n < 4
  let tlook = 3.9u + n*2u
  meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&tlook
  let tafter = tstrobe + 40n
  meas tran decnow find v(dec) at=$&tafter
  let want = n - 2*floor(n/2)
  if (decnow > vddhalf) ne (want > 0.5)
    let wrong = wrong + 1
  else
    if want > 0.5
      meas tran tdec when v(dec)=$&vddhalf rise=1 td=$&tstrobe
    else
      meas tran tdec when v(dec)=$&vddhalf fall=1 td=$&tstrobe
    end
    let worst = max(worst, tdec - tstrobe)
  end
  let n = n + 1
end
let delay = worst/1n
echo "wrong = $&wrong"
if wrong = 0
  echo "delay_ns = $&delay"
end
.endc
.end
