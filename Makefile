# ------------------------------------------------------------------------------
# Makefile: builds the sram16x16 macro views
# ------------------------------------------------------------------------------

PYTHON ?= python3
YOSYS  ?= yosys
export TMPDIR ?= /tmp

BUILD := build

.PHONY: all bist netlists test signoff check read clean

all: bist netlists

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

# project tests
test: all
	$(PYTHON) -m pytest -q tests

# sign-off, every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# main job: the read bench at the typical corner
read: all
	signoff sim signoff/sram16x16.toml read --corner tt

clean:
	rm -rf $(BUILD)
