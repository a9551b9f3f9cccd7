# ------------------------------------------------------------------------------
# Makefile: builds the sram16x16 macro views
# ------------------------------------------------------------------------------

PYTHON ?= python3
YOSYS  ?= yosys
export TMPDIR ?= /tmp

BUILD := build

.PHONY: all bist netlists layout kit-rules test signoff check read crossings sweeps curves pin-timing clean

all: bist netlists layout

# self-test logic
bist: $(BUILD)/sram_bist.sp

$(BUILD)/sram_bist.v: rtl/sram_bist.sv scripts/synth_bist.ys
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/sram_bist.yosys.log -s scripts/synth_bist.ys

$(BUILD)/sram_bist.sp: $(BUILD)/sram_bist.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# generated netlists and decks
netlists:
	$(PYTHON) spice/generate.py --check
	$(PYTHON) benches/generate.py --check

# drawn leaves, each from its own Magic script, then the core placed from them
DRAWN := sram_array sram_column sram_replica sram_core

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/sram_core.gds: $(BUILD)/layout/sram_array.gds $(BUILD)/layout/sram_column.gds $(BUILD)/layout/sram_replica.gds

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/$*.tcl < /dev/null > $(BUILD)/$*.magic.log 2>&1
	test -s $@

# latch-up and wide-metal space rules of the kit, measured on the array
kit-rules: layout
	$(PYTHON) scripts/kit_rules.py $(BUILD)/layout/sram_array.gds

# project tests
test: all
	$(PYTHON) -m pytest -q tests

# sign-off, every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each with its own log, printed whole
# once all have ended. The macro's takes every core and the others two, since
# the macro's march sets the wall time.
MAIN_CONFIG := signoff/sram16x16.toml

signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		cores=$$([ $$config = $(MAIN_CONFIG) ] || echo "-j 2"); \
		signoff run $$config $$cores > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

# The tests and the kit rules take a core or two for a minute or two; they run
# beside the sign-off rather than ahead of it.
check: all
	$(MAKE) -j 3 test kit-rules signoff

# corner crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# read access and leakage over supply and temperature, outside CI
sweeps: all
	$(PYTHON) scripts/sweep.py

# setup and hold at the input pins, outside CI
pin-timing: bist
	$(PYTHON) scripts/pin_timing.py --jobs 2

# datasheet curves, from the sweep records and the macro's last sign-off run
curves:
	$(PYTHON) scripts/plot_curves.py doc
	$(PYTHON) scripts/plot_distributions.py $(BUILD)/signoff/sram16x16 doc

# main job: the read bench at the typical corner
read: all
	signoff sim signoff/sram16x16.toml read --corner tt

clean:
	rm -rf $(BUILD)
