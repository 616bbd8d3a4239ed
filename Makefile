# every-finger: evf16 standard cells for SKY130

PYTHON ?= python3
VENV := .venv
ENV := $(VENV)/bin/evf
# Run the working tree's package, so a patched copy of the project runs its own code
EVF := $(VENV)/bin/python -m everyfinger.cli
PYTEST := $(VENV)/bin/pytest
export PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
LOGIC := $(sort $(basename $(notdir $(shell grep -l '^family' cells/*.toml))))
GDS := $(CELLS:%=build/gds/%.gds)
YIELD := $(CELLS:%=build/yield/%.txt)
EXTRACTED := $(LOGIC:%=build/extracted/%.spice)
LIBS := build/lib/evf16__tt_025C_1v80.lib build/lib/evf16__ss_100C_1v60.lib
TYPICAL := build/lib/evf16__tt_025C_1v80.lib

TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
SITE := evf16site
TAP := evf16__tap_2
PINS := build/pins

BLOCK := build/block
BLOCK_LOGIC := flow/bus8.v flow/synth.ys flow/map_tbuf.v flow/map_gates.v flow/three_state.v
RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)
# Settings of the block's OpenROAD steps
BLOCK_ENV := TECH_LEF=$(TECH_LEF) SITE_LEF=build/lef/$(SITE).lef SC_LEF=build/lef/evf16.lef \
  LIB_FILES=$(TYPICAL) NETLIST=$(BLOCK)/synth.v DESIGN_NAME=bus8 RESULTS_DIR=$(BLOCK) \
  PLACE_SITE=$(SITE) CORE_UTILIZATION=0.5 CORE_MARGIN_SITES=10 PLACE_DENSITY=0.6 \
  TRACKS_TCL=flow/make_tracks.tcl TAPCELL_TCL=flow/tapcell.tcl PDN_TCL=flow/pdn.tcl \
  TAP_CELL_NAME=$(TAP) FILL_CELLS=evf16__fill_1 MIN_ROUTING_LAYER=li1 MAX_ROUTING_LAYER=met5 \
  RCX_RULES=$(RCX_RULES)
OPENROAD := openroad -exit -no_init -no_splash -threads $(shell nproc)

CASES := tests/cases/drawn
CASE_CELLS := $(sort $(basename $(notdir $(wildcard $(CASES)/cells/*.toml))))

.PHONY: all gds lef lib verilog views test unit breaks cases pins three-state constraints block block-sim block-picture yield yield-kit signoff orders datasheets clean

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

# Yield report of each cell, read from its GDS; it never stops the build
build/yield/%.txt: build/gds/%.gds everyfinger/yieldcheck.py template/evf16.toml | $(ENV)
	$(EVF) yield $*

gds: $(GDS) $(YIELD)

# Built yield reports against the committed ones: a new single contact or spacing under the margin fails
yield: $(YIELD)
	$(EVF) yield --compare

# The same reports on the kit's cells of the same names, a document rather than a test
yield-kit: $(YIELD)
	$(EVF) yield --kit --command "make yield-kit" $(CELLS)

# LEF by Magic for every cell, then the library and site LEF
build/lef/evf16.lef: $(GDS) everyfinger/magic/lef.tcl everyfinger/lef.py
	$(EVF) lef $(CELLS)

lef: build/lef/evf16.lef

# Netlists with parasitics, extracted as the sign-off extracts them
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/evf16.toml $* --out build/extract/$* --to build/extracted

# Liberty at every corner of the limits file, one ngspice process per cell and corner
$(LIBS) &: $(EXTRACTED) build/lef/evf16.lef $(wildcard cells/*.toml) everyfinger/function.py $(addprefix everyfinger/characterise/,__init__.py arcs.py deck.py flop.py liberty.py measure.py run.py setup.py) signoff/evf16.limits.toml | $(ENV)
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
	mkdir -p reports/cells reports/yield
	cp $(CELLS:%=build/report/%.txt) reports/cells/
	cp $(YIELD) reports/yield/
	$(MAKE) block
	mkdir -p reports/block
	cp $(BLOCK)/timing.md reports/block/

# Off-state capacitance of each three-state cell against its hand value, its disable delays against a second
# simulation, and its enable delays against a second simulation from the settled disabled driver
three-state: $(LIBS) | $(ENV)
	$(EVF) three-state

# Setup and hold of each flip-flop in the Liberty against a sweep of D in steps of 10 ps
constraints: $(LIBS) | $(ENV)
	$(EVF) constraints

# Unit tests, after every cell is drawn and characterised, because the yield tests read the library's GDS
# and the constraint tests the characteriser's figures of dfxtp_4
unit: $(GDS) $(LIBS) build/extracted/evf16__einvp_8.spice build/extracted/evf16__dfxtp_4.spice | $(ENV)
	$(PYTEST) -q tests

# Orderer's diffusion breaks on tests/cases against the least count, and the acceptance share
breaks: | $(ENV)
	$(EVF) breaks

# Test cells with split gate columns: drawn checks only, beside the library's tap
cases: build/gds/evf16__tap_2.gds build/lef/evf16.lef
	$(EVF) synth --root $(CASES) $(CASE_CELLS)
	$(EVF) lef --build $(CASES)/build --cells-dir $(CASES)/cells $(CASE_CELLS)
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

# Shared bus block: Yosys, OpenROAD, KLayout, OpenSTA and Icarus Verilog
$(BLOCK)/synth.v: $(BLOCK_LOGIC) lib/evf16__tt_025C_1v80.lib
	@mkdir -p $(BLOCK)
	@echo "block: synthesis, log in $(BLOCK)/synth.log"
	@yosys -q -l $(BLOCK)/synth.log flow/synth.ys 2> $(BLOCK)/synth.err || \
	  { tail -n 20 $(BLOCK)/synth.log; echo "block: synthesis failed" >&2; exit 1; }
	@cat $(BLOCK)/synth_stat.txt
	@if grep -q '\$$_' $(BLOCK)/synth_stat.txt; then echo "block: generic cells left after mapping" >&2; exit 1; fi

$(BLOCK)/1_floorplan.odb: $(BLOCK)/synth.v build/lef/evf16.lef $(TYPICAL) flow/floorplan.tcl flow/make_tracks.tcl flow/tapcell.tcl flow/pdn.tcl
	@echo "block: floorplan, taps and power grid, log in $(BLOCK)/floorplan.log"
	@$(BLOCK_ENV) $(OPENROAD) flow/floorplan.tcl > $(BLOCK)/floorplan.log 2>&1 || \
	  { tail -n 20 $(BLOCK)/floorplan.log; exit 1; }
	@grep '^block:' $(BLOCK)/floorplan.log

$(BLOCK)/2_place.odb: $(BLOCK)/1_floorplan.odb flow/place.tcl
	@echo "block: placement and fill, log in $(BLOCK)/place.log"
	@$(BLOCK_ENV) $(OPENROAD) flow/place.tcl > $(BLOCK)/place.log 2>&1 || \
	  { tail -n 20 $(BLOCK)/place.log; exit 1; }

$(BLOCK)/3_route.odb: $(BLOCK)/2_place.odb flow/route.tcl
	@echo "block: routing, log in $(BLOCK)/route.log"
	@$(BLOCK_ENV) $(OPENROAD) flow/route.tcl > $(BLOCK)/route.log 2>&1 || \
	  { tail -n 20 $(BLOCK)/route.log; exit 1; }
	@grep '^block:' $(BLOCK)/route.log

$(BLOCK)/final.odb: $(BLOCK)/3_route.odb flow/finish.tcl
	@echo "block: final views and parasitics, log in $(BLOCK)/finish.log"
	@$(BLOCK_ENV) $(OPENROAD) flow/finish.tcl > $(BLOCK)/finish.log 2>&1 || \
	  { tail -n 20 $(BLOCK)/finish.log; exit 1; }

$(BLOCK)/final.gds: $(BLOCK)/final.odb $(GDS) flow/merge_gds.py flow/evf16.map | $(ENV)
	$(VENV)/bin/python flow/merge_gds.py $(BLOCK)/final.def --lef $(TECH_LEF) --lef build/lef/evf16.lef \
	  --gds $(GDS) --map flow/evf16.map --top bus8 --out $@

$(BLOCK)/timing.md: $(BLOCK)/final.odb $(LIBS) flow/sta.tcl flow/bus8.sdc
	@LIB_TT=$(word 1,$(LIBS)) LIB_SS=$(word 2,$(LIBS)) NETLIST=$(BLOCK)/final.v DESIGN_NAME=bus8 \
	  SDC=flow/bus8.sdc SPEF=$(BLOCK)/final.spef TIMING_REPORT=$@ COMMAND="make block" COMMIT=$(COMMIT) \
	  sta -exit -no_init -no_splash flow/sta.tcl > $(BLOCK)/sta.log 2>&1 || \
	  { tail -n 20 $(BLOCK)/sta.log; exit 1; }
	@grep '^sta:' $(BLOCK)/sta.log

# Gate-level simulation of the mapped and the routed netlist
block-sim: $(BLOCK)/synth.v $(BLOCK)/final.odb build/verilog/evf16.v
	@mkdir -p $(BLOCK)/sim
	@for netlist in synth final; do \
	  log=$(BLOCK)/sim/$$netlist.log; \
	  iverilog -g2012 -gspecify -o $(BLOCK)/sim/$$netlist.vvp flow/tb_bus8.v $(BLOCK)/$$netlist.v \
	    build/verilog/evf16.v || exit 1; \
	  if vvp -n $(BLOCK)/sim/$$netlist.vvp > $$log 2>&1 && grep -q '^tb_bus8: [0-9]* steps passed' $$log; then \
	    echo "block: $$netlist.v: $$(grep '^tb_bus8: [0-9]* steps passed' $$log)"; \
	  else \
	    cat $$log; echo "block: $$netlist.v failed the testbench" >&2; exit 1; \
	  fi; \
	done

block: $(BLOCK)/final.gds $(BLOCK)/timing.md block-sim

signoff: all block
	signoff run signoff/evf16.toml

test: unit breaks cases pins three-state constraints block yield signoff

# Kit ordering study, a report rather than a test
orders: | $(ENV)
	$(EVF) orders --command "make orders"

# Datasheets beside the kit's cells, documents rather than tests
datasheets: all
	$(EVF) datasheet evf16__inv_4 --kit sky130_fd_sc_hd__inv_4
	$(EVF) datasheet evf16__einvp_8 --kit sky130_fd_sc_hd__einvp_8
	$(EVF) datasheet evf16__ebufn_8 --kit sky130_fd_sc_hd__ebufn_8
	$(EVF) datasheet evf16__mux2i_4 --kit sky130_fd_sc_hd__mux2i_4
	$(EVF) datasheet evf16__dfxtp_4 --kit sky130_fd_sc_hd__dfxtp_4
	$(EVF) areas $(CELLS)

# Picture of the routed block for doc/block.md, a document rather than a test
block-picture: $(BLOCK)/final.gds
	klayout -zz -r everyfinger/klayout/picture.py -rd gds=$(BLOCK)/final.gds -rd png=doc/block.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=800

clean:
	rm -rf build $(CASES)/build
