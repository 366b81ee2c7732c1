power-up with vmon below the code-22 threshold, every node from 0 V
.include blocks/huastep.spice

.param code=22
.param modeval=1
.param codeword={8*code}
.param threshold={code*0.1125}
.param slope={1.62/20u}
.param tvdd={vdd/slope}
.param tvref={vref/slope}
.param tpor={1.5/slope}
.param tstart={0.9/slope}
.csparam tstart={tstart}

* vdd and vref ramp together; reset releases at vdd = 1.5 V
vdd vdd 0 pwl(0 0 {tvdd} {vdd})
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} 1.5 {tvdd} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 {threshold-0.1}
rmon vmon_ideal vmon 10
vrefsrc vref_ideal 0 pwl(0 0 {tvref} {vref})
.include $ROOT/bench/monitor.inc

.save v(bo_n) v(vdd) v(ready) v(strobe) v(xdut.vdac) v(xdut.vdiv) v(por_n)
.control
set num_threads=1
tran 10n 120u uic
let excess = v(vdd)/2 - v(bo_n)
meas tran least min excess from=$&tstart to=120u
meas tran tready when v(ready)=0.9 rise=1
let margin = 1000*least
echo "margin_mv = $&margin"
* comparator input at each strobe after ready (every 2 us), referred to vmon
let inputleast = 1
let strobes = 0
meas tran tfirst when v(strobe)=0.9 rise=1 td=$&tready
while tfirst + strobes*2u < 119.5u
  let tstrobe = tfirst + strobes*2u
  meas tran vdacnow find v(xdut.vdac) at=$&tstrobe
  meas tran vdivnow find v(xdut.vdiv) at=$&tstrobe
  let inputleast = min(inputleast, 3*(vdacnow - vdivnow))
  let strobes = strobes + 1
end
let inputmargin = 1000*inputleast
if strobes > 30
  echo "input_margin_mv = $&inputmargin"
else
  echo "powerup: too few strobes after ready"
end
* waveforms for the datasheet, 481 points in the run folder
* interpolate() cannot read a plot-qualified v() of a subcircuit node, so copy first
let wave_vdd = v(vdd)
let wave_por_n = v(por_n)
let wave_ready = v(ready)
let wave_bo_n = v(bo_n)
let wave_vdac = v(xdut.vdac)
let wave_vdiv = v(xdut.vdiv)
set wavesource = $curplot
setplot new
let time = 0.25u*vector(481)
setscale time
let vdd = interpolate({$wavesource}.wave_vdd)
let por_n = interpolate({$wavesource}.wave_por_n)
let ready = interpolate({$wavesource}.wave_ready)
let bo_n = interpolate({$wavesource}.wave_bo_n)
let vdac = interpolate({$wavesource}.wave_vdac)
let vdiv = interpolate({$wavesource}.wave_vdiv)
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt vdd por_n ready bo_n vdac vdiv
setplot $wavesource
.endc
.end
