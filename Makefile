MODE ?= fast
CODE ?= 22
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.DELETE_ON_ERROR:

.PHONY: build cosim tb synth layout routed sim mc crossings results test core inl flow datasheet clean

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
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# drawn core: its own checks, then every locked row on its extraction
core: build
	signoff run signoff/core.toml
	signoff run signoff/huastep.toml

inl datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
