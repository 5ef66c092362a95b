# bigrid: build every primitive cell and its views, size bigrid_tia, then sign off.

PYTHON3 ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
# bigrid runs from this folder's source, so that a patched copy of the project (a planted fault)
# draws with its own code and not with the checkout the venv was installed from
RUN     := PYTHONPATH=$(CURDIR) $(PY)
BIGRID  := $(RUN) -m bigrid.cli
PARAMS  := cells/prims.toml
MAKEFLAGS += --no-print-directory

.PHONY: all venv build views check-geometry signoff pytest test pending clean sizing tia tia-views tables study attempts

all: build check-geometry sizing signoff pending

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# every GDS, sidecar, netlist and LEF from source, into build/, the sub-blocks of bigrid_tia from
# cells/bigrid_tia.toml
build: venv
	rm -rf build/gds build/spice build/lef build/build.log
	$(BIGRID) build --params $(PARAMS) --out build
	$(RUN) examples/mirror_and_row.py --lef build/lef/example_mirror_and_row.lef
	$(RUN) -m bigrid.tia.blocks --out build

# the geometry checks (grid, centroid, dummies, ring, pins) on every cell in build/gds; with build/gds
# empty the glob stays literal and the run fails rather than passing. A planted fault is judged
# by a word in this output ("ring", "centroid", "pins"), so neither the recipe nor make's "Entering
# directory" lines are printed: either can hold the word on a clean copy.
check-geometry: venv
	@$(BIGRID) check build/gds/*.gds

# refresh the committed netlists and LEFs from build/ (signoff's rebuilt check compares them)
views: build
	rm -f cells/row_*.spice cells/ring_*.spice cells/mirror_*.spice cells/array_*.spice cells/diffpair_*.spice cells/tia_*.spice cells/res_*.spice cells/cap_*.spice lef/*.lef
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/

# bigrid_tia at schematic level: the sized netlist at tt, ss and ff beside the two-pole equations,
# with the two spec faults predicted and the linearity pulse train; the report goes to build/sizing/report.md
sizing: venv
	$(BIGRID) sizing --faults --lin --out build/sizing/report.md

# size bigrid_tia again from the gm/ID tables: cells/bigrid_tia.toml, benches/bias.inc,
# xschem/bigrid_tia.sch and the netlist cells/bigrid_tia.spice that xschem writes from it
tia: venv
	$(RUN) -m bigrid.tia

# the schematic and netlist of bigrid_tia from cells/bigrid_tia.toml as it stands, without sizing;
# benches/bias.inc is left alone (the build of a spec fault that edits the drawn sizes)
tia-views: venv
	$(RUN) -m bigrid.tia --views-only

# the gm/ID tables in bigrid/sizing/tables, from ngspice sweeps of the kit's models
tables: venv
	$(PY) -m bigrid.sizing.gmid generate --out bigrid/sizing/tables

# the long noise study for doc/sizing.md (not run in CI)
study: venv
	$(RUN) -m bigrid.tia.study --out doc

# the sizing attempts for doc/sizing.md, into doc/sizing_attempts.md (not run in CI)
attempts: venv
	$(RUN) -m bigrid.tia.attempts

signoff: build
	signoff run signoff/prims.toml

pytest: venv
	$(PY) -m pytest -q

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: build pytest check-geometry signoff pending

clean:
	rm -rf build
