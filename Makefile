CARGO ?= cargo
SIGNOFF ?= signoff
IXBANK := target/release/ixbank
CONFIG := signoff/ixbank.toml
CELLS := ix_lat_x1 ix_wldrv_x4 ix_rdmux4_x1
VIEWS := build/views
BENCHES := write_skew stack_order pin_access wldrv_load fo_chain settled_arcs

# Each stage prints its wall time, so that the CI log shows where the budget goes.
define stage
	@start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all generator views commit-views rules-table unit-tests listed-misses pin-access flow-tests flow extract charz calib bench-charz cells-vs-kit signoff test clean

all: views

generator:
	$(call stage,cargo build,$(CARGO) build --release --locked)

# GDS into build/gds, every other view into build/views for the rebuilt check
views: generator
	$(call stage,generate,$(IXBANK) all --to $(VIEWS) && $(IXBANK) rules --to $(VIEWS))

# Refreshes the committed views after a change to the generator or the characterisation
commit-views: extract calib
	cp $(VIEWS)/calib/sg13g2.toml calib/sg13g2.toml
	$(IXBANK) all
	$(IXBANK) rules
	for cell in $(CELLS); do $(IXBANK) charz $$cell && $(IXBANK) verilog $$cell || exit 1; done
	$(IXBANK) sizer-vs-extracted

# The characterisation tests run ngspice on the extracted netlist
unit-tests: extract calib
	$(call stage,cargo test,$(CARGO) test --release --locked --workspace)
	$(call stage,bench tests,cd benches && python3 -m unittest -q test_ngspice_run && for bench in $(BENCHES); do (cd $$bench && python3 -m unittest -q test_run) || exit 1; done && (cd stack_order && python3 -m unittest -q test_bench) && (cd cells_vs_kit && python3 -m unittest -q test_table test_composite test_transient))

# Test cases that fail and stay in as listed misses (signoff/pending, ixbank-miss rows).
# Their result is printed and does not stop the run.
listed-misses:
	@echo "== listed misses"; \
	if { $(CARGO) test --release --locked -q -p sizer -- --ignored; \
	  $(CARGO) test --release --locked -q -p charz --test ngspice -- --ignored; } 2>&1 | grep -E "^test .* (ok|FAILED)$$|expected|from the 1 ps reference"; \
	then echo "== listed misses: printed above, not gating"; else echo "== listed misses: none ran"; exit 1; fi

# Every signal pin reached by the platform's router at each Metal2 track phase and flip
pin-access: views
	$(call stage,pin access,python3 benches/pin_access/run.py --site $(VIEWS)/lef/ixbank_site.lef $(CELLS:%=$(VIEWS)/lef/%.lef))

# ALLCELLS BLOCK
# Every row cell placed and routed by the flow on the unchanged ihp-sg13g2 platform
FLOW_RUN := build/flow/allcells
FLOW_LOGS := $(FLOW_RUN)/logs/ihp-sg13g2/allcells/base
FLOW_REPORTS := $(FLOW_RUN)/reports/ihp-sg13g2/allcells/base
FLOW_RESULTS := $(FLOW_RUN)/results/ihp-sg13g2/allcells/base
ORFS = $(MAKE) --no-print-directory -C $(FLOW_RUN) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/allcells/config.mk NUM_CORES=$$(nproc)

flow-tests:
	$(call stage,flow tests,cd flow/allcells && python3 -m unittest -q)

# The whole flow runs afresh, and its output goes to flow.log, whose end is
# printed when a stage fails.
flow: flow-tests views
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_RUN)
	python3 flow/allcells/netlist.py $(CONFIG) $(FLOW_RUN)/allcells.v
	@echo "cores: $$(nproc)"
	$(call stage,allcells flow,$(ORFS) > $(FLOW_RUN)/flow.log 2>&1 || { tail -40 $(FLOW_RUN)/flow.log; false; })
	@$(ORFS) elapsed
	$(ORFS) 3_place.odb.def > $(FLOW_RUN)/def.log 2>&1 || { cat $(FLOW_RUN)/def.log; false; }
	python3 flow/allcells/phases.py --config $(CONFIG) --netlist $(FLOW_RUN)/allcells.v $(FLOW_RESULTS)/3_place.odb.def
	python3 flow/allcells/route_check.py $(FLOW_LOGS) $(FLOW_REPORTS)

extract: views
	$(call stage,extract,$(SIGNOFF) extract $(CONFIG) $(CELLS))

# Liberty at both corners from the extracted netlist, and Verilog from the typical Liberty
charz: extract
	$(call stage,characterise,for cell in $(CELLS); do $(IXBANK) charz $$cell --to $(VIEWS) && $(IXBANK) verilog $$cell --to $(VIEWS) || exit 1; done)
	$(call stage,sizer against Liberty,$(IXBANK) sizer-vs-extracted --to $(VIEWS))

# calib/sg13g2.toml rebuilt from fan-out sweeps of the kit inverters and NAND2 and of the
# ix cells with a gate stack. The calib crate's ngspice test reads the kit cells that it
# extracts.
CALIB_CELLS := sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_nand2_1
calib: views
	$(call stage,calib extract,$(SIGNOFF) extract $(CONFIG) $(CELLS) $(CALIB_CELLS))
	$(call stage,calib,$(IXBANK) calib --to $(VIEWS))

# Wall time of the characterisation alone, on every core the machine gives
bench-charz: extract
	@echo "cores: $$(nproc)"; start=$$(date +%s); \
	for cell in $(CELLS); do $(IXBANK) charz $$cell --to build/bench-charz || exit 1; done; \
	echo "characterisation of $(CELLS) at tt and ss: $$(( $$(date +%s) - start )) s"

# The kit cells that ix cells are compared with, characterised by the same code, and the tables
# of doc/cells_vs_kit.md; not part of make test. kit_wldrv_x4 is three kit cells joined by
# composite.py, and transient.py checks some of its figures against a plain ngspice run.
KIT_CELLS := sg13g2_dlhq_1 sg13g2_ebufn_2 sg13g2_nand2_1 sg13g2_buf_4 sg13g2_inv_4 sg13g2_mux4_1
KIT_CHARZ := sg13g2_dlhq_1 sg13g2_ebufn_2 kit_wldrv_x4 sg13g2_mux4_1
KIT_JOBS ?= 2
cells-vs-kit: generator
	$(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT_CELLS)
	python3 benches/cells_vs_kit/composite.py
	rm -rf build/charz/kit
	for cell in $(KIT_CHARZ); do $(IXBANK) charz $$cell --jobs $(KIT_JOBS) --to build/charz/kit || exit 1; done
	python3 benches/cells_vs_kit/table.py
	python3 benches/cells_vs_kit/transient.py

signoff: charz
	@echo "== pending items (signoff/pending)"; cat signoff/pending
	$(call stage,signoff run,$(SIGNOFF) run $(CONFIG))

test: calib unit-tests listed-misses pin-access flow signoff

clean:
	rm -rf build
