SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

CELLS := $(notdir $(wildcard cells/sip_*))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SPICE := $(CELLS:%=build/spice/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := tt_025C_1v80 ss_100C_1v60
LIBS := $(CORNERS:%=build/lib/sipitch__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all views calibrate characterise verilog datasheet effort ring carry block signoff test chain pending clean

all:
	@status=0; $(MAKE) --no-print-directory calibrate signoff || status=$$?; \
		$(MAKE) --no-print-directory pending; exit $$status

views: $(SPICE) $(LEF)

# schematic netlists, the lvs reference
build/spice/%.spice: cells/$$*/$$*.sch | build/spice build/log
	@test -d "$(HOME)/.xschem" || mkdir -p "$(HOME)/.xschem"
	$(XSCHEM) -o build/spice --tcl 'set undo_type memory; set lvs_netlist 1' $< > build/log/xschem_$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; exit 1; }

# abstract and stream from the layout
build/lef/%.lef build/gds/%.gds: cells/$$*/$$*.mag | build/lef build/gds build/log
	printf 'load %s\nlef write %s\ngds write %s\nquit -noprompt\n' $< build/lef/$*.lef build/gds/$*.gds \
		| $(MAGIC) > build/log/magic_$*.log 2>&1
	@grep -q '^MACRO $*$$' build/lef/$*.lef || { echo "magic wrote no MACRO $* in build/lef/$*.lef"; exit 1; }
	@test -s build/gds/$*.gds || { echo "magic wrote no build/gds/$*.gds"; exit 1; }

build/spice build/lef build/gds build/log:
	mkdir -p $@

# the netlists that characterisation and signoff both simulate
$(EXTRACTED) &: $(SPICE) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag) signoff/sipitch.toml | build/log
	signoff extract signoff/sipitch.toml > build/log/extract.log 2>&1 || { cat build/log/extract.log; exit 1; }

# nldm liberty at both corners, one ngspice session a cell and corner
$(LIBS) &: $(EXTRACTED) $(CELLS:%=lef/%.lef) \
		$(addprefix sipitch/,characterise.py liberty.py library.py ngspice.py kit.py) | $(VENV)/installed
	$(VENV)/bin/sipitch characterise $(CELLS) --out build/lib --work build/characterise --jobs $(JOBS) \
		> build/characterise.txt || { cat build/characterise.txt; exit 1; }

characterise: $(LIBS)

# models from the cell table, with delays from the committed typical liberty
build/verilog/%.v: lib/sipitch__tt_025C_1v80.lib $(addprefix sipitch/,verilog.py liberty.py library.py) \
		| $(VENV)/installed
	$(VENV)/bin/sipitch verilog $* --lib $< --out build/verilog

verilog: $(VERILOG)

# the committed liberty beside the kit's nearest equivalents
datasheet: | $(VENV)/installed
	$(VENV)/bin/sipitch datasheet sip_maj3i_1 sip_maj3i_2 sip_prio_1 sip_priob_1 sip_inc_1 sip_incb_1 sip_cbuf_2 sip_cbuf_4 \
		> build/datasheet.txt \
		|| { cat build/datasheet.txt; exit 1; }
	$(VENV)/bin/sipitch datasheet --adder-bit >> build/datasheet.txt || { cat build/datasheet.txt; exit 1; }
	@cat build/datasheet.txt

# logical effort of the cells from the calibration and the extracted netlists
effort: $(EXTRACTED) build/calibration.json | $(VENV)/installed
	$(VENV)/bin/sipitch effort $(CELLS) > build/effort.txt || { cat build/effort.txt; exit 1; }
	@cat build/effort.txt

# rings of sip_maj3i_1 and of maj3_1 with inv_1 at both corners, outside ci
KIT_RING := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__inv_1

ring: $(EXTRACTED) build/calibration.json | $(VENV)/installed
	signoff extract signoff/sipitch.toml $(KIT_RING) --out build/ring/extract > build/log/extract_ring.log 2>&1 \
		|| { cat build/log/extract_ring.log; exit 1; }
	$(VENV)/bin/sipitch ring --jobs $(JOBS) > build/ring.txt || { cat build/ring.txt; exit 1; }
	@cat build/ring.txt

# 16-bit carry chains of sip_inc_1 with sip_incb_1 and of ha_1, driven by buf_1, at both corners, outside ci
KIT_CARRY := sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__buf_1

carry: $(EXTRACTED) build/calibration.json | $(VENV)/installed
	signoff extract signoff/sipitch.toml $(KIT_CARRY) --out build/carry/extract > build/log/extract_carry.log 2>&1 \
		|| { cat build/log/extract_carry.log; exit 1; }
	$(VENV)/bin/sipitch carry --jobs $(JOBS) > build/carry.txt || { cat build/carry.txt; exit 1; }
	@cat build/carry.txt

# the kit's inv_1 against the published figures, and cg, rn and rp at each corner
build/calibration.json: $(addprefix sipitch/,calibrate.py ngspice.py kit.py chain.py) | $(VENV)/installed
	$(VENV)/bin/sipitch calibrate --out $@ --work build/calibrate --jobs $(JOBS) > build/calibrate.txt \
		|| { cat build/calibrate.txt; exit 1; }

calibrate: build/calibration.json
	@cat build/calibrate.txt

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the routed block: orfs on sky130hd with the committed lef and typical liberty
BLOCK_RESULTS := build/block/flow/results/sky130hd/sip_block/base

build/block/6_final.odb build/block/6_final.gds &: $(wildcard block/*) $(CELLS:%=lef/%.lef) \
		lib/sipitch__tt_025C_1v80.lib $(CELLS:%=build/gds/%.gds) | build/log
	rm -rf build/block
	mkdir -p build/block/flow
	MAKEFLAGS= make -C build/block/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		NUM_CORES=$(JOBS) > build/log/block.log 2>&1 || { tail -n 40 build/log/block.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

block: build/block/6_final.odb

signoff: views characterise verilog block
	signoff run signoff/sipitch.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: $(VENV)/installed
	$(PY) -m pytest -q tests

chain: $(VENV)/installed
	$(VENV)/bin/sipitch chain $(CELLS)

clean:
	rm -rf build
