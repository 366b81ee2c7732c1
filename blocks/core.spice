* huastep drawn core: ddpm driver and filter, preamp, latch, clock-loss detector, vdiv hold capacitor
.include driver.spice
.include filter.spice
.include preamp.spice
.include latch.spice
.include clockloss.spice

.subckt core vdiv vref stream fast strobe ready por_n bo_n dec vdac clk lost vdd vss
xdriver stream vref dds vdd vss driver
xfilter dds fast vdac vref vdd vss filter
xpreamp vdiv vdac outp outn bias vdd vss preamp
xlatch outp outn strobe ready por_n lost bo_n dec bias vdd vss latch
xclockloss clk ready bias lost vdd vss clockloss
* hold capacitor on the 267 kohm divider node, against kickback and coupling
* two units (3.4 pF, tau 0.9 us): one unit left 1.1 mV of kick at tt
xcdiv1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdiv2 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends core
