PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2

# synthesis inputs, which a trial may replace
SYNTH_LIB ?= lib/figtox_typ_3p3V_25C.lib
SYNTH_MODELS ?= cells

# the library's lane of make test runs below the structures' benches, which are the longest part of it
NICE ?=

# run a recipe and print its wall time
timed = s=$$(date +%s); $(1) && echo "stage $(2): $$(( $$(date +%s) - s )) s"

.PHONY: all gds lef block array rings design extract lib midpoint pulses verilog views test unit synth signoff signoff-cells signoff-structures check-library check-structures clean

all: verilog lef block array

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.layout --out build/gds,layout)

lef: gds
	@$(call timed,$(PY) -m figtox.lef --gds build/gds --out build/lef,lef)

# every folder of block/ with a config.mk is a routed design
DESIGNS := $(patsubst block/%/config.mk,%,$(sort $(wildcard block/*/config.mk)))

block: gds lef
	@for design in $(DESIGNS); do $(MAKE) --no-print-directory design DESIGN=$$design || exit 1; done

ifdef DESIGN
export DESIGN_DIR := block/$(DESIGN)
export RESULTS_DIR := build/block/$(DESIGN)
include $(DESIGN_DIR)/config.mk
endif

# one design, by make design DESIGN=name once the layouts and LEF are built
# the router's log goes to the design's flow.log, and its tail is shown when the flow fails
design:
	@test -n "$(DESIGN)" || { echo "name a folder of block/: make design DESIGN=dds_frontend"; false; }
	@mkdir -p $(RESULTS_DIR)
	@$(call timed,export GUARD_RING_MARGIN=$$($(PY) -m figtox.guardring margin) \
	  && { openroad -exit -no_init block/flow.tcl > $(RESULTS_DIR)/flow.log 2>&1 || { tail -n 20 $(RESULTS_DIR)/flow.log; false; }; } \
	  && $(PY) -m figtox.netcompare --source $(VERILOG_FILE) --final $(RESULTS_DIR)/6_final.v $(if $(filter 1,$(CLOCK_TREE)),--clock $(CLOCK_PORT)) \
	  && $(PY) block/merge.py --def $(RESULTS_DIR)/6_final.def --out $(RESULTS_DIR)/merged.gds \
	  && $(PY) -m figtox.guardring draw --def $(RESULTS_DIR)/6_final.def --gds $(RESULTS_DIR)/merged.gds \
	       --out $(RESULTS_DIR)/6_final.gds --ties $(RESULTS_DIR)/guard_ring_ties.json \
	  && $(PY) -m figtox.blocknet --netlist $(RESULTS_DIR)/6_final.v --ties $(RESULTS_DIR)/guard_ring_ties.json,block $(DESIGN))

# the netlist that signoff re-simulates is the one characterised
extract: gds
	@$(call timed,signoff extract signoff/figtox.toml,extraction)

lib: extract
	@$(call timed,$(NICE) $(PY) -m figtox.characterise --netlists build/extracted --out build/lib,characterisation)

# the tables between grid points, at the typical corner
midpoint: lib
	@$(call timed,$(NICE) $(PY) -m figtox.midpoint --lib build/lib/figtox_typ_3p3V_25C.lib --misses lib/midpoint_misses.txt,midpoint check)

# the flip-flop's pulse widths, simulated again with a plain bench
pulses: lib
	@$(call timed,$(NICE) $(PY) -m figtox.pulses --lib build/lib/figtox_typ_3p3V_25C.lib,pulse check)

verilog: lib
	@$(call timed,$(PY) -m figtox.verilog --lib build/lib/figtox_typ_3p3V_25C.lib --out build/verilog,verilog)

# copy the rebuilt views over the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

unit: $(VENV)/.installed
	@$(call timed,$(PY) -m pytest -q,unit tests)

synth: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.synth --lib $(SYNTH_LIB) --models $(SYNTH_MODELS) --out build/synth,synthesis)

signoff: signoff-cells signoff-structures

signoff-cells:
	@$(call timed,$(NICE) signoff run signoff/figtox.toml,signoff cells)

signoff-structures:
	@$(call timed,signoff run signoff/structures.toml,signoff structures)

# the current-cell array, drawn from the rule table; its schematic is committed as cells/figtox_dac_array.spice
ARRAY_GDS := build/array/figtox_dac_array.gds

array: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.arraylayout --out build/array,array layout)

# the project's guard-ring deck on every routed design and on the array, and the least gap of the front
# end and of the array against the GR.gap that the generators draw
rings: block array
	@$(call timed,$(PY) -m figtox.ringcheck $(foreach design,$(DESIGNS),build/block/$(design)/6_final.gds) $(ARRAY_GDS) \
	  && $(PY) -m figtox.ringcheck --measure --expect-gap 1.0 build/block/dds_frontend/6_final.gds $(ARRAY_GDS),guard rings)

# two lanes, so that the structures' benches start as soon as the blocks are routed
check-structures: rings array
	@$(MAKE) --no-print-directory signoff-structures

check-library: unit verilog midpoint pulses synth block
	@$(MAKE) --no-print-directory signoff-cells

test:
	@$(MAKE) --no-print-directory -j2 --output-sync=line NICE="nice -n 10" check-structures check-library

clean:
	rm -rf build
