* huastep analog core: divider, ddpm driver and filter, preamp, latch
.include divider.spice
.include driver.spice
.include filter.spice
.include preamp.spice
.include latch.spice

.subckt huastep vmon vref stream fast strobe ready por_n bo_n dec vdd vss
xdivider vmon vdiv vss divider
xdriver stream vref dds vdd vss driver
xfilter dds fast vdac vref vdd vss filter
xpreamp vdiv vdac outp outn vdd vss preamp
xlatch outp outn strobe ready por_n bo_n dec vdd vss latch
* estimated wire loads, removed when drawn
cw1 vdiv vss 20f
cw2 vdac vss 20f
.ends huastep
