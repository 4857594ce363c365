CONFIG := signoff/ladder.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: install test pytest caps pending noise sim crossings signoff clean

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

caps:
	$(PYTHON) model/ladder_caps.py --check cells/ladder.spice

pending:
	@echo "open items, from signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

test: install pytest pending signoff

# the noise row's stand-in: signoff takes no figure from a command that leaves
# $SIGNOFF_NETLIST unread, and this estimate reads the op-amp schematic
noise:
	@mkdir -p build/noise
	@printf '.lib "%s/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n.param vdd=1.8\n' \
	  "$(PDK_ROOT)" > build/noise/header.spice
	SIGNOFF_HEADER=build/noise/header.spice SIGNOFF_DIR=build/noise SIGNOFF_TEMP=27 SIGNOFF_VDD=1.8 \
	  $(PYTHON) model/noise_estimate.py --limit 250

# the filter at one corner, its own table
sim:
	@for bench in pass_wide pass_narrow stop; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# shortest block benches where the ranges cross, outside CI
CROSSING_BENCHES := clkgen_check bias_check vref_check opamp pass_wide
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
crossing/$(1)/$(2):
	@mkdir -p build/crossings
	@rm -f build/crossings/$(1)_$(2).failed
	signoff sim $$(CROSSING_$(2)) $(1) --samples 0 -j 1 --out build/crossings/$(1)_$(2) \
	  || touch build/crossings/$(1)_$(2).failed
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),\
  $(eval $(call crossing_run,$(bench),$(crossing)))))

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),crossing/$(bench)/$(crossing)))
	@if ls build/crossings/*.failed >/dev/null 2>&1; then \
	  echo "crossings with a missed row or no result:"; \
	  ls build/crossings/*.failed; \
	  exit 1; \
	fi

clean:
	rm -rf build
