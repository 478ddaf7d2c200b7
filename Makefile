# GURDS build and sign-off

PYTHON ?= python3.11
VENV := .venv
GURDS := $(VENV)/bin/gurds
JOBS ?= 2
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv tools netlists benches layouts build signoff symmetry verify noise-check unit test characterize crossings model benchmark clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# Stop on a missing tool before the build rewrites anything
tools: venv
	$(GURDS) tools magic netgen ngspice klayout signoff

netlists: venv
	$(GURDS) netlists

benches: venv
	$(GURDS) benches

layouts: venv
	$(GURDS) layouts

# One run, so that a missing magic stops it before the netlist is rewritten
build: venv
	$(GURDS) all

signoff: tools build
	signoff run signoff/frontend.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

characterize: tools build
	signoff extract signoff/frontend.toml ota
	$(VENV)/bin/python -m gurds.characterize --extracted build/extracted/ota.spice --doc docs/ota.md

# Short ota testbenches at the crossings, outside CI
crossings: tools build
	signoff extract signoff/frontend.toml ota
	$(VENV)/bin/python -m gurds.crossings --jobs $(JOBS)

# Behavioural model: its tables, the figures of docs/model.md, the section 4 effects and the die yield
model: venv
	$(GURDS) model --figures docs/model
	$(GURDS) effects
	$(GURDS) yield

benchmark: venv
	taskset -c 0 $(GURDS) benchmark

.PHONY: gmid gmid-plots gmid-excerpt gmid-checks budget

# gm/ID tables of both devices at the three corners, which the unit tests read
gmid: venv
	$(VENV)/bin/python -m gurds.gmid --jobs $(JOBS)

# The figures of docs/gmid.md, the excerpt in tests/cases and the figures of the checks
gmid-plots: venv
	$(VENV)/bin/python -m gurds.gmid --jobs $(JOBS) --figures docs/gmid

gmid-excerpt: venv
	$(VENV)/bin/python -m gurds.gmid --jobs $(JOBS) --excerpt tests/cases

gmid-checks: venv
	$(VENV)/bin/python -m gurds.gmid --jobs $(JOBS) --checks

# Error budget: its tables, the figures of docs/budget.md and designs/frontend/requirements.toml
budget: venv
	$(GURDS) budget --sndr 68

unit: venv gmid
	$(VENV)/bin/pytest -v

# Mirror symmetry of the ota's differential nets on the extracted layout
symmetry: tools build
	signoff extract signoff/frontend.toml ota
	$(VENV)/bin/python -m gurds.symmetry --netlist build/extracted/ota.spice

# Hand figures of the ota against its schematic testbenches at the three corners
verify: venv
	$(VENV)/bin/python -m gurds.verify --jobs $(JOBS)

# The sampled ota noise of the clocked integrator against the budget's relation, outside CI
noise-check: venv
	$(VENV)/bin/python -m gurds.noise_check

# Unit tests first, then the whole sign-off on what was just built, the symmetry check and the prediction check
test: unit
	$(MAKE) signoff
	$(MAKE) symmetry
	$(MAKE) verify

clean:
	rm -rf build
