fine-mode trip point against a 0.25 mV/us falling ramp
.include blocks/huastep.spice

.param modeval=0
.param codeword={code}
.param threshold={code*0.0140625}
.param tpor=2u
* ready at 114.16 us; two fine decisions later
.param tanchor=150u
.param tstop={tanchor + 192u}
.csparam vddhalf={vdd/2}
.csparam tstop={tstop}
.csparam tanchor={tanchor}
.csparam threshold={threshold}

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
* vmon: threshold + 24 mV until the anchor, then falling at 0.25 mV/us, 4 mV a fine decision
vmonsrc vmon_ideal 0 pwl(0 {threshold+0.024} {tanchor} {threshold+0.024} {tanchor+192u} {threshold-0.024})
rmon vmon_ideal vmon 10
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(ready) v(vmon)
.control
set num_threads=1
tran 10n $&tstop
meas tran tready when v(ready)=$&vddhalf rise=1
let tcheck = tanchor - 16u
meas tran bohigh min v(bo_n) from=$&tcheck to=$&tanchor
meas tran tfall when v(bo_n)=$&vddhalf fall=1 td=$&tanchor
meas tran vtrip find v(vmon) at=tfall
let settled = tready + 16u
let err = 1000*(vtrip - threshold)
if settled > tanchor - 16u
  echo "trip_fine: ready too late for the anchor"
else
  if bohigh < vddhalf
    echo "trip_fine: bo_n not high before the ramp"
  else
    echo "err_mv = $&err"
  end
end
.endc
.end
