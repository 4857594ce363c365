PYTHON ?= python3
CTRL_CONFIG ?= signoff/ladder.toml
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl-netlist ctrl-logic ctrl-flow

# ctrl over the kit's cells for the transistor benches; fails on a cell with no [[cell]] entry
ctrl-netlist: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv tools/ctrl_synth.tcl tools/ctrl_spice.py $(CTRL_CONFIG)
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -p "tcl tools/ctrl_synth.tcl build/ctrl" > /dev/null
	$(PYTHON) tools/ctrl_spice.py build/ctrl/ctrl_gates.json --kit $(CTRL_KIT_SPICE) \
	  --config $(CTRL_CONFIG) --out $@

ctrl-logic:
	SIGNOFF_DIR=build/ctrl_logic tools/ctrl_logic.sh bench
	SIGNOFF_DIR=build/ctrl_logic tools/ctrl_logic.sh reset

ctrl-flow:
	$(PYTHON) tools/ctrl_flow.py
