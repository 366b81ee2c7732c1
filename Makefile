MODE ?= fast
CODE ?= 22
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.DELETE_ON_ERROR:

.PHONY: build cosim tb synth layout routed sim mc crossings results test core model inl flow datasheet datasheet-waves clean

build: cosim tb synth layout routed

cosim: build/cosim/ddpm_cosim.so

# vlnggen names its library after a .v source only, so it writes .so here
build/cosim/ddpm_cosim.so: rtl/ddpm_cosim.sv rtl/ddpm_mod.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/ddpm_cosim.sv ../../rtl/ddpm_mod.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

tb: build/tb/ddpm_mod_tb.log

build/tb/ddpm_mod_tb.log: rtl/ddpm_mod.sv tests/ddpm_mod_tb.sv scripts/run_tb.sh
	scripts/run_tb.sh

synth: build/synth/ddpm_mod_cells.spice

build/synth/ddpm_mod_cells.spice: rtl/ddpm_mod.sv flow/synth.tcl scripts/synth_spice.py
	mkdir -p build/synth
	env -u TERM yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) scripts/synth_spice.py

# the modulator through the kit's stock openroad flow, then as spice for the power bench
FLOW_RESULTS := build/flow/results/sky130hd/ddpm_mod/base

routed: build/flow/ddpm_mod_routed.spice

$(FLOW_RESULTS)/6_final.odb: rtl/ddpm_mod.sv flow/config.mk flow/constraint.sdc flow/run.sh
	rm -rf build/flow && mkdir -p build/flow
	flow/run.sh > build/flow/run.log 2>&1 || { tail -40 build/flow/run.log; exit 1; }

build/flow/ddpm_mod_routed.spice: $(FLOW_RESULTS)/6_final.odb scripts/routed_spice.py
	$(PYTHON) scripts/routed_spice.py

flow: routed
	$(PYTHON) scripts/flow_check.py --summary

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null || { cat build/layout/magic.log; exit 1; }
	test -s $@ || { cat build/layout/magic.log; exit 1; }

sim: build
	$(PYTHON) scripts/sim.py --mode $(MODE) --code $(CODE) --corner $(CORNER)

mc: build
	$(PYTHON) scripts/mc.py

crossings: build
	$(PYTHON) scripts/crossings.py

# results table of the last sign-off run of the monitor, for the README
results:
	$(PYTHON) scripts/results.py

test: build
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	mkdir -p build/signoff
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { git rev-parse HEAD && git status --porcelain; } > build/signoff/$$name.head; \
	  signoff run $$config || status=1; \
	done; exit $$status

# drawn core: its own checks, then every locked row on its extraction
core: build
	signoff run signoff/core.toml
	signoff run signoff/huastep.toml

# the model's self-checking testbench on ideal parameters
model: build/model_tb/huastep_model_tb.log

build/model_tb/huastep_model_tb.log: rtl/ddpm_mod.sv model/huastep_model.sv model/huastep_model_tb.sv
	mkdir -p build/model_tb
	verilator --binary --timing --timescale 1ns/1fs -j 1 --top-module huastep_model_tb --Mdir build/model_tb/obj \
	  -o huastep_model_tb $^ > build/model_tb/build.log 2>&1 || { cat build/model_tb/build.log; exit 1; }
	build/model_tb/obj/huastep_model_tb > $@
	cat $@
	grep -qx 'failures = 0' $@

# fine-mode INL of every code from the model, on the extracted core's parameters at CORNER
inl: build
	$(PYTHON) scripts/inl.py --mode $(MODE) --corner $(CORNER)

# doc/datasheet.md and its plots from the last sign-off run, with a .noise run of the preamp at tt;
# DATASHEET_ARGS may name another run
datasheet:
	mkdir -p build/datasheet
	{ git rev-parse HEAD && git status --porcelain; } > build/datasheet/noise.head.new
	signoff sim bench/datasheet.toml preamp_noise --corner tt --at vcm=0.6,1.1 --out build/datasheet/noise > build/datasheet/noise.log 2>&1 || { cat build/datasheet/noise.log; exit 1; }
	mv build/datasheet/noise.head.new build/datasheet/noise.head
	$(PYTHON) scripts/datasheet.py $(DATASHEET_ARGS)

# power-up and step waveforms at tt alone, each folder stamped with the commit that it ran on
datasheet-waves: build
	for bench in powerup step; do \
	  stamp=build/signoff/huastep.sim.$$bench.head; \
	  { git rev-parse HEAD && git status --porcelain; } > $$stamp.new && \
	  signoff sim signoff/huastep.toml $$bench --corner tt && mv $$stamp.new $$stamp || exit 1; \
	done

clean:
	rm -rf build
