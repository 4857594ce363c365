PYTHON ?= python3
CTRL_CONFIG ?= signoff/ladder.toml
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl-netlist ctrl-cosim ctrl-logic ctrl-flow

# ctrl over the kit's cells for the transistor benches; fails on a cell with no [[cell]] entry
ctrl-netlist: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv tools/ctrl_synth.tcl tools/ctrl_spice.py $(CTRL_CONFIG)
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -p "tcl tools/ctrl_synth.tcl build/ctrl" > /dev/null
	$(PYTHON) tools/ctrl_spice.py build/ctrl/ctrl_gates.json --kit $(CTRL_KIT_SPICE) \
	  --config $(CTRL_CONFIG) --out $@

# ctrl for d_cosim in the whole-filter benches, built by Verilator through ngspice's vlnggen.
# vlnggen names the library after its first .v argument and builds in the working folder,
# and it exits 0 even when Verilator fails, hence the copy and the test.
ctrl-cosim: build/ctrl_cosim/ctrl_cosim.so

build/ctrl_cosim/ctrl_cosim.so: rtl/ctrl_cosim.sv rtl/ctrl.sv
	rm -rf build/ctrl_cosim
	mkdir -p build/ctrl_cosim
	cp rtl/ctrl_cosim.sv build/ctrl_cosim/ctrl_cosim.v
	cd build/ctrl_cosim && ngspice -b -- vlnggen --build-jobs 1 ctrl_cosim.v $(CURDIR)/rtl/ctrl.sv \
	  > vlnggen.log 2>&1 < /dev/null
	test -s $@

ctrl-logic:
	SIGNOFF_DIR=build/ctrl_logic tools/ctrl_logic.sh bench
	SIGNOFF_DIR=build/ctrl_logic tools/ctrl_logic.sh reset

ctrl-flow:
	$(PYTHON) tools/ctrl_flow.py
