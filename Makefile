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

TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
SITE := evf16site
TAP := evf16__tap_2
PINS := build/pins

CASES := tests/cases/drawn
CASE_CELLS := $(sort $(basename $(notdir $(wildcard $(CASES)/cells/*.toml))))

.PHONY: all gds lef lib verilog views test unit breaks cases pins three-state signoff orders datasheets clean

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
$(LIBS) &: $(EXTRACTED) build/lef/evf16.lef $(wildcard cells/*.toml) everyfinger/function.py $(addprefix everyfinger/characterise/,__init__.py arcs.py deck.py liberty.py measure.py run.py setup.py) signoff/evf16.limits.toml | $(ENV)
	$(EVF) characterise

lib: $(LIBS)

build/verilog/evf16.v: $(TYPICAL) $(wildcard cells/*.toml) everyfinger/verilog.py everyfinger/function.py everyfinger/characterise/liberty.py | $(ENV)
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

# Off-state capacitance of each three-state cell against its hand value, and its disable delays against a second simulation
three-state: $(LIBS) | $(ENV)
	$(EVF) three-state

unit: build/extracted/evf16__einvp_8.spice | $(ENV)
	$(PYTEST) -q tests

# Orderer's diffusion breaks on tests/cases against the brute-force minimum, and the acceptance share
breaks: | $(ENV)
	$(EVF) breaks

# Test cells with split gate columns: drawn checks only, beside the library's tap
cases: build/gds/evf16__tap_2.gds build/lef/evf16.lef
	$(EVF) synth --root $(CASES) $(CASE_CELLS)
	$(EVF) lef --build $(CASES)/build --cells-dir $(CASES)/none $(CASE_CELLS)
	signoff run $(CASES)/signoff.toml --only drc,abutment,lvs,lef

# Pin access of every row cell in all four orientations, placed and routed by OpenROAD
pins: build/lef/evf16.lef | $(ENV)
	@mkdir -p $(PINS)
	@rm -f $(PINS)/openroad.log $(PINS)/drc.rpt $(PINS)/pins.def $(PINS)/tracks.tcl
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python flow/pins_top.py build/lef/evf16.lef $(LOGIC) --tap $(TAP) \
	  --out $(PINS)/pins_top.v --tracks $(PINS)/tracks.tcl
	@echo "pins: running OpenROAD, log in $(PINS)/openroad.log"
	@(TECH_LEF=$(TECH_LEF) SITE_LEF=build/lef/$(SITE).lef SC_LEF=build/lef/evf16.lef \
	  NETLIST=$(PINS)/pins_top.v TRACKS=$(PINS)/tracks.tcl RUN_DIR=$(PINS) \
	  PLACE_SITE=$(SITE) TAP_CELL_NAME=$(TAP) \
	  openroad -exit -no_init -no_splash -threads 1 flow/pins.tcl 2>&1; \
	  echo "pins: openroad exited with $$?") | tee $(PINS)/openroad.log | grep '^pins:'; \
	$(VENV)/bin/python flow/pins_check.py $(PINS)/openroad.log $(PINS)/drc.rpt --cells $(LOGIC)

signoff: all
	signoff run signoff/evf16.toml

test: unit breaks cases pins three-state signoff

# Kit ordering study, a report rather than a test
orders: | $(ENV)
	$(EVF) orders --command "make orders"

# Datasheets beside the kit's cells, documents rather than tests
datasheets: all
	$(EVF) datasheet evf16__inv_4 --kit sky130_fd_sc_hd__inv_4
	$(EVF) datasheet evf16__einvp_8 --kit sky130_fd_sc_hd__einvp_8
	$(EVF) datasheet evf16__ebufn_8 --kit sky130_fd_sc_hd__ebufn_8
	$(EVF) datasheet evf16__mux2i_4 --kit sky130_fd_sc_hd__mux2i_4
	$(EVF) areas $(CELLS)

clean:
	rm -rf build $(CASES)/build
