mode changed to fast before the first ready, vmon 60 mV below the fast threshold: bo_n must stay asserted
.include blocks/huastep.spice

* code 172: fine threshold 2.4188 V; fast code (172 + 4) >> 3 = 22, threshold 2.475 V; vmon 2.415 V,
* 3.75 mV below the fine threshold and 60 mV below the fast one, outside the fast row's 56 mV window
.param codeword=172
.param tpor=0.2u
* MODE rises tchange us after POR_N: 20 lands in the 512-clock hold, 40 in the fine wait of five periods
.param delay={tchange}
.param tmode={tpor + delay*1u}
* the run lasts 60 us after the write: at least 30 us and the settled fast decisions after ready
.param tstop={tmode + 60u}
.csparam vddhalf={vdd/2}
.csparam tpor={tpor}
.csparam tmode={tmode}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 pwl(0 0 {tmode} 0 {tmode+10n} {vdd})
vmonsrc vmon_ideal 0 2.415
rmon vmon_ideal vmon 50
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(fast) v(strobe) v(xdut.vdac) v(xdut.vdiv)
.control
set num_threads=1
tran 10n $&tstop

* bo_n below vdd/2 from the release of reset to the end of the run
meas tran bomax max v(bo_n) from=$&tpor to=$&tstop
let holdmargin = 1000*(vddhalf - bomax)
echo "hold_margin_mv = $&holdmargin"

* comparator input at the fast strobes, referred to vmon: from the strobe whose end raises
* ready, the first decision that bo_n shows, through three more
let tready = 0
meas tran tready when v(ready)=$&vddhalf rise=1
let tlook = tready - 0.2u
let tfirst = 0
meas tran tfirst when v(strobe)=$&vddhalf rise=1 td=$&tlook
let tend = tfirst + 3*2u + 0.5u
let tlook = tend - 2u
let tlast = 0
meas tran tlast when v(strobe)=$&vddhalf rise=1 td=$&tlook
let ok = 1
if tready < tmode
  echo "modeearly: ready does not rise after the mode change"
  let ok = 0
end
if tend > tstop
  echo "modeearly: the run ends before four fast decisions from ready"
  let ok = 0
end
if abs(tlast - tfirst - 6u) > 20n
  echo "modeearly: the strobes after ready are not 2 us apart"
  let ok = 0
end
if ok = 1
  let inputleast = 1
  let strobes = 0
  while strobes < 4
    let tstrobe = tfirst + strobes*2u
    meas tran vdacnow find v(xdut.vdac) at=$&tstrobe
    meas tran vdivnow find v(xdut.vdiv) at=$&tstrobe
    let inputleast = min(inputleast, 3*(vdacnow - vdivnow))
    let strobes = strobes + 1
  end
  let margin = 1000*inputleast
  let readydelay = (tready - tmode)/1u
  echo "margin_mv = $&margin"
  echo "ready_us = $&readydelay"
end
.endc
.end
