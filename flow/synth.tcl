set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SYNTH_DIR)] ? $::env(SYNTH_DIR) : "build/synth"}]
file mkdir $out

# abc hangs with a long TMPDIR or a set TERM
set ::env(TMPDIR) /tmp
unset -nocomplain ::env(TERM)

# read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/ddpm_mod.sv
yosys hierarchy -check -top ddpm_mod
yosys check -assert
yosys synth -top ddpm_mod -flatten

# map to sky130_fd_sc_hd
yosys dfflibmap -liberty $liberty -dont_use *__probe_* -dont_use *__lpflow_*
yosys opt
yosys abc -liberty $liberty -dont_use *__probe_* -dont_use *__lpflow_*
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
yosys check -assert -noinit
yosys tee -o $out/ddpm_mod.stat stat -liberty $liberty

yosys write_verilog -noattr -noexpr $out/ddpm_mod.v
yosys write_json $out/ddpm_mod.json
