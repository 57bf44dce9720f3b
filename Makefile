# lullclock build flow

VENV ?= .venv
PYTHON := $(VENV)/bin/python
LULLCLOCK := $(VENV)/bin/lullclock
SIGNOFF ?= signoff
CONFIG := signoff/lullclock.toml

CELLS := lullclock__saff_1
SIZES := sizes/chosen.toml
SOURCES := $(wildcard src/lullclock/*.py src/lullclock/layout/*.py)

SCHEMATICS := $(CELLS:%=build/views/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
ABSTRACTS := $(CELLS:%=build/views/lef/%.lef)

.PHONY: all install cells layout lef build views extract signoff test clean

all: build

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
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

build/gds/%.gds: build/views/cells/%.spice $(SOURCES) | install
	$(LULLCLOCK) layout $* --schematic $< -o $@ --report build/reports/layout_$*.txt

# abstracts from the layouts
lef: $(ABSTRACTS)

build/views/lef/%.lef: build/gds/%.gds $(SOURCES) | install
	$(LULLCLOCK) lef $< -o build/views/lef

build: cells layout lef

# promote built views over the committed ones
views: build
	mkdir -p cells lef
	cp $(SCHEMATICS) cells/
	cp $(ABSTRACTS) lef/

extract: build
	$(SIGNOFF) extract $(CONFIG)

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: install
	$(VENV)/bin/pytest -v

clean:
	rm -rf build
