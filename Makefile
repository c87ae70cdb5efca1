# Drylad build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# One thread for NumPy's linear algebra, so that a rerun gives the same bytes on any machine
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS := 1
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python

# Hdl21 needs Python 3.11 or 3.12, so it gets an environment of its own
HDL21_VENV := .venv-hdl21
HDL21_PYTHON := $(HDL21_VENV)/bin/python
HDL21_BASE ?= $(firstword $(foreach p,python3.12 python3.11 python3,$(if $(shell command -v $(p) >/dev/null 2>&1 && $(p) -c 'import sys; sys.exit(not (3, 11) <= sys.version_info[:2] <= (3, 12))' && echo ok),$(p))))

CELLS := cells/gm_fc.spice cells/bpf400k.spice cells/bpf400k_bias.spice
LAYOUTS := build/gds/gm_fc.gds

SPEC := specs/bpf400k.toml
SYNTH := build/synth/bpf400k.json

TABLES := build/gmid/tables.done

.PHONY: all venv synth tables size netlist layout wiring figures spread test build pytest signoff guard-ring cost lock pending clean

all: synth size netlist

# Make the virtual environment on first use
venv: $(PYTHON)

$(PYTHON):
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "make: $(PYTHON3) is older than Python 3.11; give PYTHON3=..."; exit 1; }
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'

synth: $(SYNTH)

# The prototype is held under tolerance at the cell figures of the last sizing
FIGURES := cells/gm_fc.figures.toml

$(SYNTH): $(SPEC) $(FIGURES) $(wildcard drylad/*.py) | $(PYTHON)
	$(PYTHON) -m drylad synth $< --build build --figures $(FIGURES)

tables: $(TABLES)

$(HDL21_PYTHON):
	@[ -n "$(HDL21_BASE)" ] || { echo "make: no Python 3.11 or 3.12 for Hdl21; give HDL21_BASE=..."; exit 1; }
	$(HDL21_BASE) -m venv $(HDL21_VENV)
	$(HDL21_PYTHON) -m pip install -q --upgrade pip
	$(HDL21_PYTHON) -m pip install -q ihp-hdl21==7.0.0 hdl21==7.0.0

build/gmid/dut/index.json: drylad/hdl21_duts.py | $(HDL21_PYTHON)
	$(HDL21_PYTHON) drylad/hdl21_duts.py --out build/gmid/dut

$(TABLES): build/gmid/dut/index.json drylad/gmid.py drylad/passives.py drylad/ngspice.py drylad/corners.py $(wildcard drylad/templates/*.j2) | $(PYTHON)
	$(PYTHON) -m drylad tables --dut build/gmid/dut --out build/gmid
	touch $@

size: build/size/bpf400k.json

# The sizing writes the cell's sizes, the gm bench's parameters and the corner ratios
build/size/bpf400k.json: $(SYNTH) $(TABLES) cells/gm_fc.wiring.toml drylad/size.py drylad/cellmodel.py drylad/mismatch.py drylad/ratios.py drylad/wiring.py | $(PYTHON)
	$(PYTHON) -m drylad size $(SPEC) --build build
	$(PYTHON) -m drylad.ratios --tables build/gmid --sizes cells/gm_fc.sizes.toml

cells/gm_fc.sizes.toml cells/bpf400k_bias.sizes.toml build/size/gm_bench.inc build/size/gm_fc.figures.toml: build/size/bpf400k.json

# Spread of g over 80 cells on one bias, mismatch on, each in its own ngspice run
spread: build/size/bpf400k.json cells/gm_fc.spice | $(PYTHON)
	mkdir -p build/spread
	$(PYTHON) -m drylad.spread --cells 80 --seed 11

# Keep the cell figures of the sizing for the synthesis. Run it after a sizing change and
# synthesise and size again until the prototype and the figures stop moving.
figures: build/size/gm_fc.figures.toml
	cp $< $(FIGURES)

netlist: $(CELLS)

cells/gm_fc.spice: cells/gm_fc.sizes.toml drylad/gmfc.py | $(PYTHON)
	$(PYTHON) -m drylad netlist --sizes $< --out $@

# The filter and its bias cell from the sections, the sizing and the tables' cmim fit
cells/bpf400k.spice cells/bpf400k_bias.spice &: $(SYNTH) build/size/bpf400k.json cells/bpf400k_bias.sizes.toml drylad/filter.py drylad/netlist.py | $(PYTHON)
	$(PYTHON) -m drylad filter $(SPEC) --synth $(SYNTH) --size build/size/bpf400k.json --bias cells/bpf400k_bias.sizes.toml --out cells/bpf400k.spice --bias-out cells/bpf400k_bias.spice

layout: $(LAYOUTS)

build/gds/gm_fc.gds: layout/gm_fc.py cells/gm_fc.sizes.toml $(wildcard layout/lib/*.py)
	klayout -zz -r layout/gm_fc.py -rd gds=$@

# Keep the routing capacitance of the drawn cell for the sizing's laid-out prediction.
# Run it after a layout change and size again until the sizes stop moving.
wiring: build/gds/gm_fc.gds | $(PYTHON)
	signoff extract signoff/bpf400k.toml gm_fc
	$(PYTHON) -m drylad wiring build/extracted/gm_fc.spice --out cells/gm_fc.wiring.toml

guard-ring: build/gds/gm_fc.gds | $(PYTHON)
	$(PYTHON) layout/rules/guard_ring.py $< gm_fc

# Four pytest-xdist workers, each module on one of them, so that its module-scoped sizings
# and sweeps run once. An older .venv gets the test extra first, because -n needs it.
pytest: | $(PYTHON)
	@$(PYTHON) -c 'import xdist' 2>/dev/null || { echo "make: installing the test extra into $(VENV)"; \
		$(PYTHON) -m pip install -q -e '.[test]'; }
	$(PYTHON) -m pytest -q -n 4 --dist loadscope tests

signoff: all layout
	signoff run signoff/bpf400k.toml

# Cost of one Monte Carlo ac sample at each corner, as signoff run runs it
cost: all layout | $(PYTHON)
	$(PYTHON) benches/cost.py

build: all layout guard-ring tables size

# Run one stage and print its wall time as it ends, failed or not
stage = @start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "test: $(2) took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(call stage,build,make)
	$(call stage,pytest,pytest)
	$(call stage,signoff,signoff run)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
