HOLDOFF ?= 16
TAKEBACK_HOLDOFF ?= 128
PACE ?= 16
STRIDE ?= 4
MOVED_CYCLES ?= 16

BUILD := build
SHIFTER_DIR := $(BUILD)/shifter
SHIFTER_LIB := $(SHIFTER_DIR)/lynx_shifter_cosim.so
SHIFTER_SOURCES := rtl/lynx_shifter_cosim.sv rtl/lynx_shifter.sv
SHIFTER_PARAMETERS := HOLDOFF=$(HOLDOFF) TAKEBACK_HOLDOFF=$(TAKEBACK_HOLDOFF) PACE=$(PACE) STRIDE=$(STRIDE) MOVED_CYCLES=$(MOVED_CYCLES)

.PHONY: all shifter divider layout extract test function signoff trim-part crossings clean FORCE

all: shifter divider layout extract

# MAIN JOB
# the whole regulator from power-up through its loads, at the typical corner
function: shifter
	signoff sim signoff/lynx_rail.toml function --corner tt

# TESTS
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lynx_rail.toml
	signoff run signoff/lynx_core.toml

# one tester insertion of the production trim on the schematic at tt, two runs of about ten minutes
trim-part: shifter
	python3 scripts/lynx_trim.py tester --template benches/trim_tester.cir --workdir $(BUILD)/trim

# DIVIDER
# The netlist is generated and committed; this fails when the two disagree.
divider:
	@mkdir -p $(BUILD)
	python3 scripts/gen_divider.py --output $(BUILD)/divider.spice
	cmp $(BUILD)/divider.spice circuits/divider.spice

# LAYOUT
# The core drawn by Magic from its netlists, and the schematic that LVS compares it with.
LAYOUT_DIR := $(BUILD)/layout
CORE_SOURCES := $(addprefix circuits/,lynx_core.spice power_stage.spice replica.spice error_amp.spice \
  load_copy.spice vg_clamp.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_DIR)/lynx_core.gds $(LAYOUT_DIR)/lynx_core.spice

$(LAYOUT_DIR)/lynx_core.gds: layout/lynx_core.tcl $(CORE_SOURCES)
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/lynx_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 || { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -f $@ || { cat $(LAYOUT_DIR)/magic.log; echo "magic wrote no $@"; exit 1; }

$(LAYOUT_DIR)/lynx_core.spice: layout/lvs_reference.py $(CORE_SOURCES)
	@mkdir -p $(@D)
	python3 layout/lvs_reference.py $@

# EXTRACTION
# Magic's netlist of the drawn core, as the sign-off extracts it, with its parallel
# fingers merged so that each group is evaluated once. The core's sign-off simulates it.
EXTRACT_DIR := $(BUILD)/extracted

extract: $(EXTRACT_DIR)/lynx_core_merged.spice

$(EXTRACT_DIR)/lynx_core.spice: $(LAYOUT_DIR)/lynx_core.gds $(LAYOUT_DIR)/lynx_core.spice signoff/lynx_core.toml
	signoff extract signoff/lynx_core.toml lynx_core -D extracted= --out $(EXTRACT_DIR)/log

$(EXTRACT_DIR)/lynx_core_merged.spice: $(EXTRACT_DIR)/lynx_core.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

# SHIFTER
shifter: $(SHIFTER_LIB)

# Rewritten only when the parameters change, so a new value of any of them forces a rebuild.
$(SHIFTER_DIR)/parameters: FORCE
	@mkdir -p $(@D)
	@echo "$(SHIFTER_PARAMETERS)" | cmp -s - $@ || echo "$(SHIFTER_PARAMETERS)" > $@

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is linked under that suffix. Verilator still parses it as SystemVerilog.
$(SHIFTER_LIB): $(SHIFTER_SOURCES) $(SHIFTER_DIR)/parameters
	rm -rf $(SHIFTER_DIR)/lynx_shifter_cosim_obj_dir $@
	ln -sf $(abspath rtl/lynx_shifter_cosim.sv) $(SHIFTER_DIR)/lynx_shifter_cosim.v
	cd $(SHIFTER_DIR) && ngspice vlnggen -- -Wall -GHOLDOFF=$(HOLDOFF) -GTAKEBACK_HOLDOFF=$(TAKEBACK_HOLDOFF) \
	  -GPACE=$(PACE) -GSTRIDE=$(STRIDE) \
	  -GMOVED_CYCLES=$(MOVED_CYCLES) \
	  lynx_shifter_cosim.v $(abspath rtl/lynx_shifter.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(SHIFTER_DIR)/vlnggen.log; echo "vlnggen produced no $@"; exit 1; }

clean:
	rm -rf $(BUILD)

# CROSSINGS
# The configuration lives outside signoff/ so that CI leaves it out. One bench at a time
# with -j 2 keeps this to two ngspice runs. A bench that misses a row, fails or times out
# is named at the end, and the others still run.
CROSSINGS_DIR := $(BUILD)/crossings
CROSSINGS_CONFIG := crossings/lynx_rail_crossings.toml
CROSSINGS_CORNERS := ss_cold_high_supply,ff_hot_low_supply,ff_hot_high_passives,ss_cold_low_passives

crossings:
	@mkdir -p $(CROSSINGS_DIR)
	@failed=""; \
	for bench in bias_startup replica_dc remove_budget window_margin loop_gain psr_frozen; do \
	  case $$bench in \
	    loop_gain) sweep="--at iload=0.5m,10m --at cload=50p,2n";; \
	    psr_frozen) sweep="--at iload=0.5m,10m --at cload=500p";; \
	    *) sweep="";; \
	  esac; \
	  echo "crossings: $$bench"; \
	  timeout 3600 signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS_CORNERS) --samples 0 -j 2 \
	    $$sweep --out $(CROSSINGS_DIR)/$$bench > $(CROSSINGS_DIR)/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  cat $(CROSSINGS_DIR)/$$bench.log; \
	done; \
	test -z "$$failed" || { echo "crossings: missed a row, failed or timed out:$$failed"; exit 1; }
