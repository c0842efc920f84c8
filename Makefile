# Hespeak: lna_core on IHP SG13G2
PYTHON ?= python3
KLAYOUT ?= klayout
VENV := build/venv
PY := $(VENV)/bin/python

# KLayout-PEX wants Python 3.12, so it gets a venv of its own
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
PEXVENV := build/pexvenv
KPEX_VERSION := 0.11.1

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the Python with klayout that runs the kit's run_drc.py
export PYTHON_EXE ?= /opt/eda/bin/python

SIZING := design/lna_sizing.toml

# second sign-off cell: the arrangement and parts that the committed sizing leaves out
OPTIONS := tests/cases/sizing_options.toml

.PHONY: all netlist layout extract check-extracted benches datasheet size size-smoke signoff test review study study-search models spiral-report pex-venv lock fixtures check-lbe clean

all: netlist layout signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

$(PEXVENV)/installed:
	$(PYTHON312) -m venv $(PEXVENV)
	$(PEXVENV)/bin/python -m pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

pex-venv: $(PEXVENV)/installed

netlist:
	$(PYTHON) -m hespeak.netlist $(SIZING) cells/lna_core.spice
	$(PYTHON) -m hespeak.netlist $(OPTIONS) cells/lna_core_options.spice --cell lna_core_options

benches: $(VENV)/installed
	$(PY) -m hespeak.decks benches $(SIZING)

# The kit's PCell library writes fixed file names under TMPDIR while it loads, so
# each layout run gets a folder of its own to keep parallel runs apart. The folder is
# removed whether the run passes or not, and the run's status is kept.
define draw_cell
export TMPDIR=$$(mktemp -d -p $(CURDIR)/build/tmp) && \
$(KLAYOUT) -zz -r hespeak/layout/build.py -rd sizing=$(1) -rd output=build/gds/$(2).gds -rd cell=$(2); \
status=$$?; rm -rf "$$TMPDIR"; exit $$status
endef

layout:
	mkdir -p build/tmp
	$(call draw_cell,$(SIZING),lna_core)
	$(call draw_cell,$(OPTIONS),lna_core_options)

signoff: netlist layout $(VENV)/installed
	signoff run signoff/lna.toml

# post-layout netlist of lna_core from KLayout-PEX (2.5D, RC), with the schematic's device calls
extract: layout $(VENV)/installed $(PEXVENV)/installed
	$(PY) -m hespeak.extract $(SIZING) build/gds/lna_core.gds build/extracted/lna_core.spice \
		--work build/extracted/work --kpex $(PEXVENV)/bin/kpex

# rfmode=1 on M1 and M2 and wiring resistors on RFIN, the gate net and M1's source
check-extracted: extract
	$(PY) -m hespeak.checks.extracted build/extracted/lna_core.spice

# LBE (substrate etching) under exactly the coils that the sizing marks as etched
check-lbe: layout $(VENV)/installed
	$(PY) -m hespeak.checks.lbe $(SIZING) build/gds/lna_core.gds
	$(PY) -m hespeak.checks.lbe $(OPTIONS) build/gds/lna_core_options.gds

test: $(VENV)/installed $(PEXVENV)/installed
	KPEX=$(CURDIR)/$(PEXVENV)/bin/kpex $(PY) -m pytest -q tests

# SPICE form of the own spiral model, and its coil report in doc/spiral_model.md
models: $(VENV)/installed
	$(PY) -m hespeak.spiral_spice models/inductors.spice

spiral-report: $(VENV)/installed
	$(PY) -m hespeak.spiral_report $(SIZING) doc/spiral_model.md

# schematic runs of the benches at every locked corner, and the datasheet from their spec tables
# signoff sim exits non-zero when a row misses, so its status is ignored and the table is
# removed first; a run that left no table stops the generator.
datasheet: netlist $(VENV)/installed
	rm -rf build/signoff/lna.sim.rf
	-signoff sim signoff/lna.toml rf --schematic
	$(PY) -m hespeak.datasheet doc/datasheet.md \
		"signoff sim signoff/lna.toml rf --schematic" build/signoff/lna.sim.rf/spec/table.md

# worst-corner search of the sizing over every locked corner; long, see doc/sizing_run.md.
# It rewrites design/lna_sizing.toml; run make netlist layout after it.
size: $(VENV)/installed
	$(VENV)/bin/hespeak size

# the same search on a fixed small budget at one corner, into build/smoke; CI runs it
size-smoke: $(VENV)/installed
	$(VENV)/bin/hespeak size --trials 8 --population 4 --generations 1 --restarts 1 --restart-evaluations 2 --corners tt \
		--require-coverage \
		--sizing build/smoke/lna_sizing.toml --report build/smoke/sizing_run.md --work build/smoke/work
	$(PY) -c "from hespeak.sizing import load; load('build/smoke/lna_sizing.toml')"

# ideal-coil study benches of the second plan review
review: $(VENV)/installed
	$(PY) tests/cases/review/run.py

# sizing study on ideal-coil benches: equation seed, bias corners and mismatch, committed sizing
study: $(VENV)/installed
	$(PY) tests/cases/study/seed.py
	$(PY) tests/cases/study/bias.py
	$(PY) tests/cases/study/corners.py
	$(PY) tests/cases/study/noise.py tt
	$(PY) tests/cases/study/noise.py slow_hot

# the study's network search, then a restart around the autotransformer's best; long, see
# doc/sizing_study.md. It rewrites design/lna_sizing.toml; run make netlist layout after it.
study-search: $(VENV)/installed
	$(PY) tests/cases/study/search.py
	$(PY) tests/cases/study/search.py --start build/study/search/input_autotransformer.json \
		--spread 0.3 --generations 30 --population 8 --polish 800 --tag _refined
	$(PY) tests/cases/study/write_sizing.py

# copies the locked specification; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# copies the data from elsewhere that the tests read; CI never runs this
fixtures:
	mkdir -p tests/fixtures
	install -m 644 ../shared/fixtures/field_solver_inductor2.csv tests/fixtures/

clean:
	rm -rf build
