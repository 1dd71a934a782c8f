CONFIG := signoff/gelroot.toml
BENCH ?= dc
CORNER ?= tt
PYTHON ?= python3

export PIP_NO_CACHE_DIR := 1

.PHONY: setup signoff test unit bench blocks

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "the IHP SG13G2 kit is missing under PDK_ROOT" >&2; exit 1; }
	mkdir -p build && touch $@

# MAIN JOB
signoff: setup
	signoff run $(CONFIG)

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

test: unit
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# ONE BENCH AT ONE CORNER
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

blocks: setup
	signoff sim $(CONFIG) ea replica g1 --corner $(CORNER)
