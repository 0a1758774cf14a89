PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist fixtures clean

all: netlist

# XSCHEM NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# Neighbours of a drawn block in its own bench are plain subcircuits, not cells of that configuration.
FIXTURES := $(addprefix build/fixtures/,$(addsuffix .spice,$(CELLS)))
fixtures: $(FIXTURES)

build/fixtures/%.spice: build/xschem/%.spice
	@mkdir -p build/fixtures
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

clean:
	rm -rf build

# LAYOUT
# Magic draws the summer from its script into build/layout (never committed).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: build/layout/summer.gds

build/layout/summer.gds: layout/summer.tcl $(wildcard layout/summer_*.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/summer.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The layout's picture in the notes, drawn from the GDS by KLayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout-picture
layout-picture: build/layout/summer.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/summer.gds layout/summer_blocks.txt doc/summer_layout.png

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff pending lane-tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist fixtures layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: netlist pytest rtl-lint
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

# LOGIC, MODEL AND CHANNEL
-include rtl/rtl.mk dv/dv.mk model/model.mk channel/channel.mk flow/flow.mk

# DESIGN RUNS
lane-tt: netlist layout
	signoff sim signoff/gumtap.toml lane --corner tt

# One lane at tt with the listed cells as transistors and the rest behavioural,
# e.g. make lane-mixed TRANSISTORS=rx_pad,rx_term,bias,ctle
TRANSISTORS ?=
lane-mixed: netlist
	@mkdir -p build/mixed
	$(PYTHON) lane/mixed.py --transistors "$(TRANSISTORS)" --out build/mixed/cells.spice
	$(PYTHON) lane/tt_header.py > build/mixed/header.spice
	$(PYTHON) lane/lane_bench.py --stand-ins --header build/mixed/header.spice --netlist build/mixed/cells.spice --dir build/mixed

# CROSSED CORNERS
# The lane's own benches at the crossings of process, supply, temperature and passives, on the
# extracted summer. The configuration sits outside signoff/*.toml so that `make signoff` and CI
# never run it. Each bench keeps its own section in the record, so the lane and model benches
# and the short benches can be run apart. The record's own edits do not count as uncommitted changes.
CROSSED_CONFIG := signoff/crossed/gumtap.toml
CROSSED_RECORD := signoff/crossed/record.md
BENCHES ?= lane model
CORNERS ?= ss_cold ff_hot_low ff_rc_high ss_rc_low ss_hot_rc_low ff_cold_rc_high
JOBS ?= 2
CROSSED_OUT ?= build/crossed
empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: crossed crossed-record

crossed: netlist fixtures layout
	@mkdir -p $(dir $(CROSSED_OUT))
	{ git rev-parse HEAD; git status --porcelain -- . ':!$(CROSSED_RECORD)'; } > $(CROSSED_OUT).tree
	-signoff sim $(CROSSED_CONFIG) $(BENCHES) --corner $(subst $(space),$(comma),$(strip $(CORNERS))) \
	  -j $(JOBS) --out $(CROSSED_OUT) > $(CROSSED_OUT).log 2>&1
	@$(MAKE) --no-print-directory crossed-record

# Collects and judges the runs of CROSSED_OUT again, without simulating.
crossed-record:
	$(PYTHON) signoff/crossed/record.py --config $(CROSSED_CONFIG) --out $(CROSSED_OUT) \
	  --benches $(BENCHES) --corners $(CORNERS) --record $(CROSSED_RECORD)
