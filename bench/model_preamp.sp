model parameters: preamp gain and output pole on (vdiv - vdac), vdiv through the divider's thevenin resistance
.include blocks/huastep.spice

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rzref vref_ideal vref {zref}
* the small signal on vdac: vdiv's 267 kohm and hold capacitor would filter it
vdivsrc vdivx 0 0.6
rdiv vdivx vdiv 266.7k
vdacsrc vdac 0 dc 0.6 ac 1
* strobe low: the latch precharged, as before each decision
xcore vdiv vref 0 0 0 vdd vdd bo_n dec vdac 0 lost vdd 0 core

.control
set num_threads=1
foreach level 600 1100
  alter vdivsrc dc = $level/1000
  alter vdacsrc dc = $level/1000
  ac dec 50 10k 10g
  * outp - outn per volt of (vdiv - vdac) is minus its response to vdac
  let h = -(v(xcore.outp) - v(xcore.outn))
  let hreal = real(h)
  let hmag = mag(h)
  meas ac gain find hreal at=10k
  let g3 = gain/sqrt(2)
  meas ac f3 when hmag=$&g3 fall=1
  let taup = 1e9/(2*pi*f3)
  echo "gain_$level = $&gain"
  echo "tau_p_$level = $&taup"
end
.endc
.end
