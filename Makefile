# plankstack: `make` builds the generator, draws every cell and writes every view
# and report; `make test` runs the tests CI runs. Each view has its own target and
# its own run folder under build/.
SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/flow
export TMPDIR ?= /tmp
BUILD := build
PLGEN := $(BUILD)/plgen/plgen
RULES := rules/sky130_slice.yaml
CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.stk)))
KIT := $(PYTHON) -m plankstack.kit
JOBS ?= $(shell nproc)
# Simulator sessions and tool threads at once, for every flow (plankstack.tools.jobs).
export PLANKSTACK_JOBS := $(JOBS)

# Each sign-off view and the module (flow/plankstack/<module>.py) that builds and checks it.
module_gds      := gds          # GDS of each cell and of the DRC structures
module_drc      := drc          # Magic drc(full) and the kit's KLayout deck
module_xor      := xor          # no cell equals a kit cell
module_ext      := extract      # devices, C, and R+C netlists
module_lvs      := lvs          # netgen against the hand-written CDL
module_func     := funcsim      # extracted netlist against the Verilog model; tap and fill DC
module_lefcheck := lefcheck     # committed LEF, site grid, pins on shapes, OBS
module_lib      := characterise # Liberty, one ngspice session per corner
module_specify  := specify      # the Verilog specify block against the Liberty
module_bench    := bench        # an independent bench against the Liberty tables
module_block    := block        # OpenROAD place and route, DRC and LVS of the merged GDS
module_sta      := sta          # OpenSTA of the routed block at tt and ss
module_reports  := datasheet    # reports/<cell>.md beside the kit's cell
module_pair     := pair         # the pulser and latch pair against CLK beside the kit's latch and flop
module_steps    := steps        # the step law's fine-step reference (tests/test_steps.py)
VIEWS := gds drc xor ext lvs func lefcheck lib specify bench block sta reports pair steps
CI_STAGES := central sequential more

.PHONY: all deps kit rulecheck plgen cells pair-index $(VIEWS) views-central views-sequential views-more hd-ci-leak test test-plgen route-bench update-lef update-lib update-reports update-pair update-vectors rtl update-rtl-vectors hd sleepleak hd-report update-hd-report clean

# every cell, view and report, JOBS at once (the views' ngspice sessions share JOBS slots)
all: cells
	@$(MAKE) -s --no-print-directory -j$(JOBS) $(VIEWS) rtl hd-report

# What the project builds with, installed when missing (flow/install_deps.sh), once per
# build folder: its stamp is newer than the script (.ci/run runs the script itself first).
deps: $(BUILD)/.deps
$(BUILD)/.deps: flow/install_deps.sh
	@bash flow/install_deps.sh
	@mkdir -p $(@D) && touch $@

kit: deps
	@$(KIT)

