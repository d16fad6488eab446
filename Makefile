# kirlo: views of the catalogued cells, tests and sign-off

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all venv views gds spice lef update capreport netcaps trimcaps sizing tables test centroid ringcheck check clean

all: views

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check \
	  $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

views: gds spice lef

gds: venv
	$(PY) -m kirlo.build gds build/gds

spice: venv
	$(PY) -m kirlo.build spice build/spice

lef: venv
	$(PY) -m kirlo.build lef build/lef

# group and parasitic capacitance of the array, from signoff's extraction
capreport: gds
	signoff extract signoff/cdc_frontend.toml cap_array
	$(PY) -m kirlo.views.capreport build/extracted/cap_array.spice build/doc/cap_array.md

# wiring capacitance of the OTA's differential nets, from signoff's extraction; fails past 2 percent
netcaps: gds
	signoff extract signoff/cdc_frontend.toml ota
	$(PY) -m kirlo.views.netcaps build/extracted/ota.spice build/doc/ota_nets.md

# parasitic capacitance on the trim array's C-2C inner nodes, from signoff's extraction; fails past the sizing's limit
trimcaps: gds
	signoff extract signoff/cdc_frontend.toml trim_array
	$(PY) -m kirlo.views.trimcaps build/extracted/trim_array.spice build/doc/trim_caps.md

# design note from the sensor description and the gm/Id tables
sizing: venv
	$(PY) -m kirlo.design.sizing --doc build/doc/sizing.md > /dev/null

# gm/Id tables of the kit devices at every corner (ngspice, all cores)
tables: venv
	$(PY) -m kirlo.design.gmid

# copy the rebuilt small views and reports over the committed ones
update: spice lef capreport netcaps trimcaps sizing
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/doc/cap_array.md build/doc/ota_nets.md build/doc/trim_caps.md build/doc/sizing.md doc/

test: views
	$(PY) -m pytest

centroid: gds
	$(PY) -m kirlo.checks.centroid --catalog build/gds

ringcheck: gds
	$(PY) -m kirlo.checks.ring --catalog build/gds

check: views capreport netcaps trimcaps
	@t0=$$(date +%s); $(PY) -m pytest; rc=$$?; echo "pytest: $$(( $$(date +%s) - t0 )) s"; exit $$rc
	@t0=$$(date +%s); signoff run signoff/cdc_frontend.toml; rc=$$?; echo "signoff run: $$(( $$(date +%s) - t0 )) s"; exit $$rc

clean:
	rm -rf build
