# ============================================================================
# Makefile                OCAST build, tests and sign-off
# ============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/ocast.toml
CORNER   ?= tt
SKEW     ?= 0.4n
BUILD    := build

CONTROLLER := $(BUILD)/ctrl/ocast_cosim.vvp $(BUILD)/ctrl/ocast_cosim_pair.vvp

.PHONY: all build test unit signoff pending conversion bench clean

all: build

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------

build: $(CONTROLLER)

$(BUILD)/ctrl/ocast_cosim.vvp: rtl/ocast_ctrl.sv rtl/ocast_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/ctrl/ocast_cosim_pair.vvp: rtl/ocast_ctrl.sv rtl/ocast_cosim.sv rtl/ocast_cosim_pair.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# The verdict is the last line that signoff prints. SIGNOFF OPEN exits 0 and
# lists what stays pending.
signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# ----------------------------------------------------------------------------
# Single runs while designing
# ----------------------------------------------------------------------------

conversion: build
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER) --at skew=$(SKEW)

bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
