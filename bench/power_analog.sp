fine-mode power of the analog core at code 128, after ready
* run by scripts/power.py in its run folder, which holds the models (header.spice),
* the leaf blocks (netlist.spice), the core (core.spice) and the fixture (monitor.inc)
.include header.spice
.include netlist.spice
.include core.spice

.param modeval=0
.param codeword=128
.param tpor=2u
* ready rises at 114.16 us in fine mode; one fine period after it is averaged
.csparam tfrom=118u
.csparam tto=134u
.csparam vddval={vdd}
.csparam vrefval={vref}
.csparam vmonval=3.3

vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
vmodesrc modex 0 {modeval*vdd}
vmonsrc vmon_ideal 0 3.3
rmon vmon_ideal vmon 10
.include monitor.inc

.save v(ready) i(vdd) i(vrefsrc) i(vmonsrc)
.control
set num_threads=1
tran 10n $&tto
meas tran tready when v(ready)=0.9 rise=1
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto
meas tran iref avg i(vrefsrc) from=$&tfrom to=$&tto
meas tran imon avg i(vmonsrc) from=$&tfrom to=$&tto
let vddpart = -1e6*isupply*vddval
let vrefpart = -1e6*iref*vrefval
let vmonpart = -1e6*imon*vmonval
let analog = vddpart + vrefpart + vmonpart
if tready > tfrom
  echo "power: ready too late for the window"
else
  echo "analog_uw = $&analog"
  echo "analog_vdd_uw = $&vddpart"
  echo "vref_uw = $&vrefpart"
  echo "vmon_uw = $&vmonpart"
end
.endc
.end
