fast to fine with vmon one fine lsb below the fine threshold: bo_n must stay asserted
.include blocks/huastep.spice

* code 183: fast threshold k = 23 (2.5875 V), fine threshold 2.5734 V, vmon 2.5594 V
.param codeword=183
.param threshold={183*0.0140625}
.param tpor=2u
* fast-mode ready at 34.16 us; the mode pin flips 11 us later
.param tready=34.157u
.param tflip={tready + 11u}
.param twrap={tready - 93.75n + 2u*ceil(11u/2u)}
* the fine window of five periods, then three fine decisions
.param tstop={twrap + 8*16u + 1u}
.csparam vddhalf={vdd/2}
.csparam tflip={tflip}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 pwl(0 {vdd} {tflip} {vdd} {tflip+10n} 0)
vmonsrc vmon_ideal 0 {threshold - 0.0140625}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(fast) v(strobe) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1
tran 10n $&tstop

* bo_n asserted from the first ready to the end
meas tran readyup when v(ready)=$&vddhalf rise=1
meas tran bomax max v(bo_n) from=$&readyup to=$&tstop

* comparator input at the fine strobes, referred to vmon: from the strobe that releases
* the fast cutoff through the window, which ends when ready returns, and three decisions
let tcutoff = 0
meas tran tcutoff when v(fast)=$&vddhalf fall=1 td=$&tflip
let tlook = tcutoff - 100n
meas tran tfirst when v(strobe)=$&vddhalf rise=1 td=$&tlook
let readyback = 0
meas tran readyback when v(ready)=$&vddhalf rise=1 td=$&tcutoff
let tend = readyback + 3*16u + 0.5u
let tlook = tend - 16u
meas tran tlast when v(strobe)=$&vddhalf rise=1 td=$&tlook
let inputleast = 1
let strobes = 0
while tfirst + strobes*16u < tend
  let tstrobe = tfirst + strobes*16u
  meas tran vdacnow find v(xdut.vdac) at=$&tstrobe
  meas tran vdivnow find v(xdut.vdiv) at=$&tstrobe
  let inputnow = 3*(vdacnow - vdivnow)
  if strobes = 0
    let firstmargin = 1000*inputnow
  end
  let inputleast = min(inputleast, inputnow)
  let strobes = strobes + 1
end
let margin = 1000*inputleast
let ok = 1
if bomax > vddhalf
  echo "modechange_hold: bo_n released"
  let ok = 0
end
if tcutoff < tflip
  echo "modechange_hold: the fast cutoff is never released"
  let ok = 0
end
if readyback < tcutoff
  echo "modechange_hold: ready does not return at the end of the window"
  let ok = 0
end
if tend > tstop
  echo "modechange_hold: the run ends before three fine decisions after the window"
  let ok = 0
end
if abs(tcutoff - tfirst) > 20n
  echo "modechange_hold: the fast cutoff is not released at a strobe"
  let ok = 0
end
if abs(tlast - tfirst - (strobes - 1)*16u) > 20n
  echo "modechange_hold: the last strobe is not a whole number of fine periods after the first"
  let ok = 0
end
if ok = 1
  echo "margin_mv = $&margin"
  echo "first_margin_mv = $&firstmargin"
end
.endc
.end
