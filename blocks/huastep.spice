* huastep: divider and drawn core
.include divider.spice
.include core.spice

.subckt huastep vmon vref stream fast strobe ready por_n bo_n dec clk lost vdd vss
xdivider vmon vdiv vss divider
xcore vdiv vref stream fast strobe ready por_n bo_n dec vdac clk lost vdd vss core
.ends huastep
