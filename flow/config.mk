HUASTEP := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ddpm_mod
export DESIGN_NICKNAME = ddpm_mod
export PLATFORM = sky130hd

export VERILOG_FILES = $(HUASTEP)/rtl/ddpm_mod.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HUASTEP)/flow/constraint.sdc

# the liberty views nearest the locked ss_cold and ff_hot corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the flow reads the sdc's period as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 62500

# 16 MHz needs no clkbuf_16 tree: small buffers and no dummy loads, for power
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# about 250 cells: a small core, roomy enough for the 16 pins
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 1
