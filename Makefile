# kirlo: views of the catalogued cells, tests and sign-off

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all venv views gds spice lef update test centroid ringcheck check clean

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

# copy the rebuilt small views over the committed ones
update: spice lef
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/

test: views
	$(PY) -m pytest

centroid: gds
	$(PY) -m kirlo.checks.centroid build/gds/pair_cc.gds pair_cc --rows
	$(PY) -m kirlo.checks.centroid build/gds/pair_id.gds pair_id
	$(PY) -m kirlo.checks.centroid build/gds/pair_nvt.gds pair_nvt

ringcheck: gds
	$(PY) -m kirlo.checks.ring --catalog build/gds

check: views
	@t0=$$(date +%s); $(PY) -m pytest; rc=$$?; echo "pytest: $$(( $$(date +%s) - t0 )) s"; exit $$rc
	@t0=$$(date +%s); signoff run signoff/cdc_frontend.toml; rc=$$?; echo "signoff run: $$(( $$(date +%s) - t0 )) s"; exit $$rc

clean:
	rm -rf build
