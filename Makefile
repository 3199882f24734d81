# Clenza: the LNA from its sizing file to a signed-off layout.
# `make` sets up and builds the LNA and runs its quick benches at tt; `make test` adds the unit
# tests and the whole sign-off.

SHELL := /bin/sh
VENV := .venv
PYTHON := $(VENV)/bin/python
SIZING := design/lna/sizing.toml
TEMPLATES := $(wildcard clenza/templates/*.j2)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv tables netlist layout gds guard-ring antenna quick test signoff mismatch second rbias_nd estimate clean

all: venv tables netlist gds quick

# tools the flow needs; a missing one stops make with one line
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
ifeq ($(wildcard $(MAGICRC)),)
$(error no sky130A under PDK_ROOT ($(PDK_ROOT)))
endif
ifeq ($(shell command -v ngspice),)
$(error ngspice is not on PATH)
endif
ifeq ($(shell command -v magic),)
$(error magic is not on PATH)
endif
ifeq ($(shell command -v signoff),)
$(error signoff is not on PATH)
endif
endif

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# corner lookup tables of the kit's transistors, two ngspice processes at once
tables: build/tables/done

build/tables/done: signoff/corners.limits.toml $(SIZING) clenza/tables.py clenza/spice.py clenza/corners.py clenza/sizing.py clenza/templates/table.sp.j2 \
		clenza/passives.py clenza/templates/passives.sp.j2 | $(VENV)/.installed
	$(PYTHON) -m clenza tables

# schematic netlist and the dc bench, whose replicas follow the sizing
netlist: netlist/lna.spice

netlist/lna.spice tests/cases/lna/dc.sp &: $(SIZING) $(TEMPLATES) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza netlist $(SIZING) netlist/lna.spice --dc-bench tests/cases/lna/dc.sp

# Magic Tcl from the sizing, then the GDS
layout: build/lna/lna.tcl

build/lna/lna.tcl: $(SIZING) $(TEMPLATES) $(wildcard clenza/layout/*.py) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza layout $(SIZING) build/lna/lna.tcl --gds build/gds/lna.gds

gds: build/gds/lna.gds

build/gds/lna.gds: build/lna/lna.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) build/lna/lna.tcl </dev/null > build/lna/magic.log 2>&1 \
		|| { tail -20 build/lna/magic.log; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@ (build/lna/magic.log)"; exit 1; }

# per-slice layout estimate, fitted to the extraction of the LNA's own layout (committed)
estimate: netlist gds
	signoff extract signoff/lna.toml lna --to build/estimate
	$(PYTHON) -m clenza estimate $(SIZING) --extraction build/estimate/lna.spice --out design/lna/layout_estimate.toml

# closed tap ring around the input pair, on its body net
guard-ring: build/gds/lna.gds
	$(PYTHON) -m clenza.checks.guard_ring build/gds/lna.gds

# Magic's antenna check of the LNA, which the sign-off does not run
antenna: build/gds/lna.gds
	$(PYTHON) -m clenza.checks.antenna build/gds/lna.gds

# rf and dc benches at tt on the extracted layout
quick: netlist gds
	signoff sim signoff/lna.toml rf --corner tt
	signoff sim signoff/lna.toml dc --corner tt

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) antenna
	$(MAKE) signoff
	$(MAKE) mismatch

signoff: netlist gds
	signoff run signoff/lna.toml

# The model's mismatch sigmas at tt against sign-off's 30 samples on the extraction (with the layout
# estimate), then against 30 samples of the rf and dc benches on the schematic (without it). Both
# comparisons run before the target fails.
SAMPLES := build/signoff/lna/spec/values.csv

mismatch: netlist gds
	@test -s $(SAMPLES) || { echo "make mismatch: no $(SAMPLES); run make signoff first"; exit 1; }
	@test $(SAMPLES) -nt build/gds/lna.gds -a $(SAMPLES) -nt netlist/lna.spice \
		|| { echo "make mismatch: $(SAMPLES) is older than the layout or the netlist; run make signoff"; exit 1; }
	signoff sim signoff/lna.toml rf --corner tt --schematic --samples 30 > build/mismatch_rf.log \
		|| { tail -5 build/mismatch_rf.log; exit 1; }
	signoff sim signoff/lna.toml dc --corner tt --schematic --samples 30 > build/mismatch_dc.log \
		|| { tail -5 build/mismatch_dc.log; exit 1; }
	status=0; \
	$(PYTHON) -m clenza mismatch $(SIZING) --layout estimate --values $(SAMPLES) || status=1; \
	$(PYTHON) -m clenza mismatch $(SIZING) --values build/signoff/lna.sim.rf/spec/values.csv \
		--dc-runs build/signoff/lna.sim.dc/spec/dc || status=1; \
	exit $$status

# held-out second sizing, drawn and extracted
SECOND_SIZING := tests/cases/lna/estimate/sizing.toml
SECOND_CONFIG := tests/cases/lna/estimate/second.toml

second: build/second/extracted/lna.spice

build/second/lna.spice: $(SECOND_SIZING) $(TEMPLATES) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza netlist $(SECOND_SIZING) build/second/lna.spice

build/second/lna.tcl: $(SECOND_SIZING) $(TEMPLATES) $(wildcard clenza/layout/*.py) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza layout $(SECOND_SIZING) build/second/lna.tcl --gds build/second/gds/lna.gds

build/second/gds/lna.gds: build/second/lna.tcl
	@mkdir -p build/second/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) build/second/lna.tcl </dev/null > build/second/magic.log 2>&1 \
		|| { tail -20 build/second/magic.log; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@ (build/second/magic.log)"; exit 1; }

# The extraction goes straight to its own folder, because build/extracted/lna.spice is the main
# design's and sign-off's default target.
build/second/extracted/lna.spice: build/second/gds/lna.gds build/second/lna.spice $(SECOND_CONFIG)
	signoff extract $(SECOND_CONFIG) lna --to build/second/extracted

# the n+ diffusion bias resistor's case, drawn and extracted
RBIAS_ND_SIZING := tests/cases/lna/rbias_nd/sizing.toml
RBIAS_ND_CONFIG := tests/cases/lna/rbias_nd/rbias_nd.toml

rbias_nd: build/rbias_nd/extracted/lna.spice

build/rbias_nd/lna.spice: $(RBIAS_ND_SIZING) $(TEMPLATES) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza netlist $(RBIAS_ND_SIZING) build/rbias_nd/lna.spice

build/rbias_nd/lna.tcl: $(RBIAS_ND_SIZING) $(TEMPLATES) $(wildcard clenza/layout/*.py) clenza/netlist.py clenza/sizing.py | $(VENV)/.installed
	$(PYTHON) -m clenza layout $(RBIAS_ND_SIZING) build/rbias_nd/lna.tcl --gds build/rbias_nd/gds/lna.gds

build/rbias_nd/gds/lna.gds: build/rbias_nd/lna.tcl
	@mkdir -p build/rbias_nd/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) build/rbias_nd/lna.tcl </dev/null > build/rbias_nd/magic.log 2>&1 \
		|| { tail -20 build/rbias_nd/magic.log; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@ (build/rbias_nd/magic.log)"; exit 1; }

build/rbias_nd/extracted/lna.spice: build/rbias_nd/gds/lna.gds build/rbias_nd/lna.spice $(RBIAS_ND_CONFIG)
	signoff extract $(RBIAS_ND_CONFIG) lna --to build/rbias_nd/extracted

clean:
	rm -rf build
