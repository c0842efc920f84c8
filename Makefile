# Hespeak: lna_core on IHP SG13G2
PYTHON ?= python3
KLAYOUT ?= klayout
VENV := build/venv
PY := $(VENV)/bin/python

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZING := design/lna_sizing.toml

.PHONY: all netlist layout signoff test review study study-search lock clean

all: netlist layout signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

netlist:
	$(PYTHON) -m hespeak.netlist $(SIZING) cells/lna_core.spice

# The kit's PCell library writes fixed file names under TMPDIR while it loads, so
# each layout run gets a folder of its own to keep parallel runs apart.
layout:
	mkdir -p build/tmp
	export TMPDIR=$$(mktemp -d -p $(CURDIR)/build/tmp) && \
	$(KLAYOUT) -zz -r hespeak/layout/build.py -rd sizing=$(SIZING) -rd output=build/gds/lna_core.gds && \
	rm -rf "$$TMPDIR"

signoff: netlist layout
	signoff run signoff/lna.toml

test: $(VENV)/installed
	$(PY) -m pytest -q tests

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

clean:
	rm -rf build
