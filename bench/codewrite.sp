fast mode, vmon 150 mV above the k = 20 threshold, code 159 -> 160 written across a wrap with skewed bits
.include blocks/huastep.spice

* skew = 1: bit 5 rises 2.5 ns before the wrap's clock edge, bits 4..0 fall 1.5 ns after it;
* skew = -1: bits 4..0 fall before, bit 5 rises after. both codes round to fast k = 20;
* a blend loads 191 (k = 24, a false brown-out) or 128 (k = 16)
.param skew=1
.param modeval=1
.param codeword=159
.param threshold={20*0.1125}
.param tpor=2u
* fast-mode ready at 34.16 us; wraps at 2.0625 us + n * 2 us, on the clock's rising edge
.param tready=34.157u
.param twrap=40.0625u
.param tearly={twrap - 2.5n}
.param tlate={twrap + 1.5n}
.param tstop={twrap + 9u}
.csparam vddval={vdd}
.csparam vddhalf={vdd/2}
.csparam tready={tready}
.csparam twrap={twrap}
.csparam t5={skew > 0 ? tearly : tlate}
.csparam t40={skew > 0 ? tlate : tearly}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold + 0.15}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(strobe) v(code5) v(code0)
.control
set num_threads=1
* code pins: 1 ns edges like the clock
let t5e = t5 + 1n
let t40e = t40 + 1n
alter @vcode5[pwl] = [ 0 0 $&t5 0 $&t5e $&vddval ]
alter @vcode4[pwl] = [ 0 $&vddval $&t40 $&vddval $&t40e 0 ]
alter @vcode3[pwl] = [ 0 $&vddval $&t40 $&vddval $&t40e 0 ]
alter @vcode2[pwl] = [ 0 $&vddval $&t40 $&vddval $&t40e 0 ]
alter @vcode1[pwl] = [ 0 $&vddval $&t40 $&vddval $&t40e 0 ]
alter @vcode0[pwl] = [ 0 $&vddval $&t40 $&vddval $&t40e 0 ]
tran 10n $&tstop
meas tran tready when v(ready)=$&vddhalf rise=1
* ready and two decisions, then bo_n high up to the write
let tcheck = tready + 4.1u
let twrite = twrap - 3n
meas tran bohigh min v(bo_n) from=$&tcheck to=$&twrite
meas tran tstrobe when v(strobe)=$&vddhalf rise=1 td=$&twrite
meas tran t5mid when v(code5)=$&vddhalf cross=1 td=$&twrite
meas tran t0mid when v(code0)=$&vddhalf cross=1 td=$&twrite
* four decisions after the write and the last one's flag
meas tran bolow min v(bo_n) from=$&twrite to=$&tstop
let gap = tstrobe - twrap
let margin = 1000*(bolow - vddhalf)
let ok = 1
if tcheck > twrite - 1u
  echo "codewrite: ready too late for the write"
  let ok = 0
end
if bohigh < vddhalf
  echo "codewrite: bo_n not high before the write"
  let ok = 0
end
if gap < 25n | gap > 40n
  echo "codewrite: the write is not at a wrap"
  let ok = 0
end
if (t5mid - twrap - 0.5n)*(t0mid - twrap - 0.5n) > 0
  echo "codewrite: the bits do not straddle the clock edge"
  let ok = 0
end
if ok = 1
  echo "margin_mv = $&margin"
end
.endc
.end
