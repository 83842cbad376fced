CARGO ?= cargo
SIGNOFF ?= signoff
IXBANK := target/release/ixbank
CONFIG := signoff/ixbank.toml
CELLS := ix_lat_x1
VIEWS := build/views
BENCHES := write_skew stack_order pin_access

# Each stage prints its wall time, so that the CI log shows where the budget goes.
define stage
	@start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all generator views commit-views rules-table unit-tests listed-misses pin-access extract signoff test clean

all: views

generator:
	$(call stage,cargo build,$(CARGO) build --release --locked)

# GDS into build/gds, every other view into build/views for the rebuilt check
views: generator
	$(call stage,generate,$(IXBANK) all --to $(VIEWS) && $(IXBANK) rules --to $(VIEWS))

# Refreshes the committed views after a change to the generator
commit-views: generator
	$(IXBANK) all
	$(IXBANK) rules

unit-tests:
	$(call stage,cargo test,$(CARGO) test --release --locked --workspace)
	$(call stage,bench tests,cd benches && python3 -m unittest -q test_ngspice_run && for bench in $(BENCHES); do (cd $$bench && python3 -m unittest -q test_run) || exit 1; done)

# Test cases that fail and stay in as listed misses (signoff/pending, ixbank-miss rows).
# Their result is printed and does not stop the run.
listed-misses:
	@echo "== listed misses"; \
	if $(CARGO) test --release --locked -q -p sizer -- --ignored 2>&1 | grep -E "^test .* (ok|FAILED)$$|expected"; \
	then echo "== listed misses: printed above, not gating"; else echo "== listed misses: none ran"; exit 1; fi

# Every signal pin reached by the platform's router at each Metal2 track phase and flip
pin-access: views
	$(call stage,pin access,python3 benches/pin_access/run.py --site $(VIEWS)/lef/ixbank_site.lef $(CELLS:%=$(VIEWS)/lef/%.lef))

extract: views
	$(call stage,extract,$(SIGNOFF) extract $(CONFIG) $(CELLS))

signoff: extract
	@echo "== pending items (signoff/pending)"; cat signoff/pending
	$(call stage,signoff run,$(SIGNOFF) run $(CONFIG))

test: unit-tests listed-misses pin-access signoff

clean:
	rm -rf build
