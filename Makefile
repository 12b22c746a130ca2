# ============================================================================
# Makefile                OCAST build, tests and sign-off
# ============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/ocast.toml
CORNER   ?= tt
SKEW     ?= 0.4n
BUILD    := build

CONTROLLER := $(BUILD)/ctrl/ocast_cosim.vvp

.PHONY: all build layout test unit signoff pending conversion bench sweeps clean

all: build

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------

build: $(CONTROLLER) layout

$(BUILD)/ctrl/ocast_cosim.vvp: rtl/ocast_ctrl.sv rtl/ocast_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

# Magic draws every leaf and the core from its script, a fresh Magic
# writes each GDS, and KLayout adds the resistors' EXTBlock to it.
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout
DRAWN  ?= ocast_opamp ocast_comparator ocast_sense ocast_capacitors ocast_reset \
          ocast_leg ocast_vcm ocast_timer ocast_core

layout: $(LAYOUT)/ocast_core.gds $(LAYOUT)/ocast_core.spice

$(LAYOUT)/ocast_core.gds: $(wildcard layout/*.tcl layout/cells/*.tcl spice/*.spice) layout/extblock.py
	mkdir -p $(LAYOUT)
	rm -f $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).mag $(LAYOUT)/$(cell).gds)
	(cd $(LAYOUT) && OCAST_CELLS="$(DRAWN)" $(MAGIC) ../../layout/draw.tcl > draw.log 2>&1) \
	    || { tail -20 $(LAYOUT)/draw.log; exit 1; }
	for cell in $(DRAWN); do \
	    (cd $(LAYOUT) && OCAST_CELL=$$cell $(MAGIC) ../../layout/draw.tcl > $$cell.log 2>&1) \
	        || { tail -20 $(LAYOUT)/$$cell.log; exit 1; }; \
	    klayout -zz -r layout/extblock.py -rd gds=$(LAYOUT)/$$cell.gds || exit 1; \
	done

$(LAYOUT)/ocast_core.spice: layout/core_netlist.py $(wildcard spice/*.spice)
	$(PYTHON) layout/core_netlist.py $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole: the drawn leaves and the core
# first, since they take seconds, then the macro. The verdict of each is the
# last line that signoff prints; SIGNOFF OPEN exits 0 and lists what stays
# pending, and any other failure fails the target after the others have run.
DRAWN_CONFIGS := $(patsubst %,signoff/%.toml,$(DRAWN))

signoff: build
	@status=0; \
	for config in $(DRAWN_CONFIGS) $(CONFIG); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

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

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------

# Each writes its section of sweeps/results.md, failures included.
SWEEPS := crossings corners mismatch offset seeds tolerance

sweeps: $(addprefix sweep-,$(SWEEPS))

sweep-%: build
	$(PYTHON) sweeps/record.py $*

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Controller bench and flow
# ----------------------------------------------------------------------------

LOGIC       := $(BUILD)/logic
LOGIC_BENCH := benches/logic/ocast_ctrl_model.sv benches/logic/ocast_ctrl_bench.sv
LOGIC_RESET := benches/logic/ocast_ctrl_reset.sv

.PHONY: logic logic-reset flow

logic:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/bench.vvp rtl/ocast_ctrl.sv $(LOGIC_BENCH)
	vvp -n $(LOGIC)/bench.vvp

logic-reset:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/reset.vvp rtl/ocast_ctrl.sv $(LOGIC_RESET)
	vvp -n $(LOGIC)/reset.vvp

# The whole ORFS run goes under build/flow and takes about 2.5 minutes.
flow:
	$(PYTHON) flow/run_flow.py
