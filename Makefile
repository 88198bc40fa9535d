# vilkey: netlists, benches and sign-off

# exported, since the kit's magicrc and xschemrc read it from the environment
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
LEAVES := vilkey_reference vilkey_pbias vilkey_rowbias vilkey_cell vilkey_shifter vilkey_colhold
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlists gds layout picture venv read test check signoff crossings clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := vilkey_cell vilkey_tile vilkey_rowbias

all: netlists

# leaf netlists from the xschem sources
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -qi "^\.subckt $*\b" $@ || { echo "no subcircuit $* in $@"; exit 1; }

netlists: $(NETLISTS) spice/vilkey.spice spice/vilkey_array.spice

spice/vilkey.spice spice/vilkey_array.spice: spice/make_array.py
	python3 spice/make_array.py

# drawn blocks: each script writes its .mag files and GDS into build/layout
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null
	@grep -q "^layout $* written" build/layout/$*.log || { echo "layout $*: see build/layout/$*.log"; exit 1; }

build/layout/vilkey_tile.gds: layout/vilkey_cell.tcl

# the tile as the macro's benches simulate it (signoff/vilkey.toml, key extracted): signoff's own
# extraction with the shorted dummies dropped and parallel fingers merged, so a read costs about as
# much as on the schematic; signoff matches it with the schematic before any bench uses it
build/layout/vilkey_tile_merged.spice: build/layout/vilkey_tile.gds layout/merge_fingers.py $(NETLISTS) spice/vilkey_tile.spice
	signoff extract signoff/vilkey_tile.toml vilkey_tile
	python3 layout/merge_fingers.py build/extracted/vilkey_tile.spice $@

# the drawn blocks alone (a planted layout fault builds only these), then with the tile's reduction
gds: $(DRAWN:%=build/layout/%.gds)

layout: gds build/layout/vilkey_tile_merged.spice

# the README's picture of the tile (committed; written by layout/tile_picture.py)
picture: build/layout/vilkey_tile.gds
	klayout -zz -r layout/tile_picture.py -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd out=doc/img/vilkey_tile.png

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(PYTHON)

# the 64-bit word of one fixed-seed macro at typical
read: netlists venv layout
	signoff sim signoff/vilkey.toml read --corner tt --samples 2
	@grep -h "^word" build/signoff/vilkey.sim.read/spec/read/tt_sample_1/post.log

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration: the drawn tile first, then the whole macro; both run even if one fails
CONFIGS := signoff/vilkey_tile.toml signoff/vilkey.toml
signoff: netlists venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# block benches at the crossings of the ranges, once, outside CI; every result is kept, failures too
CROSSINGS := build/crossings
CROSSING_BENCHES := reference rowbias pbias shifter shifter_ramp
crossings: netlists venv
	@mkdir -p $(CROSSINGS)
	for bench in $(CROSSING_BENCHES) cell; do \
	  samples=$$( [ $$bench = cell ] && echo "--samples 5" ); \
	  for corner in sf fs; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --at temp=0,70 --at vdd=0.36,0.44 $$samples \
	      >$(CROSSINGS)/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: signoff sim failed"; \
	  done; \
	  for corner in ss_cold_caplow ff_hot_caphigh; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$samples \
	      >$(CROSSINGS)/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: signoff sim failed"; \
	  done; \
	done
	signoff sim benches/crossings.toml shifter --corner fs --at temp=0 --at vdd=0.36 --at vddh=1.98 \
	  >$(CROSSINGS)/shifter.fs_cold_low_high.log 2>&1 || echo "shifter fs_cold_low_high: signoff sim failed"
	signoff sim benches/crossings.toml pbias --corner sf --at temp=0 --at vdd=0.36 --samples 5 \
	  >$(CROSSINGS)/pbias.sf_floor.log 2>&1 || echo "pbias sf_floor: signoff sim failed"
	grep -H "^row \|^SIGNOFF" $(CROSSINGS)/*.log >$(CROSSINGS)/rows.txt || true
	@echo "rows in $(CROSSINGS)/rows.txt"

clean:
	rm -rf build
