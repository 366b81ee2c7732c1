kickback on vdiv: excursion of the divider node at the strobe edges, fast mode
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
* vmon on the threshold, so the comparator decides near balance, where its kick is largest
.param threshold={code*0.1125}
.param tpor=2u
* strobes rise at 34.094 us + n * 2 us for this clock and reset
.param tfirst=40.094u
.param tstop=47u
.csparam vddhalf={vdd/2}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(xdut.vdiv) v(strobe)
.control
set num_threads=1
tran 1n $&tstop
let worst = 0
let found = 0
let n = 0
* three strobes, both edges; vdiv is read 20 ns before each edge and watched 300 ns after it
while n < 3
  let tlook = tfirst - 0.5u + n*2u
  meas tran trise when v(strobe)=$&vddhalf rise=1 td=$&tlook
  meas tran tfall when v(strobe)=$&vddhalf fall=1 td=$&tlook
  if trise - tlook > 1u
    echo "kick: strobe not where the deck expects it"
  else
    let found = found + 1
  end
  let t0 = trise - 20n
  let t1 = trise + 300n
  meas tran vbefore find v(xdut.vdiv) at=$&t0
  meas tran vhigh max v(xdut.vdiv) from=$&t0 to=$&t1
  meas tran vlow min v(xdut.vdiv) from=$&t0 to=$&t1
  let worst = max(worst, max(abs(vhigh - vbefore), abs(vbefore - vlow)))
  let t0 = tfall - 20n
  let t1 = tfall + 300n
  meas tran vbefore find v(xdut.vdiv) at=$&t0
  meas tran vhigh max v(xdut.vdiv) from=$&t0 to=$&t1
  meas tran vlow min v(xdut.vdiv) from=$&t0 to=$&t1
  let worst = max(worst, max(abs(vhigh - vbefore), abs(vbefore - vlow)))
  let n = n + 1
end
let kick = 1000*worst
if found = 3
  echo "max_mv = $&kick"
end
.endc
.end
