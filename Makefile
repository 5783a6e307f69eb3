SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_VIEWS := magic -dnull -noconsole -rcfile $(MAGICRC) magic/views.tcl
BUILD := build
GEN := $(BUILD)/gen/windo-gen
CELLS := $(sort $(basename $(notdir $(wildcard sticks/*.cpp))))
APT_PACKAGES := cmake g++ make libboost-graph-dev ccache python3-pytest python3-numpy python3-pip
# Debian has no gdstk; the version is pinned because its SVG writer makes the committed layout pictures
PIP_PACKAGES := gdstk==1.0.2
TOOLS := magic ngspice openroad signoff iverilog
# pytest and numpy come from apt, so the tests and the characteriser run on the system Python that apt serves
PYTHON := /usr/bin/python3
PYTEST := $(PYTHON) -m pytest

# compiles are cached on paths relative to the checkout, so a fault build in signoff's copy
# of the project recompiles only the files its patch touches
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
# the locale changes only the wording of diagnostics, and signoff runs a fault build in its own
export CCACHE_SLOPPINESS := locale
export CCACHE_MAXSIZE := 200M

CASES := $(sort $(basename $(notdir $(wildcard tests/cases/*.cpp))))
CASE_GEN := $(BUILD)/gen/windo-cases

# the kit's cells of the nearest function, characterised beside ours into build/kit only
KIT_CELLS := sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__a22o_1 sky130_fd_sc_hd__a21o_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__clkdlybuf4s50_1 \
  sky130_fd_sc_hd__clkbuf_4
# ngspice runs at once: JOBS, else the count that make -j gives, else every core
JOBS ?= $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(shell nproc))

MAGS := $(CELLS:%=$(BUILD)/mag/%.mag)
GDSS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
CORNER_NAMES := tt_025C_1v80 ss_100C_1v60
LIBS := $(CORNER_NAMES:%=$(BUILD)/lib/windo__%.lib)
KIT_LIBS := $(CORNER_NAMES:%=$(BUILD)/kit/kit__%.lib)
VERILOGS := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all deps gen views extract lib verilog kit-comparison datasheets cases release-views test pin-access check clean

all: deps views

# apt for what the machine may lack; the EDA tools come with the machine's image
deps:
	@missing=""; \
	for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi
	@for package in $(PIP_PACKAGES); do \
	  $(PYTHON) -m pip show -q $${package%%==*} >/dev/null 2>&1 || { \
	    echo "deps: installing $$package"; $(PYTHON) -m pip install -q --break-system-packages $$package; }; \
	done
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "deps: $$tool is not on PATH" >&2; exit 1; }; done
	@test -f $(MAGICRC) || { echo "deps: no sky130A under $(PDK_ROOT)" >&2; exit 1; }

gen: $(GEN)

$(GEN) $(CASE_GEN) &: $(wildcard gen/CMakeLists.txt gen/src/* gen/tests/* sticks/*.cpp tests/cases/*.cpp)
	@# a build tree copied from another checkout keeps that checkout's paths, so configure afresh
	@# and let the compiler cache supply the objects
	@if [ -f $(BUILD)/gen/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/gen" $(BUILD)/gen/CMakeCache.txt; then rm -rf $(BUILD)/gen; fi
	cmake -S gen -B $(BUILD)/gen -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache -Wno-dev >/dev/null
	cmake --build $(BUILD)/gen -j2 >/dev/null

$(BUILD)/mag/%.mag: $(GEN)
	@mkdir -p $(BUILD)/mag $(BUILD)/logs
	$(GEN) $* -o $@ 2> $(BUILD)/logs/$*.gen.log || { cat $(BUILD)/logs/$*.gen.log; exit 1; }

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(BUILD)/mag/%.mag magic/views.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/logs
	WINDO_CELL=$* WINDO_BUILD=$(BUILD) $(MAGIC_VIEWS) \
	  </dev/null >$(BUILD)/logs/$*.views.log 2>&1 || { cat $(BUILD)/logs/$*.views.log; exit 1; }
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef

views: $(MAGS) $(GDSS) $(LEFS)

# signoff's extraction is the netlist that its arcs check simulates again
$(BUILD)/extracted/windo_%.spice: $(BUILD)/gds/windo_%.gds cdl/windo_%.cdl
	signoff extract signoff/windo.toml windo_$* >/dev/null

$(KIT_EXTRACTED):
	signoff extract signoff/windo.toml $(notdir $(basename $@)) >/dev/null

extract: $(EXTRACTED) $(KIT_EXTRACTED)

lib: $(LIBS) $(KIT_LIBS)

CHARACTERISER := $(addprefix char/,__init__.py __main__.py logic.py model.py deck.py run.py liberty.py cells.toml)

$(LIBS) $(KIT_LIBS) &: $(EXTRACTED) $(KIT_EXTRACTED) $(LEFS) $(CHARACTERISER) signoff/windo.toml signoff/windo.limits.toml
	$(PYTHON) -m char --jobs $(JOBS)

# the headline comparison, committed; the run is named by the commit of the sources it was made from
RUN ?= make lib of $(shell git rev-parse --short HEAD 2>/dev/null || echo an uncommitted tree)
kit-comparison: $(LIBS) $(KIT_LIBS)
	$(PYTHON) -m char.compare $(LIBS:%=--lib %) $(KIT_LIBS:%=--kit %) --run "$(RUN)" \
	  --csv doc/kit_comparison.csv --markdown doc/kit_comparison.md

# one page per built cell, from the Liberty, signoff's spec table and the layout; committed
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
SPEC_TABLE := $(BUILD)/signoff/windo/spec/table.md
DATASHEET_RUN ?= make lib and signoff run signoff/windo.toml of $(shell git rev-parse --short HEAD 2>/dev/null || echo an uncommitted tree)

# a whole signoff run leaves the same table; this runs the spec rows alone where none is newer
$(SPEC_TABLE): $(EXTRACTED) signoff/windo.toml signoff/windo.limits.toml
	signoff run signoff/windo.toml --only spec

datasheets: $(LIBS) $(GDSS) $(LEFS) $(SPEC_TABLE) char/datasheet.py char/libparse.py char/logic.py char/cells.toml signoff/pending
	$(PYTHON) -m char.datasheet --config signoff/windo.toml --cells char/cells.toml --pending signoff/pending \
	  --spec $(dir $(SPEC_TABLE)) --kit-lef $(KIT_LEF) --run "$(DATASHEET_RUN)" --out doc/datasheets

verilog: $(VERILOGS)

$(VERILOGS) &: $(LIBS) char/verilog.py char/libparse.py
	$(PYTHON) -m char.verilog $(LIBS:%=--lib %) --out $(BUILD)/verilog

# a case the router misses leaves its log and no layout; tests/case_rate.py counts it
cases: $(CASE_GEN)
	@mkdir -p $(BUILD)/cases/mag $(BUILD)/cases/gds $(BUILD)/cases/lef $(BUILD)/cases/logs
	@for case in $(CASES); do \
	  rm -f $(BUILD)/cases/mag/$$case.mag $(BUILD)/cases/gds/$$case.gds; \
	  if $(CASE_GEN) $$case -o $(BUILD)/cases/mag/$$case.mag 2> $(BUILD)/cases/logs/$$case.gen.log; then \
	    WINDO_CELL=$$case WINDO_BUILD=$(BUILD)/cases $(MAGIC_VIEWS) \
	      </dev/null >$(BUILD)/cases/logs/$$case.views.log 2>&1 || { cat $(BUILD)/cases/logs/$$case.views.log; exit 1; }; \
	  else \
	    echo "cases: $$case was not routed, see $(BUILD)/cases/logs/$$case.gen.log"; \
	  fi; \
	done

# committed copies change only here, so signoff's rebuilt check can catch a stale one
release-views: views lib verilog
	@mkdir -p lib verilog
	cp $(MAGS) mag/
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOGS) verilog/

# some tests read the libraries and simulate their entries again
test: $(GEN) lib verilog
	cd $(BUILD)/gen && ctest --output-on-failure
	$(PYTEST) -q tests

pin-access: views
	python3 tests/pin_access.py $(LEFS)

check: views lib verilog cases test pin-access
	signoff run signoff/windo.toml
	signoff run signoff/cases.toml
	python3 tests/case_rate.py --report $(BUILD)/signoff/cases/report.json --logs $(BUILD)/cases/logs tests/cases
	@# signoff can't see a drc fault by item name (signoff/pending), so this stands in
	python3 tests/fault_items.py --clean $(BUILD)/signoff/cases/report.json \
	  --fault $(BUILD)/signoff/cases/faults/router_li1_spacing/run/report.json drc:case01

clean:
	rm -rf $(BUILD)
