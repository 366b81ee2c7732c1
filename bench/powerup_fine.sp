fine-mode power-up with vmon 1.5 LSB below the code-143 threshold, every node from 0 V
.include blocks/huastep.spice

.param modeval=0
.param codeword=143
.param threshold={143*0.0140625}
.param slope={1.62/20u}
.param tvdd={vdd/slope}
.param tvref={vref/slope}
* reset released at vdd = 1.5 V, delayed by a share of the fine period
.param share={phase}
.param tpor={1.5/slope + share*16u}
.param tstart={0.9/slope}
.param tstop={tpor + 180u}
.csparam tstart={tstart}
.csparam tpor={tpor}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 {tvdd} {vdd})
vrefsrc vref_ideal 0 pwl(0 0 {tvref} {vref})
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold - 1.5*0.0140625}
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(vdd) v(ready) v(fast) v(strobe) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1
tran 10n $&tstop uic

* bo_n asserted from vdd = 0.9 V to the end
let excess = v(vdd)/2 - v(bo_n)
meas tran least min excess from=$&tstart to=$&tstop
meas tran tready when v(ready)=0.9 rise=1

* comparator input at the fine strobes, referred to vmon, from the strobe that releases the
* fast cutoff at the end of the hold; judged from the strobe whose end raises ready, the first
* decision that bo_n shows, through three more. the earlier ones are held back by ready low,
* since the fast cutoff does not average the fine stream's slow bits; the first is printed
let tlook = tpor + 1u
let tcutoff = 0
meas tran tcutoff when v(fast)=0.9 fall=1 td=$&tlook
let tlook = tcutoff - 100n
meas tran tfirst when v(strobe)=0.9 rise=1 td=$&tlook
let tend = tready + 3*16u + 0.5u
let tlook = tend - 16u
meas tran tlast when v(strobe)=0.9 rise=1 td=$&tlook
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
  if tstrobe gt tready - 0.2u
    let inputleast = min(inputleast, inputnow)
  end
  let strobes = strobes + 1
end
let margin = 1000*inputleast
let ok = 1
if least < 0
  echo "powerup_fine: bo_n released"
  let ok = 0
end
if abs(tcutoff - tfirst) > 20n
  echo "powerup_fine: the fast cutoff is not released at a strobe"
  let ok = 0
end
if abs(tlast - tfirst - (strobes - 1)*16u) > 20n
  echo "powerup_fine: the last strobe is not a whole number of fine periods after the first"
  let ok = 0
end
if strobes lt 9
  echo "powerup_fine: fewer than nine fine decisions from the cutoff's release"
  let ok = 0
end
if ok = 1
  echo "margin_mv = $&margin"
  echo "first_margin_mv = $&firstmargin"
end
.endc
.end
