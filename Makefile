PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(wildcard gilvar/*.py gilvar/*/*.py) scripts/build_layout.py
CONFIGS := primitives latch_buffer preamp comparator

# The kit's PCell loader writes a module of a fixed name into the temp folder, so each step gets its own.
private = mkdir -p build/tmp/$(1) && TMPDIR=$(CURDIR)/build/tmp/$(1)

all: check

$(VENV)/stamp: pyproject.toml scripts/requirements.py
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check $$($(PYTHON) scripts/requirements.py)
	touch $@

venv: $(VENV)/stamp

build/stamp: $(SOURCES)
	$(call private,layout) $(KLAYOUT) -zz -r scripts/build_layout.py
	touch $@

layout: build/stamp

check: build/stamp $(VENV)/stamp
	$(call private,check) $(PY) -m gilvar check

views: build/stamp $(VENV)/stamp
	$(PY) -m gilvar views

# Every configuration runs whole even when one before it fails; make test fails on any FAIL or ERROR.
test: check
	$(call private,pytest) $(PY) -m pytest -q -rx tests
	$(MAKE) -k $(addprefix signoff-,$(CONFIGS)) prediction

signoff-%: build/stamp
	$(call private,signoff-$*) $(SIGNOFF) run signoff/$*.toml

# The typical gain of the extracted preamplifier against the sizing module's prediction
prediction: signoff-preamp
	$(call private,prediction) $(PY) -m gilvar.prediction build/signoff/preamp

clean:
	rm -rf build

.PHONY: all venv layout check views test prediction clean
