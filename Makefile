# Drylad build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

CELLS := cells/gm_fc.spice
LAYOUTS := build/gds/gm_fc.gds

.PHONY: all netlist layout test pytest signoff guard-ring lock pending clean

all: netlist

netlist: $(CELLS)

cells/gm_fc.spice: cells/gm_fc.sizes.toml drylad/gmfc.py
	$(PYTHON) -m drylad netlist --sizes $< --out $@

layout: $(LAYOUTS)

build/gds/gm_fc.gds: layout/gm_fc.py cells/gm_fc.sizes.toml $(wildcard layout/lib/*.py)
	klayout -zz -r layout/gm_fc.py -rd gds=$@

guard-ring: build/gds/gm_fc.gds
	$(PYTHON) layout/rules/guard_ring.py $< gm_fc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bpf400k.toml

test: all pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
