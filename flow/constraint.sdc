current_design ddpm_mod

# 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# por_n, mode and code come from outside the ip, and lost from the core's clock-loss
# detector, all asynchronous to clk
set async_inputs [get_ports {por_n mode code[*] lost}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
# mode and code enter only the synchroniser's first stage; por_n is the
# asynchronous reset, and its release is safe at any edge (running holds
# the counter for a clock); lost sets its catching register at once and is
# sampled again a clock later. half a period bounds each, with no hold check
set_input_delay 0 -clock clk $async_inputs
set_max_delay 31.25 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# dec: the core's latch output, launched by strobe (a falling-edge register)
# and sampled at the next rising edge; core_decision allows 10 ns from strobe
# to dec, plus 2 ns for strobe's register and wires
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports dec]
set_input_delay 12 -max -clock clk -clock_fall [get_ports dec]
set_input_delay 0 -min -clock clk -clock_fall [get_ports dec]

# the core's inputs use no clock; the outputs need only settle within the cycle
set_output_delay 0 -clock clk [get_ports {stream strobe fast ready}]

# core input stages: gate area x 8.32 fF/um2 (toxe 4.148 nm) plus 0.51 fF/um
# of overlap, the core's extracted wiring, and 10 fF for 100 um between blocks
set_load 0.024 [get_ports stream]
set_load 0.020 [get_ports fast]
set_load 0.022 [get_ports strobe]
set_load 0.025 [get_ports ready]
