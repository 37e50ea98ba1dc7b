# NAVSET build and verification

PYTHON_BASE ?= python3

# Python with the klayout module for the layout scripts, found before the venv joins PATH
ifndef PYTHON_EXE
PYTHON_EXE := $(shell command -v python3)
endif
VENV := build/venv

# layouts of the drawn blocks, written by their klayout.db scripts
LAYOUTS := build/layout/navset_bridge.gds build/layout/navset_filter.gds
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all lock test signoff pending bench layout clean

all: lock

# Python environment for the benches, the meter and the tests
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the loop at typical from near lock, with its frequency, f*Rs*C and CPU per loop cycle
lock: $(VENV)/ready $(LAYOUTS)
	signoff sim signoff/navset.toml lock --corner tt

# unit tests of the meter and the bench arithmetic
test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -v

# one bench at one corner, for example make bench BENCH=powerdown CORNER=ff_hot
BENCH ?= lock
CORNER ?= tt
bench: $(VENV)/ready $(LAYOUTS)
	signoff sim signoff/navset.toml $(BENCH) --corner $(CORNER)

# whole sign-off; SIGNOFF OPEN passes with every open item listed in signoff/pending
signoff: $(VENV)/ready $(LAYOUTS)
	signoff run signoff/navset_bridge.toml
	signoff run signoff/navset_filter.toml
	signoff run signoff/navset.toml

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$*.py $@

pending:
	@cat signoff/pending

clean:
	rm -rf build