# --- the generator -------------------------------------------------------------
plgen: kit $(PLGEN)
# deps only in order: it runs first, but its always-new target must not force a rebuild
$(PLGEN): $(wildcard plgen/src/*.cpp plgen/include/plgen/*.hpp plgen/tools/*.cpp plgen/test/*.cpp) plgen/CMakeLists.txt | deps
	@cmake -S plgen -B $(BUILD)/plgen -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	@cmake --build $(BUILD)/plgen -j $(JOBS) >/dev/null
	@touch $(PLGEN)

test-plgen: kit $(PLGEN)
	@cd $(BUILD)/plgen && ctest --output-on-failure

# How the maze router's time grows with the problem (a benchmark, not a test).
route-bench: kit $(PLGEN)
	@$(BUILD)/plgen/route_bench $(RULES)

# The rule table, never less strict than the kit's own rules (Magic's tech file, the
# KLayout decks): a looser table stops here, before anything is drawn with it.
rulecheck: kit
	@$(PYTHON) -m plankstack.kitrules --quiet --rules $(RULES)

# --- layout views: .mag, LEF and cell summary from each stick source ---------------
cells: rulecheck $(PLGEN)
	@for c in $(CELLS); do mkdir -p $(BUILD)/cells/$$c; \
	  $(PLGEN) --rules $(RULES) --stick cells/$$c/$$c.stk --out $(BUILD)/cells/$$c || exit 1; done
	@$(PLGEN) --rules $(RULES) --site-lef $(BUILD)/cells/plsite.lef
	@echo "cells: $(CELLS)"

# --- sign-off views ----------------------------------------------------------------
$(VIEWS): cells
	@$(PYTHON) -m plankstack.$(strip $(module_$@))
lvs func pair: ext
lefcheck: gds
sta: block
steps: lib

# A view of one CI stage's cells: `make lib@central` characterises the central stage's
# cells (plankstack.stages lists them; nothing to do when the stage has none for it).
STAGED_VIEWS := lib bench func specify reports lvs lefcheck steps
STAGED := $(foreach s,$(CI_STAGES),$(addsuffix @$(s),$(STAGED_VIEWS)))
.PHONY: $(STAGED)
view_of = $(firstword $(subst @, ,$(1)))
stage_of = $(lastword $(subst @, ,$(1)))
$(STAGED): cells
	@names="$$($(PYTHON) -m plankstack.stages $(call stage_of,$@) $(call view_of,$@))" || exit 1; \
	  [ -z "$$names" ] || $(PYTHON) -m plankstack.$(strip $(module_$(call view_of,$@))) $$names
$(addprefix lvs@,$(CI_STAGES)) $(addprefix func@,$(CI_STAGES)): ext
$(addprefix lefcheck@,$(CI_STAGES)): gds
$(foreach s,$(CI_STAGES),$(eval steps@$(s): lib@$(s)))

# --- committed views change only through these targets, never silently --------------
update-lef: cells
	@for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef cells/$$c/$$c.lef; done
	@cp $(BUILD)/cells/plsite.lef cells/plsite.lef

update-lib: cells
	@$(PYTHON) -m plankstack.characterise --update-committed
	@$(PYTHON) -m plankstack.specify --update

update-reports: cells
	@$(PYTHON) -m plankstack.datasheet --update

# reports/pl_plat_2.md: the pulsed latch and its pulser against CLK (plankstack.pair)
update-pair: ext
	@$(PYTHON) -m plankstack.pair --update

# the pair at every index slew (about 1350 transients no check reads; build/pair/pair_index.md)
pair-index: ext
	@$(PYTHON) -m plankstack.pair --index

# reports/pl_bshift8_hd.md, the hd baseline (plankstack.hdreport)
update-hd-report: sleepleak
	@$(PYTHON) -m plankstack.hdreport --update

# the function check's vectors, tests/cases/funcsim/<cell>.vec, from plankstack.funcsim's generator
update-vectors: cells
	@$(PYTHON) -m plankstack.funcsim --write-vectors

# --- pl_bshift8: the RTL on the committed vectors (plankstack.rtlsim), run folder build/rtl
rtl: kit
	@$(PYTHON) -m plankstack.rtlsim

# its vectors, tests/cases/bshift8/*.hex, from plankstack.bshift_model's model and generator
update-rtl-vectors: kit
	@$(PYTHON) -m plankstack.bshift_model --write

# --- pl_bshift8 on sky130_fd_sc_hd: ORFS (Yosys, OpenROAD) on the sky130hd platform, then
# the project's sign-off (plankstack.hdbuild); run folder build/hd
hd: kit
	@$(PYTHON) -m plankstack.hdbuild

# CI's sample of the sleep-leakage bench on the hd build (plankstack.hdreport.ci_sweep:
# hdreport.CI_STATES states at hdreport.CI_CORNERS, run folder build/sleepleak/tests)
hd-ci-leak: hd
	@$(PYTHON) -m plankstack.hdreport --ci-sweep

# the sleep-leakage bench (plankstack.sleepleak) on the hd build's routed netlist: the
# 256 parked states at tt, ss and ff, the kit Liberty's figure beside; build/sleepleak
sleepleak: hd
	@$(PYTHON) -m plankstack.sleepleak

# reports/pl_bshift8_hd.md regenerated into build/hd/report and held to the committed one
# (plankstack.hdreport: areas exactly, paths and leakage within 1 %)
hd-report: sleepleak
	@$(PYTHON) -m plankstack.hdreport

# --- tests: plgen's unit tests, then every sign-off test, in the CI order -------------
# (plankstack.stages): the central cells and the routed block, then the sequential cells
# with their Liberty arcs, then every other cell; each stage only after the one before
# passed. A stage first builds its views with every core busy (make -j, views-<stage>;
# ngspice sessions are held to JOBS across the processes by plankstack.tools), then its
# tests read them, spread over JOBS pytest workers (pytest-xdist).
views-central: rulecheck
	@$(MAKE) -s --no-print-directory -j$(JOBS) ext gds drc xor block sta rtl hd hd-ci-leak \
	  $(addsuffix @central,$(STAGED_VIEWS))
views-sequential: rulecheck
	@$(MAKE) -s --no-print-directory -j$(JOBS) pair $(addsuffix @sequential,$(STAGED_VIEWS))
views-more: rulecheck
	@$(MAKE) -s --no-print-directory -j$(JOBS) $(addsuffix @more,$(STAGED_VIEWS))

# Each tool run and test is timed into $(CI_TIME) (plankstack.tools.TIME_LOG, conftest);
# stages.tsv holds each stage's start, views-built and end times; `python3 -m
# plankstack.citime` prints the table (.ci/run does at its end).
CI_TIME := $(BUILD)/ci_time
test: kit test-plgen cells
	@rm -rf $(CI_TIME); mkdir -p $(CI_TIME); \
	for stage in $(CI_STAGES); do t0=$$(date +%s.%N); echo "=== views, stage $$stage ==="; \
	  PLANKSTACK_TIME_LOG=$(abspath $(CI_TIME))/runs.jsonl $(MAKE) -s --no-print-directory views-$$stage || exit 1; \
	  t1=$$(date +%s.%N); echo "=== tests, stage $$stage ==="; \
	  PLANKSTACK_TIME_LOG=$(abspath $(CI_TIME))/runs.jsonl PLANKSTACK_CI_STAGE=$$stage \
	    $(PYTHON) -m pytest tests -v --tb=short -p no:cacheprovider -n $(JOBS) --dist loadgroup --ci-stage $$stage; rc=$$?; \
	  echo "$$stage $$t0 $$t1 $$(date +%s.%N)" >> $(CI_TIME)/stages.tsv; \
	  [ $$rc -eq 0 ] || exit 1; done

clean:
	rm -rf $(BUILD)
