SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2

# synthesis inputs, which a trial may replace
SYNTH_LIB ?= lib/figtox_typ_3p3V_25C.lib
SYNTH_MODELS ?= cells

# make test runs every lane but the chain's at this priority
NICE ?=

# run a recipe, print its wall time, and log its wall and processor seconds under a lane
# (bash's times gives the processor time of every child that the recipe's shell has waited for)
STAGE_LOG ?= build/lanes/stages.tsv
timed = mkdir -p $(dir $(STAGE_LOG)); start=$$(date +%s.%N); status=0; { $(1); } || status=$$?; \
  times > $(STAGE_LOG).$$$$; processor=$$(awk 'NR == 2 { split($$1, u, /[ms]/); split($$2, s, /[ms]/); \
  print u[1] * 60 + u[2] + s[1] * 60 + s[2] }' $(STAGE_LOG).$$$$); rm -f $(STAGE_LOG).$$$$; \
  printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$(3)" "$(2)" "$$start" "$$(date +%s.%N)" "$$processor" "$$status" >> $(STAGE_LOG); \
  echo "stage $(2): $$(awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "%.0f", end - start }') s$$( \
    [ $$status = 0 ] || echo ", failed")"; exit $$status

# every folder of block/ with a config.mk is a routed design
DESIGNS := $(patsubst block/%/config.mk,%,$(sort $(wildcard block/*/config.mk)))

# one signoff configuration a lane, the chain's first because it is the longest
LANES := shiftreg dds_frontend dac_array ringosc figtox capture enables testchip

.PHONY: all gds lef block array design extract lib midpoint finestep pulses verilog views test unit synth lanes clean slack-library driver padload \
	$(addprefix signoff-,$(LANES)) $(addprefix rings-,$(DESIGNS) dac_array) gatelevel-capture gatelevel-enables seal seal-check \
	chip-netlist gatelevel-testchip chip chip-abstracts

all: verilog lef block array

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.library.layout --out build/gds,layout,shared)

lef: gds
	@$(call timed,$(PY) -m figtox.library.lef --gds build/gds --out build/lef,lef,shared)

# routed designs
block: $(foreach design,$(DESIGNS),build/block/$(design)/6_final.gds)

build/block/%/6_final.gds: gds
	@$(MAKE) --no-print-directory design DESIGN=$*

ifdef DESIGN
export DESIGN_DIR := block/$(DESIGN)
export RESULTS_DIR := build/block/$(DESIGN)
include $(DESIGN_DIR)/config.mk
endif

# one design, by make design DESIGN=name once the layouts are built
# the router's log goes to the design's flow.log, and its tail is shown when the flow fails
design:
	@test -n "$(DESIGN)" || { echo "name a folder of block/: make design DESIGN=dds_frontend"; false; }
	@mkdir -p $(RESULTS_DIR)
	@$(call timed,export GUARD_RING_MARGIN=$$($(PY) -m figtox.routed.guardring margin) \
	  && { openroad -exit -no_init block/flow.tcl > $(RESULTS_DIR)/flow.log 2>&1 || { tail -n 20 $(RESULTS_DIR)/flow.log; false; }; } \
	  && $(PY) -m figtox.routed.netcompare --source $(VERILOG_FILE) --final $(RESULTS_DIR)/6_final.v $(if $(filter 1,$(CLOCK_TREE)),--clock $(CLOCK_PORT)) \
	  && $(PY) block/merge.py --def $(RESULTS_DIR)/6_final.def --out $(RESULTS_DIR)/merged.gds \
	  && $(PY) -m figtox.routed.guardring draw --def $(RESULTS_DIR)/6_final.def --gds $(RESULTS_DIR)/merged.gds \
	       --out $(RESULTS_DIR)/6_final.gds --ties $(RESULTS_DIR)/guard_ring_ties.json \
	  && $(PY) -m figtox.routed.blocknet --netlist $(RESULTS_DIR)/6_final.v --ties $(RESULTS_DIR)/guard_ring_ties.json,block $(DESIGN),$(DESIGN))

# the netlist that signoff re-simulates is the one characterised
extract: gds
	@$(call timed,signoff extract signoff/figtox.toml,extraction,figtox)

lib: extract
	@$(call timed,$(NICE) $(PY) -m figtox.characterise --netlists build/extracted --out build/lib,characterisation,figtox)

# the tables between grid points, at the typical corner
midpoint: lib
	@$(call timed,$(NICE) $(PY) -m figtox.characterise.midpoint --lib build/lib/figtox_typ_3p3V_25C.lib --misses lib/midpoint_misses.txt,midpoint check,figtox)

# listed entries of the committed Liberty files against a bench whose time step a halving no longer moves
finestep: extract
	@$(call timed,$(NICE) $(PY) -m figtox.characterise.finestep --points lib/finestep_points.txt --libs lib,fine-step check,figtox)

# the flip-flop's pulse widths, simulated again with a plain bench
pulses: lib
	@$(call timed,$(NICE) $(PY) -m figtox.characterise.pulses --lib build/lib/figtox_typ_3p3V_25C.lib,pulse check,figtox)

# the pad driver's delay into its board load against a hand figure from its output resistance
driver: lib
	@$(call timed,$(PY) -m figtox.characterise.datasheet --driver build/lib,driver check,figtox)

verilog: lib
	@$(call timed,$(PY) -m figtox.library.verilog --lib build/lib/figtox_typ_3p3V_25C.lib --out build/verilog,verilog,figtox)

# copy the rebuilt views over the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

# the routed chain's netlist, which the trapezoidal stall case of the unit tests simulates
build/extracted/figtox_shiftreg.spice: build/block/shiftreg/6_final.gds
	@$(call timed,signoff extract signoff/shiftreg.toml,chain extraction,tests)

# the flip-flop's search is tested on one point of its extracted netlist
unit: $(VENV)/.installed extract build/extracted/figtox_shiftreg.spice
	@$(call timed,$(NICE) $(PY) -m pytest -q,unit tests,tests)

synth: $(VENV)/.installed
	@$(call timed,$(NICE) $(PY) -m figtox.library.synth --lib $(SYNTH_LIB) --models $(SYNTH_MODELS) --out build/synth,synthesis,figtox)

# the current-cell array, drawn from the rule table; its schematic is committed as cells/figtox_dac_array.spice
ARRAY_GDS := build/array/figtox_dac_array.gds

array: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.array.layout --out build/array,array layout,dac_array)

# the project's guard-ring deck on one layout; the front end and the array are also measured against GR.gap
$(addprefix rings-,$(DESIGNS)): rings-%: build/block/%/6_final.gds
	@$(call timed,$(NICE) $(PY) -m figtox.routed.ringcheck build/block/$*/6_final.gds \
	  $(if $(filter dds_frontend,$*),--measure --expect-gap),guard rings $*,$*)

rings-dac_array: array
	@$(call timed,$(NICE) $(PY) -m figtox.routed.ringcheck $(ARRAY_GDS) --measure --expect-gap,guard rings dac_array,dac_array)

# the library block's worst setup path at the slow corner, summed again from the Liberty tables
slack-library: build/block/library/6_final.gds
	@$(call timed,set -o pipefail; $(PY) -m figtox.routed.slack build/block/library/worst_paths_slow.rpt --lib lib/figtox_slow_3p0V_125C.lib \
	  | tee build/block/library/slack_slow.txt,slack library,figtox)

# lanes: what each configuration judges, then signoff run on it
run_signoff = @$(call timed,$(1) signoff run signoff/$(2).toml,signoff $(2),$(2))

signoff-figtox: unit verilog lef midpoint finestep pulses driver synth rings-library slack-library
	$(call run_signoff,$(NICE),figtox)

signoff-shiftreg: rings-shiftreg
	$(call run_signoff,,shiftreg)

signoff-dds_frontend: rings-dds_frontend
	$(call run_signoff,$(NICE),dds_frontend)

signoff-ringosc: rings-ringosc
	$(call run_signoff,$(NICE),ringosc)

signoff-dac_array: rings-dac_array
	$(call run_signoff,$(NICE),dac_array)

# the serial registers' bit order, in Icarus Verilog on their final netlists
gatelevel-capture gatelevel-enables: gatelevel-%: build/block/%/6_final.gds
	@$(call timed,$(NICE) $(PY) -m figtox.registers.gatelevel build/block/$*/6_final.v --work build/gatelevel/$*,gate-level $*,$*)

# the capture bench's lumped pad against the pin capacitance of the kit's pad netlist
padload: $(VENV)/.installed
	@$(call timed,$(NICE) $(PY) -m figtox.registers.padload,pad load,capture)

# the bench's slowest SCLK to SOUT at the slow corner against the Liberty's sum follows the signoff run
signoff-capture: rings-capture gatelevel-capture padload
	$(call run_signoff,$(NICE),capture)
	@$(call timed,$(PY) -m figtox.registers.capturebench compare build/signoff/capture/report.json,capture delay check,capture)

signoff-enables: rings-enables gatelevel-enables
	$(call run_signoff,$(NICE),enables)

# the test chip's seal ring, drawn from the rule table around the die, and its closure
CHIP_SIZE ?= 1200
SEAL_GDS := build/chip/seal_ring.gds

seal: $(VENV)/.installed
	@$(call timed,$(PY) -m figtox.chip.seal --size $(CHIP_SIZE) --out $(SEAL_GDS),seal ring,testchip)

seal-check: seal
	@$(call timed,$(NICE) $(PY) -m figtox.chip.sealcheck $(SEAL_GDS),seal check,testchip)

# the test chip's layout: the structures as macros inside the platform's pad ring, routed by OpenROAD, merged with
# the kit's pad cells and the seal ring, and its schematic from the routed netlist
CHIP_DIR := build/chip
CHIP_STRUCTURES := dds_frontend ringosc shiftreg capture enables

chip-abstracts: $(foreach design,$(CHIP_STRUCTURES),build/block/$(design)/6_final.gds) array
	@mkdir -p $(CHIP_DIR)/lef
	@$(call timed,for design in $(CHIP_STRUCTURES); do \
	    BLOCK_ODB=build/block/$$design/6_final.odb ABSTRACT_LEF=$(CHIP_DIR)/lef/figtox_$$design.lef \
	      openroad -exit -no_init block/testchip/abstract.tcl > $(CHIP_DIR)/abstract_$$design.log 2>&1 \
	      || { tail -n 20 $(CHIP_DIR)/abstract_$$design.log; exit 1; }; \
	  done \
	  && $(PY) -m figtox.chip.abstract $(ARRAY_GDS) --schematic cells/figtox_dac_array.spice --inputs EN --edge bottom \
	       --out $(CHIP_DIR)/lef/figtox_dac_array.lef,chip abstracts,testchip)

chip: chip-abstracts seal
	@$(call timed,{ RESULTS_DIR=$(CHIP_DIR) ABSTRACT_DIR=$(CHIP_DIR)/lef openroad -exit -no_init block/testchip/chip.tcl \
	    > $(CHIP_DIR)/flow.log 2>&1 || { tail -n 20 $(CHIP_DIR)/flow.log; false; }; } \
	  && $(PY) -m figtox.chip.merge --def $(CHIP_DIR)/6_final.def --abstracts $(CHIP_DIR)/lef --seal $(SEAL_GDS) \
	       --out $(CHIP_DIR)/figtox_testchip.gds \
	  && $(PY) -m figtox.chip.schematic --netlist $(CHIP_DIR)/6_final.v --out $(CHIP_DIR)/figtox_testchip.spice,chip,testchip)

# the chip's Verilog: no level-shifting pad, every macro on the supply pads' nets, the pads against the ring's sites
chip-netlist: $(VENV)/.installed
	@$(call timed,$(NICE) $(PY) -m figtox.chip.netlist block/testchip/testchip.v,chip netlist,testchip)

# stage k of the enable register against cell k of a behavioural array, through the kit's pad models
gatelevel-testchip: $(VENV)/.installed
	@$(call timed,$(NICE) $(PY) -m figtox.registers.gatelevel block/testchip/testchip.v --work build/gatelevel/testchip,gate-level testchip,testchip)

# the chip's layout is built here, but its configuration names no layout until DRC and LVS pass on it,
# so the run judges the locked rows and the faults
signoff-testchip: seal-check chip-netlist gatelevel-testchip chip
	$(call run_signoff,$(NICE),testchip)

lanes: $(addprefix signoff-,$(LANES))

# every lane side by side, then the lane table; -k lets the other lanes finish when one fails
test:
	@rm -f $(STAGE_LOG)
	@status=0; $(MAKE) --no-print-directory -k -j 16 --output-sync=line NICE="nice -n 10" lanes || status=$$?; \
	  echo; $(PY) -m figtox.ci.lanes $(STAGE_LOG) || status=1; exit $$status

clean:
	rm -rf build
