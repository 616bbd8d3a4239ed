# every-finger: evf16 standard cells for SKY130

PYTHON ?= python3
VENV := .venv
EVF := $(VENV)/bin/evf
PYTEST := $(VENV)/bin/pytest
export PDK_ROOT ?= /opt/pdk

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds lef verilog views test unit signoff clean

all: gds lef verilog

# Python environment from PyPI
$(EVF): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Cells: schematic, GDS and synthesis report
build/gds/%.gds: cells/%.toml template/evf16.toml $(wildcard netlists/*.sp) $(wildcard everyfinger/*.py) | $(EVF)
	$(EVF) synth $*

gds: $(GDS)

# LEF by Magic for every cell, then the library and site LEF
build/lef/evf16.lef: $(GDS) everyfinger/magic/lef.tcl everyfinger/lef.py
	$(EVF) lef $(CELLS)

lef: build/lef/evf16.lef

verilog: | $(EVF)
	$(EVF) verilog

# Copy the built views into the committed folders; run after a change, never in CI
views: all
	cp build/lef/evf16.lef build/lef/evf16site.lef lef/
	cp build/verilog/evf16.v verilog/
	mkdir -p reports/cells
	cp $(CELLS:%=build/report/%.txt) reports/cells/

unit: | $(EVF)
	$(PYTEST) -q tests

signoff: all
	signoff run signoff/evf16.toml

test: unit signoff

clean:
	rm -rf build
