CONFIG := signoff/gelroot.toml
DRAWN := signoff/gelroot_drawn.toml
TOP := signoff/gelroot_ldo_drawn.toml
TOP_LA := signoff/gelroot_ldo_la_drawn.toml
DUAL := signoff/gelroot_dual_drawn.toml
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BENCH ?= dc
CORNER ?= tt
PYTHON ?= python3
CURVES_OPTIONS ?=

export PIP_NO_CACHE_DIR := 1

.PHONY: setup layout png signoff test unit bench blocks crossings grid curves tables

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is missing" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "the IHP SG13G2 kit is missing under PDK_ROOT" >&2; exit 1; }
	mkdir -p build && touch $@

# LAYOUT
# The kit's PCell library writes its preprocessed modules under TMPDIR and
# removes them, so two layout builds at once (the planted faults) need their
# own folders.
layout: setup
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/gelroot_layout.py

png: layout
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/gelroot_png.py

# MAIN JOB
signoff: layout
	signoff run $(CONFIG)
	signoff run $(DRAWN)
	signoff run $(TOP)
	signoff run $(TOP_LA)
	signoff run $(DUAL)

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

test: unit layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(DRAWN)
	signoff run $(TOP)
	signoff run $(TOP_LA)
	signoff run $(DUAL)

# ONE BENCH AT ONE CORNER
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

blocks: layout
	signoff sim $(CONFIG) ea replica g1 --corner $(CORNER)

# CROSSINGS, OUTSIDE CI
crossings: layout
	signoff sim crossings/crossings.toml dc ea replica g1 loop_x load_step bias_block ea_block fvf_block replica_block buffer_block pass_block cout_block --samples 0

# MODEL GRID, OUTSIDE CI
# The model bench at every supply and temperature of the datasheet's grid, at
# the typical, slow and fast process, against the extracted regulator.
grid: layout
	signoff sim model/grid.toml model --samples 0

# CURVES FROM THE LAST SIGN-OFF RUN
# Runs no simulation.
curves:
	$(PYTHON) doc/curves.py $(CURVES_OPTIONS)

# TABLES FROM THE LAST SIGN-OFF RUNS
# Runs no simulation. The datasheet's grid tables need the last make grid.
tables:
	$(PYTHON) doc/datasheet_tables.py
	$(PYTHON) doc/readme_tables.py
