# Build every layout and netlist into build/, then sign off every configuration in signoff/.

PYTHON := .venv/bin/python
# Stamp of the virtual environment; make remakes it on a fresh clone and after pyproject.toml changes.
VENV := .venv/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layouts cells signoff test unit venv

all: signoff

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

build: layouts cells

layouts: $(VENV)
	$(PYTHON) -m russet.build layouts --out build

cells: $(VENV)
	$(PYTHON) -m russet.build cells --out build

# The benches' node sets and the power-up deck, from a power-up run of the schematic at tt_27c_1v20.
.PHONY: nodesets
nodesets: $(VENV)
	$(PYTHON) -m russet.nodeset

# The OTA with one device per finger, for timing the benches: tests/cases/telescopic_ota_stand_in.toml
.PHONY: stand-in
stand-in: $(VENV)
	$(PYTHON) -m russet.build stand-in --out build

# Committed schematics are copies of the built ones; 'rebuilt' in the sign-off compares them.
schematics: cells
	cp build/cells/*.spice cells/

# The gm/Id tables in data/gmid, swept from the kit's models with ngspice; CI does not run it.
.PHONY: gmid
gmid: $(VENV)
	$(PYTHON) data/make_gmid.py

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

unit: $(VENV)
	$(PYTHON) -m pytest -q

# The project's own layout scripts, one line each, every one over every built layout.
.PHONY: check-layout
check-layout: layouts
	@status=0; \
	$(PYTHON) -m russet.checks.layout build/gds/*.gds || status=1; \
	$(PYTHON) -m russet.checks.lu_b build/gds/*.gds || status=1; \
	$(PYTHON) -m russet.checks.wide_metal build/gds/*.gds || status=1; \
	exit $$status

# No bench of the last sign-off reached an operating point by source stepping or the transient op.
.PHONY: check-convergence
check-convergence: $(VENV)
	$(PYTHON) -m russet.measure.convergence build/signoff/telescopic_ota

# A recipe rather than a prerequisite, so that the check reads the logs after the sign-off even under make -j.
test: unit check-layout signoff
	$(MAKE) --no-print-directory check-convergence

# The decks of the OTA's review runs in tests/cases, from the design file and the op bench.
.PHONY: review
review: $(VENV)
	$(PYTHON) -m russet.review

# The OTA's sizes and predictions in design/telescopic_ota.yaml, from the gm/Id tables and the limits.
.PHONY: sizing
sizing: $(VENV)
	$(PYTHON) -m russet.sizing.telescopic
