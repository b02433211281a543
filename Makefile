# lisle-quad build and checks

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The project's packages live in a virtual environment under build/, first on PATH, because the benches
# that signoff starts call python3 by name
VENV := $(CURDIR)/build/venv
BASE_PYTHON := $(shell command -v python3)
export PATH := $(VENV)/bin:$(PATH)
PYTHON := python3
# One pool of ngspice slots for the whole check, the faults' copies of the project included
export LISLE_SLOT_DIR ?= $(CURDIR)/build/slots
# signoff starts every bench run at once; the pool above, not signoff, holds ngspice to the cores
SIGNOFF_JOBS ?= 48

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
EXTRACTED := $(patsubst layout/%.py,build/merged/%.spice,$(wildcard layout/*.py))

.PHONY: all setup netlists layout extracted test signoff check loop inverter-spread converter-harness crossings clean

all: netlists

netlists: $(NETLISTS)

# What the project imports and the tools its checks call, as .ci/run installs them
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@command -v rsync >/dev/null || (apt-get update -qq && apt-get install -y -qq rsync)
	@$(BASE_PYTHON) -c 'import ensurepip, venv' 2>/dev/null || (apt-get update -qq && apt-get install -y -qq python3-venv)
	@echo "setup: virtual environment in $(VENV) from $(BASE_PYTHON)"
	@test -x $(VENV)/bin/python3 || $(BASE_PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	@touch $@

# Netlist each leaf as a subcircuit. The undo setting lets many xschem runs start at once.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $<"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1)

# Draw each cell from its script with the kit's PCells; the script also redraws its picture in doc/plots
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@echo "layout $<"
	@KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# Extract each drawn cell with signoff's Magic run and join the fingers of every drawn device again, so
# that the benches simulate one device a PCell as the schematic does
extracted: $(EXTRACTED)

build/merged/%.spice: build/gds/%.gds build/netlist/%.spice lisle/extracted.py
	@echo "extract $*"
	@signoff extract signoff/divider.toml -D joined= $* >/dev/null
	@$(PYTHON) -m lisle.extracted build/extracted/$*.spice $@

test: setup netlists
	$(PYTHON) -m pytest -q tests

# Both configurations at once, on one pool of ngspice slots; the drawn divider's report follows the loop's
signoff: setup netlists extracted
	rm -rf $(LISLE_SLOT_DIR)
	@mkdir -p build
	signoff run signoff/divider.toml -j $(SIGNOFF_JOBS) > build/divider-signoff.log 2>&1 & divider=$$!; \
	signoff run signoff/pll.toml -j $(SIGNOFF_JOBS); pll=$$?; \
	wait $$divider; drawn=$$?; \
	echo "signoff run signoff/divider.toml"; cat build/divider-signoff.log; \
	test $$pll -eq 0 && test $$drawn -eq 0

check: setup netlists test signoff

loop: setup netlists extracted
	$(PYTHON) -m lisle.hand loop --corner tt
	$(PYTHON) benches/plot_loop.py build/hand/loop-tt/forty_trajectory.csv doc/plots/lock_transient.png

# Rising-edge spread of single inverters and four-stage chains into the sampler load, CORNER=tt by default
inverter-spread: setup
	$(PYTHON) benches/inverter_spread.py --corner $(or $(CORNER),tt)

# Twenty lane converters on a sine with the kit's mismatch, e.g. ARGS="--corner tt --group output"
converter-harness: setup build/netlist/qconv.spice
	$(PYTHON) benches/converter_harness.py $(ARGS)

# The feedback bench at the twelve crossings of supply and temperature with typical, slow and fast transistors
# and passives, outside CI; the table is written to doc/crossings.md
crossings: setup netlists extracted
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
