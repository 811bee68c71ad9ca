HOLDOFF ?= 16
PACE ?= 16
STRIDE ?= 4
MOVED_CYCLES ?= 16

BUILD := build
SHIFTER_DIR := $(BUILD)/shifter
SHIFTER_LIB := $(SHIFTER_DIR)/lynx_shifter_cosim.so
SHIFTER_SOURCES := rtl/lynx_shifter_cosim.sv rtl/lynx_shifter.sv
SHIFTER_PARAMETERS := HOLDOFF=$(HOLDOFF) PACE=$(PACE) STRIDE=$(STRIDE) MOVED_CYCLES=$(MOVED_CYCLES)

.PHONY: all shifter divider test function signoff trim-part clean FORCE

all: shifter divider

# MAIN JOB
# the whole regulator from power-up through its loads, at the typical corner
function: shifter
	signoff sim signoff/lynx_rail.toml function --corner tt

# TESTS
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lynx_rail.toml

# one tester insertion of the production trim on the schematic at tt, two runs of about ten minutes
trim-part: shifter
	python3 scripts/lynx_trim.py tester --template benches/trim_tester.cir --workdir $(BUILD)/trim

# DIVIDER
# The netlist is generated and committed; this fails when the two disagree.
divider:
	@mkdir -p $(BUILD)
	python3 scripts/gen_divider.py --output $(BUILD)/divider.spice
	cmp $(BUILD)/divider.spice circuits/divider.spice

# SHIFTER
shifter: $(SHIFTER_LIB)

# Rewritten only when the parameters change, so a new HOLDOFF, PACE, STRIDE or MOVED_CYCLES
# forces a rebuild.
$(SHIFTER_DIR)/parameters: FORCE
	@mkdir -p $(@D)
	@echo "$(SHIFTER_PARAMETERS)" | cmp -s - $@ || echo "$(SHIFTER_PARAMETERS)" > $@

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is linked under that suffix. Verilator still parses it as SystemVerilog.
$(SHIFTER_LIB): $(SHIFTER_SOURCES) $(SHIFTER_DIR)/parameters
	rm -rf $(SHIFTER_DIR)/lynx_shifter_cosim_obj_dir $@
	ln -sf $(abspath rtl/lynx_shifter_cosim.sv) $(SHIFTER_DIR)/lynx_shifter_cosim.v
	cd $(SHIFTER_DIR) && ngspice vlnggen -- -Wall -GHOLDOFF=$(HOLDOFF) -GPACE=$(PACE) -GSTRIDE=$(STRIDE) \
	  -GMOVED_CYCLES=$(MOVED_CYCLES) \
	  lynx_shifter_cosim.v $(abspath rtl/lynx_shifter.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(SHIFTER_DIR)/vlnggen.log; echo "vlnggen produced no $@"; exit 1; }

clean:
	rm -rf $(BUILD)
