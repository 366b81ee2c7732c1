model parameters: driver and filter resistance in each stream state and mode, divider ratio and thevenin resistance
.include blocks/huastep.spice

.csparam vddv={vdd}
.csparam vrefv={vref}
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
vstream stream 0 0
vfast fast 0 0
* vdac forced: the current into it is the path's current
vdacsrc vdac 0 0.6
xcore vdiv vref stream fast 0 vdd vdd bo_n dec vdac 0 lost vdd 0 core
vmonsrc vmon 0 3.3
xdivider vmon vdiv 0 divider
* a second divider with 1 uA into its tap: the thevenin resistance
xdivider2 vmon vdiv2 0 divider
idiv 0 vdiv2 1u

.control
set num_threads=1
* resistance from the ideal reference or vss to vdac (total), and to dds (the driver's share)
foreach level 600 1100
  alter vdacsrc dc = $level/1000
  alter vfast dc = 0
  alter vstream dc = $&vddv
  op
  let rtotal = (vrefv - v(vdac))/i(vdacsrc)/1e3
  let rdrive = (vrefv - v(xcore.dds))/i(vdacsrc)/1e3
  echo "r_fine_high_$level = $&rtotal"
  echo "ron_fine_high_$level = $&rdrive"
  alter vstream dc = 0
  op
  let rtotal = -v(vdac)/i(vdacsrc)/1e3
  let rdrive = -v(xcore.dds)/i(vdacsrc)/1e3
  echo "r_fine_low_$level = $&rtotal"
  echo "ron_fine_low_$level = $&rdrive"
  alter vfast dc = $&vddv
  alter vstream dc = $&vddv
  op
  let rtotal = (vrefv - v(vdac))/i(vdacsrc)/1e3
  let rdrive = (vrefv - v(xcore.dds))/i(vdacsrc)/1e3
  echo "r_fast_high_$level = $&rtotal"
  echo "ron_fast_high_$level = $&rdrive"
  alter vstream dc = 0
  op
  let rtotal = -v(vdac)/i(vdacsrc)/1e3
  let rdrive = -v(xcore.dds)/i(vdacsrc)/1e3
  echo "r_fast_low_$level = $&rtotal"
  echo "ron_fast_low_$level = $&rdrive"
end
* divider ratio at the two ends of the threshold range
foreach level 1800 3300
  alter vmonsrc dc = $level/1000
  op
  let ratio = v(vdiv)/($level/1000)
  echo "ratio_$level = $&ratio"
end
let rth = (v(vdiv2) - v(vdiv))/1e-6/1e3
echo "rth_kohm = $&rth"
.endc
.end
