# every-finger: evf16 standard cells for SKY130

PYTHON ?= python3
VENV := .venv
EVF := $(VENV)/bin/evf
PYTEST := $(VENV)/bin/pytest
export PDK_ROOT ?= /opt/pdk

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
GDS := $(CELLS:%=build/gds/%.gds)

SPLIT := tests/cases/split
SPLIT_CELLS := evf16__clkinvsplit_1 evf16__einvsplit_1 evf16__stacksplit_1

.PHONY: all gds lef verilog views test unit cases signoff orders clean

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

# Test cells with split gate columns: drawn checks only, beside the library's tap
cases: build/gds/evf16__tap_2.gds build/lef/evf16.lef
	$(EVF) synth --root $(SPLIT) $(SPLIT_CELLS)
	$(EVF) lef --build $(SPLIT)/build --cells-dir $(SPLIT)/none $(SPLIT_CELLS)
	signoff run $(SPLIT)/signoff.toml --only drc,abutment,lvs,lef

signoff: all
	signoff run signoff/evf16.toml

test: unit cases signoff

# Kit ordering study, a report rather than a test
orders: | $(EVF)
	$(EVF) orders --command "make orders"

clean:
	rm -rf build $(SPLIT)/build
