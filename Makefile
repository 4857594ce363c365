CONFIG := signoff/ladder.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: install test pytest caps pending sim crossings signoff clean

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

# the filter at one corner, its own table
sim:
	@for bench in pass_wide pass_narrow stop; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# shortest block benches where the ranges cross, outside CI
crossings:
	@for bench in clkgen_check bias_check vref_check opamp; do \
	  signoff sim $(CONFIG) $$bench --corner ss_cold --samples 0 --at temp=85 || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner ff_hot --samples 0 --at vdd=1.62 || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner ff_hot --samples 0 --at temp=-40 || exit 1; \
	done

clean:
	rm -rf build
