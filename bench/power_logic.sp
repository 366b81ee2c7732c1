fine-mode power of the routed modulator, code 128
* run by scripts/power.py in its run folder, which holds the models (header.spice), the kit cells (sc_hd.spice)
* and the routed netlist with its clock tree and wire capacitance (ddpm_mod_routed.spice)
* one fine period inside the power-on hold is averaged: the same counting and stream as
* after ready, plus the hold counter, so the figure bounds the logic's power after ready
.include header.spice
.include sc_hd.spice
.include ddpm_mod_routed.spice
* bypass: a device whose terminal voltages moved less than the tolerances since its last
* evaluation is not evaluated again, and most cells sit still between clock edges; over the
* whole run it read 34.239 uW and 127.922 slots against 34.259 uW and 127.915 without it,
* in 22 minutes instead of 30 (design notes, CI time)
.options klu bypass=1

* reset released between clock edges; the window is one fine period from 0.5 us later
.param tpor=0.53125u
.csparam tfrom=1.03125u
.csparam tto=17.03125u
.csparam vddval={vdd}

vddd vddd 0 {vdd}

* clock through a kit buffer on the logic supply; reset, mode and code pins
vclk clkx 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clkx clkpin 1k
xclkbuf clkpin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_1
vpor por 0 pwl(0 0 {tpor} 0 {tpor+10n} {vdd})
rpor por por_n 1k
vmode mode 0 0
vdec dec 0 {vdd}
vcode7 code7 0 {vdd}
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* lost, the core's clock-loss flag, stays clear
xmod clk por_n mode code0 code1 code2 code3 code4 code5 code6 code7 dec 0 stream strobe fast ready vddd 0 ddpm_mod_routed
* the core's input stages and wiring, as the flow's set_load
cstream stream 0 24f
cstrobe strobe 0 22f
cfast fast 0 20f
cready ready 0 25f

.save i(vddd) v(stream)
.control
set num_threads=1
tran 10n $&tto
meas tran ilogic avg i(vddd) from=$&tfrom to=$&tto
meas tran pulses integ v(stream) from=$&tfrom to=$&tto
let logic = -1e6*ilogic*vddval
let highslots = pulses/vddval/62.5n
echo "logic_uw = $&logic"
echo "stream_slots = $&highslots"
.endc
.end
