# vilkey: netlists, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
LEAVES := vilkey_reference vilkey_pbias vilkey_rowbias vilkey_cell vilkey_shifter
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlists venv read test check signoff clean

all: netlists

# leaf netlists from the xschem sources
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -qi "^\.subckt $*\b" $@ || { echo "no subcircuit $* in $@"; exit 1; }

netlists: $(NETLISTS) spice/vilkey.spice spice/vilkey_array.spice

spice/vilkey.spice spice/vilkey_array.spice: spice/make_array.py
	python3 spice/make_array.py

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(PYTHON)

# the 64-bit word of one fixed-seed macro at typical
read: netlists venv
	signoff sim signoff/vilkey.toml read --corner tt --samples 2
	@grep -h "^word" build/signoff/vilkey.sim.read/spec/read/tt_sample_1/post.log

test: venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	signoff run signoff/vilkey.toml

check: test signoff

clean:
	rm -rf build
