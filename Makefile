# every-finger: evf16 standard cells for SKY130

PYTHON ?= python3
VENV := .venv
ENV := $(VENV)/bin/evf
# Run the working tree's package, so a patched copy of the project runs its own code
EVF := $(VENV)/bin/python -m everyfinger.cli
PYTEST := $(VENV)/bin/pytest
export PDK_ROOT ?= /opt/pdk

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
LOGIC := $(sort $(basename $(notdir $(shell grep -l '^family' cells/*.toml))))
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(LOGIC:%=build/extracted/%.spice)
LIBS := build/lib/evf16__tt_025C_1v80.lib build/lib/evf16__ss_100C_1v60.lib
TYPICAL := build/lib/evf16__tt_025C_1v80.lib

SPLIT := tests/cases/split
SPLIT_CELLS := evf16__clkinvsplit_1 evf16__einvsplit_1 evf16__stacksplit_1

.PHONY: all gds lef lib verilog views test unit cases three-state signoff orders datasheets clean

all: gds lef lib verilog

# Python environment from PyPI
$(ENV): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Cells: schematic, GDS and synthesis report
build/gds/%.gds: cells/%.toml template/evf16.toml $(wildcard netlists/*.sp) $(wildcard everyfinger/*.py) | $(ENV)
	$(EVF) synth $*

gds: $(GDS)

# LEF by Magic for every cell, then the library and site LEF
build/lef/evf16.lef: $(GDS) everyfinger/magic/lef.tcl everyfinger/lef.py
	$(EVF) lef $(CELLS)

lef: build/lef/evf16.lef

# Netlists with parasitics, extracted as the sign-off extracts them
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/evf16.toml $* --out build/extract/$* --to build/extracted

# Liberty at every corner of the limits file, one ngspice process per cell and corner
$(LIBS) &: $(EXTRACTED) build/lef/evf16.lef $(wildcard cells/*.toml) $(addprefix everyfinger/characterise/,__init__.py arcs.py deck.py liberty.py measure.py run.py setup.py) signoff/evf16.limits.toml | $(ENV)
	$(EVF) characterise

lib: $(LIBS)

build/verilog/evf16.v: $(TYPICAL) $(wildcard cells/*.toml) everyfinger/verilog.py | $(ENV)
	$(EVF) verilog --liberty $(TYPICAL)

verilog: build/verilog/evf16.v

# Copy the built views into the committed folders; run after a change, never in CI
views: all
	cp build/lef/evf16.lef build/lef/evf16site.lef lef/
	mkdir -p lib
	cp $(LIBS) lib/
	$(PYTHON) tests/faults/committed_delay_doubled.py
	cp build/verilog/evf16.v verilog/
	mkdir -p reports/cells
	cp $(CELLS:%=build/report/%.txt) reports/cells/

# Off-state capacitance and one disable delay of each three-state cell against their hand values
three-state: $(LIBS) | $(ENV)
	$(EVF) three-state

unit: build/extracted/evf16__einvp_8.spice | $(ENV)
	$(PYTEST) -q tests

# Test cells with split gate columns: drawn checks only, beside the library's tap
cases: build/gds/evf16__tap_2.gds build/lef/evf16.lef
	$(EVF) synth --root $(SPLIT) $(SPLIT_CELLS)
	$(EVF) lef --build $(SPLIT)/build --cells-dir $(SPLIT)/none $(SPLIT_CELLS)
	signoff run $(SPLIT)/signoff.toml --only drc,abutment,lvs,lef

signoff: all
	signoff run signoff/evf16.toml

test: unit cases three-state signoff

# Kit ordering study, a report rather than a test
orders: | $(ENV)
	$(EVF) orders --command "make orders"

# Datasheets beside the kit's cells, documents rather than tests
datasheets: all
	$(EVF) datasheet evf16__inv_4 --kit sky130_fd_sc_hd__inv_4
	$(EVF) datasheet evf16__einvp_8 --kit sky130_fd_sc_hd__einvp_8
	$(EVF) datasheet evf16__ebufn_8 --kit sky130_fd_sc_hd__ebufn_8

clean:
	rm -rf build $(SPLIT)/build
