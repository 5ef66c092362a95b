# bigrid: build every primitive cell and its views, then sign off.

PYTHON3 ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
BIGRID  := $(VENV)/bin/bigrid
PARAMS  := cells/prims.toml

.PHONY: all venv build views signoff pytest test pending clean

all: build signoff pending

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# every GDS, sidecar, netlist and LEF from source, into build/
build: venv
	rm -rf build/gds build/spice build/lef build/build.log
	$(BIGRID) build --params $(PARAMS) --out build

# refresh the committed netlists and LEFs from build/ (signoff's rebuilt check compares them)
views: build
	rm -f cells/*.spice lef/*.lef
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/

signoff: build
	signoff run signoff/prims.toml

pytest: venv
	$(PY) -m pytest -q

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
