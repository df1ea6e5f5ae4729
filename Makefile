PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SOURCES := $(wildcard gilvar/*.py gilvar/*/*.py) scripts/build_layout.py

all: check

build/stamp: $(SOURCES)
	$(KLAYOUT) -zz -r scripts/build_layout.py
	touch $@

layout: build/stamp

check: build/stamp
	$(PYTHON) -m gilvar check

views: build/stamp
	$(PYTHON) -m gilvar views

test: check
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/comparator.toml

clean:
	rm -rf build

.PHONY: all layout check views test clean
