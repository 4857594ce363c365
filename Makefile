CONFIG := signoff/ladder.toml
CONFIGS := signoff/ladder.toml signoff/ota.toml signoff/ladder_core.toml
PYTHON ?= python3
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LVS := $(PDK_ROOT)/sky130A/libs.tech/klayout/lvs/run_lvs.py

.PHONY: install test pytest caps pending layout layout-png klayout-lvs noise sim plots thd-sweep crossings signoff clean

include flow/ctrl/ctrl.mk

# what every simulation of the filter reads: the drawn op-amp and ctrl both ways
BUILT := layout ctrl-netlist ctrl-cosim

# the Python packages, and the Debian compiler that Verilator needs for the co-simulated ctrl
install:
	@command -v g++ >/dev/null 2>&1 || { apt-get update -q && apt-get install -y -q g++; }
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

caps:
	$(PYTHON) model/ladder_caps.py --check cells/ladder_core.spice

pending:
	@echo "open items, from signoff/pending:"
	@cat signoff/pending

# the drawn op-amp and capacitor network under build/layout; each script deletes its old files first
DRAWN := ota ladder_core

layout:
	for block in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null || exit 1; \
	  test -s build/layout/$$block.gds || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/ota.gds doc/ota_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/ladder_core.gds doc/ladder_core_layout.png 1600

# run_lvs.py looks for its deck under PDK_ROOT/PDK, where this kit has none, and
# finds it beside itself once PDK_ROOT is unset; it reads the schematic relative
# to the layout, hence the absolute paths. It raises on any mismatch.
klayout-lvs: layout
	mkdir -p build/klayout_lvs
	for block in $(DRAWN); do \
	  awk -f tools/kit_lvs_netlist.awk cells/$$block.spice > build/klayout_lvs/$$block.cdl && \
	  env -u PDK_ROOT $(PYTHON_EXE) $(KLAYOUT_LVS) --design=$(CURDIR)/build/layout/$$block.gds \
	    --net=$(CURDIR)/build/klayout_lvs/$$block.cdl --report=$(CURDIR)/build/klayout_lvs/$$block \
	    --output_netlist=$(CURDIR)/build/klayout_lvs/$$block.cir --run_mode=deep --thr=1 \
	    --lvs_sub=vss --set_schematic_simplify || exit 1; \
	done

# every configuration runs whole, even after one fails
signoff: $(BUILT)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: install pytest pending layout klayout-lvs signoff

# the noise estimate at one corner, as signoff runs it: the op-amp's schematic
# cells/ota.spice, since the specification names the figure a schematic estimate
noise:
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0 --out build/noise

# the filter's main benches at one corner side by side, one table
SIM_BENCHES := pass_wide pass_narrow stop startup model_wide model_narrow agree
SIM_CORES ?= 4

sim: install $(BUILT)
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNER) --samples 0 -j $(SIM_CORES) --out build/sim; \
	  status=$$?; cat build/sim/spec/table.md; exit $$status

# datasheet curves from their own runs, outside CI; the THD curve's transistor points come from
# the record of make thd-sweep. PLOT_STEPS=build/signoff/ladder takes the start-up, range-step
# and model records of the last make signoff instead
PLOT_CORES ?= 4
PLOT_STEPS ?=
PLOT_TONES := 5000,15000,20000,25000,40000,45000,50000,80000,160000

plots: $(BUILT)
	signoff sim benches/datasheet.toml tone_wide --corner tt --samples 0 -j $(PLOT_CORES) \
	  --at tone=$(PLOT_TONES) --out build/plots/response
ifeq ($(PLOT_STEPS),)
	signoff sim benches/datasheet.toml startup range_step --corner tt --samples 0 \
	  -j $(PLOT_CORES) --out build/plots/steps
	signoff sim benches/datasheet.toml model_wide --corner tt,ss_cold --samples 0 \
	  -j $(PLOT_CORES) --out build/plots/model
	$(PYTHON) tools/datasheet_plots.py build/plots doc
else
	$(PYTHON) tools/datasheet_plots.py build/plots doc --steps $(PLOT_STEPS)
endif

# transistor THD at 0.25 fc in the wide range, tt and ss_cold, outside CI: from 1 Vpp
# differential output past the model's 1 % point, 0.1 V of differential peak apart there;
# each amplitude is one input's peak, half the differential. make -j2 thd-sweep runs both
# corners side by side on THD_CORES each, and the record keeps every run, misses too.
THD_CORES ?= 3
THD_CORNERS := tt ss_cold
THD_AMPLITUDES_tt := 0.25,0.4,0.5,0.575,0.65,0.7,0.75,0.8,0.85,0.9,0.95,1.0
THD_AMPLITUDES_ss_cold := 0.25,0.35,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9

define thd_run
.PHONY: thd-sweep/$(1)
thd-sweep/$(1): $(BUILT)
	@mkdir -p build/thd_sweep
	signoff sim benches/datasheet.toml tone_wide --corner $(1) --samples 0 -j $(THD_CORES) \
	  --at amplitude=$$(THD_AMPLITUDES_$(1)) --out build/thd_sweep/$(1) \
	  || echo "thd-sweep: signoff sim at $(1) ended with an error; the record lists its runs"
endef
$(foreach corner,$(THD_CORNERS),$(eval $(call thd_run,$(corner))))

thd-sweep: $(foreach corner,$(THD_CORNERS),thd-sweep/$(corner))
	$(PYTHON) tools/thd_sweep.py build/thd_sweep doc/thd_sweep.csv $(THD_CORNERS)

# shortest block benches where the ranges cross, outside CI
CROSSING_BENCHES := clkgen_check bias_check vref_check opamp pass_wide loop_wide loop_narrow startup ota_rail_start
CROSSING_NAMES := ss_hot ff_low ff_cold ss_rc_low ff_rc_high
CROSSING_ss_hot := $(CONFIG) --corner ss_cold --at temp=85
CROSSING_ff_low := $(CONFIG) --corner ff_hot --at vdd=1.62
CROSSING_ff_cold := $(CONFIG) --corner ff_hot --at temp=-40
CROSSING_ss_rc_low := benches/crossings.toml --corner ss_rc_low
CROSSING_ff_rc_high := benches/crossings.toml --corner ff_rc_high

# signoff sim gives the same exit status for a missed row as for a failed run, so each run
# leaves a mark instead and the others go on, and the target fails at the end on any mark
define crossing_run
.PHONY: crossing/$(1)/$(2)
crossing/$(1)/$(2): $(BUILT)
	@mkdir -p build/crossings
	@rm -f build/crossings/$(1)_$(2).failed
	signoff sim $$(CROSSING_$(2)) $(1) --samples 0 -j 1 --out build/crossings/$(1)_$(2) \
	  || touch build/crossings/$(1)_$(2).failed
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),\
  $(eval $(call crossing_run,$(bench),$(crossing)))))

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),crossing/$(bench)/$(crossing)))
	@$(PYTHON) tools/crossings_table.py build/crossings doc/crossings_results.rst; status=$$?; \
	if ls build/crossings/*.failed >/dev/null 2>&1; then \
	  echo "crossings with a missed row or no result:"; \
	  ls build/crossings/*.failed; \
	  exit 1; \
	fi; exit $$status

clean:
	rm -rf build
