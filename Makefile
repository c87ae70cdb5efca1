# Drylad build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python

CELLS := cells/gm_fc.spice
LAYOUTS := build/gds/gm_fc.gds

SPEC := specs/bpf400k.toml
SYNTH := build/synth/bpf400k.json

.PHONY: all venv synth netlist layout test pytest signoff guard-ring lock pending clean

all: synth netlist

# Make the virtual environment on first use
venv: $(PYTHON)

$(PYTHON):
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "make: $(PYTHON3) is older than Python 3.11; give PYTHON3=..."; exit 1; }
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'

synth: $(SYNTH)

$(SYNTH): $(SPEC) $(wildcard drylad/*.py) | $(PYTHON)
	$(PYTHON) -m drylad synth $< --build build

netlist: $(CELLS)

cells/gm_fc.spice: cells/gm_fc.sizes.toml drylad/gmfc.py | $(PYTHON)
	$(PYTHON) -m drylad netlist --sizes $< --out $@

layout: $(LAYOUTS)

build/gds/gm_fc.gds: layout/gm_fc.py cells/gm_fc.sizes.toml $(wildcard layout/lib/*.py)
	klayout -zz -r layout/gm_fc.py -rd gds=$@

guard-ring: build/gds/gm_fc.gds | $(PYTHON)
	$(PYTHON) layout/rules/guard_ring.py $< gm_fc

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all layout
	signoff run signoff/bpf400k.toml

test: all layout guard-ring pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
