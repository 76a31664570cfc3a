# ----------------------------------------------------------------------------
# Makefile   LACT netlists, controller image, main job and tests
# ----------------------------------------------------------------------------
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all build deps netlists cal test signoff clean

# Every Python step runs in the project's own environment, because a
# distribution's interpreter refuses packages installed into the system.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Main job: wake, calibrate and filter at typical
all: cal

build: deps netlists rtl layout model

# Python packages that the benches, tests and plots import
deps: $(VENV)/.deps

$(VENV)/.deps: requirements.txt
	@mkdir -p build
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@test -s $@

cal: build
	signoff sim signoff/lact.toml cal --corner tt

test: build
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/lact.toml

clean:
	rm -rf build spec

include mk/*.mk
