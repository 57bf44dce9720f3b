# lullclock build flow

VENV ?= .venv
PYTHON := $(VENV)/bin/python
LULLCLOCK := $(VENV)/bin/lullclock
SIGNOFF ?= signoff
CONFIG := signoff/lullclock.toml

CELLS := lullclock__saff_1 lullclock__inv_1 lullclock__buf_1 lullclock__clkbuf_1
SIZES := sizes/chosen.toml
GENERATORS := tech/generators.toml
LCLAYOUT_VENV := .lclayout-venv
LCLAYOUT_TECH := tech/lclayout_sky130.py tech/lclayout_sky130.map
# lclayout's environment, where the generator file names lclayout for any cell
LCLAYOUT_NEEDED := $(shell grep -qs '= "lclayout"' $(GENERATORS) && echo lclayout-install)
SOURCES := $(wildcard src/lullclock/*.py src/lullclock/layout/*.py src/lullclock/layout/*.c)

SCHEMATICS := $(CELLS:%=build/views/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
ABSTRACTS := $(CELLS:%=build/views/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBRARIES := build/views/lib/lullclock__tt_025C_1v80.lib build/views/lib/lullclock__ss_100C_1v60.lib
MODELS := $(CELLS:%=build/views/verilog/%.v)
JOBS ?= $(shell nproc)

.PHONY: all install cells layout lef access build views extract wiring signoff test clean weights bench-layout bench-step size check-loop lib verilog block block-compare \
	lclayout-install lclayout-trial

all: build

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml setup.py src/lullclock/layout/negotiate.c
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# schematics from templates and sizes
cells: $(SCHEMATICS)

build/views/cells/%.spice: $(SIZES) $(SOURCES) | install
	$(LULLCLOCK) schematic $* --sizes $(SIZES) -o $@

# layouts from the built schematics
layout: $(LAYOUTS)

build/gds/%.gds: build/views/cells/%.spice $(SOURCES) $(GENERATORS) $(LCLAYOUT_TECH) | install $(LCLAYOUT_NEEDED)
	$(LULLCLOCK) layout $* --schematic $< -o $@ --report build/reports/layout_$*.txt

# abstracts from the layouts
lef: $(ABSTRACTS)

build/views/lef/%.lef: build/gds/%.gds $(SOURCES) | install
	$(LULLCLOCK) lef $< -o build/views/lef

# pin access of the built abstracts
access: lef
	$(PYTHON) -m lullclock.access $(ABSTRACTS) --work build/access

build: cells layout lef

# net weights of the flip-flop for the placer, from the committed schematic
weights: install
	$(PYTHON) -m lullclock.weights lullclock__saff_1 --netlist cells/lullclock__saff_1.spice \
		--netlist $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		--work build/weights -o src/lullclock/layout/weights.toml

# extracted netlists, with rc parasitics, for the characterisation
build/extracted/%.spice: build/gds/%.gds build/views/cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

# Liberty at tt and ss from the extracted netlists, one ngspice thread a session
lib: $(LIBRARIES)

$(LIBRARIES) &: $(EXTRACTED) $(ABSTRACTS) signoff/lullclock.limits.toml $(SOURCES) | install
	$(PYTHON) -m lullclock.characterise $(CELLS) --netlist $(EXTRACTED) --lef $(ABSTRACTS) \
		--jobs $(JOBS) --out build/views/lib --work build/characterise

# Verilog models with delays, setup, hold and widths from the tt Liberty
verilog: $(MODELS)

$(MODELS) &: build/views/lib/lullclock__tt_025C_1v80.lib $(SOURCES) | install
	$(PYTHON) -m lullclock.verilog $< --out build/views/verilog

# promote built views over the committed ones
views: build lib verilog
	mkdir -p cells lef lib verilog
	cp $(SCHEMATICS) cells/
	cp $(ABSTRACTS) lef/
	cp $(LIBRARIES) lib/
	cp $(MODELS) verilog/

# routed block: lullclock_demo through OpenROAD-flow-scripts on the built views, then its masters counted
BLOCK_WORK := build/block
BLOCK_ODB := $(BLOCK_WORK)/results/sky130hd/lullclock_demo/base/6_final.odb
KIT_LIBERTY = $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_LIBERTY := build/views/lib/lullclock__tt_025C_1v80.lib

block: layout lef $(LIBRARIES) | install
	block/flow.sh block/config.mk $(BLOCK_WORK)
	$(PYTHON) -m lullclock.block check $(BLOCK_ODB) --liberty $(KIT_LIBERTY) --liberty $(BLOCK_LIBERTY) \
		$(CELLS:%=--cell %) --flip-flops 23 --work $(BLOCK_WORK)/check

# the block's core on the kit's flip-flops beside lullclock_demo, written to reports/block_demo.md
block-compare: block
	block/flow.sh block/compare.mk build/block-compare
	$(PYTHON) -m lullclock.block compare --block $(BLOCK_WORK) --kit build/block-compare \
		--liberty $(KIT_LIBERTY) --block-liberty $(BLOCK_LIBERTY) --work build/block-compare/power \
		-o reports/block_demo.md

extract: build
	$(SIGNOFF) extract $(CONFIG)

# wiring report of the flip-flop from its extraction
wiring: layout
	$(SIGNOFF) extract $(CONFIG) lullclock__saff_1
	$(PYTHON) -m lullclock.wiring lullclock__saff_1 --netlist build/extracted/lullclock__saff_1.spice \
		--schematic cells/lullclock__saff_1.spice --weights src/lullclock/layout/weights.toml \
		-o reports/wiring_saff_1.md

signoff: build lib verilog block
	$(SIGNOFF) run $(CONFIG)

# one-core times of the sizing loop's step on the committed widths, median of three; CORE picks the core
bench-step: install
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m lullclock.bench_step --signoff $(SIGNOFF) $(if $(CORE),--core $(CORE))

# sizing loop: choose the flip-flop's widths and write sizes/chosen.toml and its Pareto report
TRIALS ?= 200
size: install
	$(LULLCLOCK) size lullclock__saff_1 --trials $(TRIALS) --work build/size/lullclock__saff_1

# the sizing loop's own check: two trials, then the choice rebuilt and measured afresh
# Put this tree's src first, since the virtual environment may belong to another copy of the project
check-loop: install
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m lullclock.cli check-loop lullclock__saff_1 --work build/check-loop

# one-core layout times of the flip-flop, its width sets and a schematic that can't route
bench-layout: install
	$(PYTHON) -m lullclock.layout.benchmark --match --signoff $(SIGNOFF)

# lclayout 0.0.18 in its own environment: it crashes on KLayout 0.30, whose regions
# yield polygons with properties, so it takes the last 0.29 release
lclayout-install: $(LCLAYOUT_VENV)/.installed

$(LCLAYOUT_VENV)/.installed:
	python3 -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install --quiet --upgrade pip
	$(LCLAYOUT_VENV)/bin/pip install --quiet lclayout==0.0.18 klayout==0.29.12
	touch $@

# lclayout against the gdstk generator on every cell with a schematic: three runs each,
# bounded by counts; writes reports/lclayout_trial.md and tech/generators.toml. Not part of CI
TRIAL_JOBS ?= 2
lclayout-trial: install lclayout-install
	$(PYTHON) -m lullclock.layout.trial $(CELLS) --schematics cells \
		--jobs $(TRIAL_JOBS) --signoff $(SIGNOFF) --work build/lclayout-trial \
		--report reports/lclayout_trial.md --generators $(GENERATORS)

test: install
	$(VENV)/bin/pytest -v

clean:
	rm -rf build
