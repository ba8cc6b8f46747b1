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

.PHONY: all deps kit plgen cells gds drc ext lvs func lefcheck lib bench specify block sta xor reports update-reports \
        test test-plgen update-lef update-lib clean

all: cells gds drc lvs func lefcheck lib bench block sta xor reports

deps:
	@bash flow/install_deps.sh

kit: deps
	@$(KIT)

# --- the generator -------------------------------------------------------
plgen: kit $(PLGEN)
$(PLGEN): deps $(wildcard plgen/src/*.cpp plgen/include/plgen/*.hpp plgen/tools/*.cpp plgen/test/*.cpp) plgen/CMakeLists.txt
	@cmake -S plgen -B $(BUILD)/plgen -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	@cmake --build $(BUILD)/plgen -j $(JOBS) >/dev/null
	@touch $(PLGEN)

test-plgen: kit $(PLGEN)
	@cd $(BUILD)/plgen && ctest --output-on-failure

# --- layout views: .mag, LEF and cell summary from each stick source --------
cells: kit $(PLGEN)
	@for c in $(CELLS); do mkdir -p $(BUILD)/cells/$$c; \
	  $(PLGEN) --rules $(RULES) --stick cells/$$c/$$c.stk --out $(BUILD)/cells/$$c || exit 1; done
	@$(PLGEN) --rules $(RULES) --site-lef $(BUILD)/cells/plsite.lef
	@echo "cells: $(CELLS)"

# Committed LEF changes only through this target, never silently.
update-lef: cells
	@for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef cells/$$c/$$c.lef; done
	@cp $(BUILD)/cells/plsite.lef cells/plsite.lef

clean:
	rm -rf $(BUILD)

# --- sign-off views (each its own run folder under build/) --------------------
gds: cells
	@$(PYTHON) -m plankstack.gds

drc: cells
	@$(PYTHON) -m plankstack.drc

xor: cells
	@$(PYTHON) -m plankstack.xor

ext: cells
	@$(PYTHON) -m plankstack.extract

lvs: ext
	@$(PYTHON) -m plankstack.lvs

func: ext
	@$(PYTHON) -m plankstack.funcsim

lefcheck: cells gds
	@$(PYTHON) -m plankstack.lefcheck

block: cells
	@$(PYTHON) -m plankstack.block

sta: block
	@$(PYTHON) -m plankstack.sta

reports: cells
	@$(PYTHON) -m plankstack.datasheet

update-reports: cells
	@$(PYTHON) -m plankstack.datasheet --update

# --- tests: plgen's unit tests, then every sign-off test --------------------------
test: kit test-plgen cells
	@$(PYTHON) -m pytest tests -q -p no:cacheprovider

# --- Liberty, the Verilog specify block, the independent bench -------------------
lib: cells
	@$(PYTHON) -m plankstack.characterise

specify: cells
	@$(PYTHON) -m plankstack.specify

bench: cells
	@$(PYTHON) -m plankstack.bench

# Committed Liberty and specify change only through this target.
update-lib: cells
	@$(PYTHON) -m plankstack.characterise --update-committed
	@$(PYTHON) -m plankstack.specify --update
