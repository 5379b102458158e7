# ==============================================================================
# Makefile   builds, simulates and tests iroscan
# ==============================================================================

PYTHON   ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CHANNEL  := build/channel/backplane.spice
WALK     := build/cosim/dr2_walk.vvp
LAYOUT   := build/mag/dcore.mag
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/iroscan.toml

.PHONY: all setup netlists channel cosim layout layout-figure lane lane-cold figures input dr2 dr2-walk dr3 logic flow skew skew-cold clock-idle crossed core-trim test signoff clean

all: netlists channel cosim layout

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

setup: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log)"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

channel: $(CHANNEL)

$(CHANNEL): model/channel.py model/backplane.toml .venv/.installed
	$(PYTHON) -m model.channel --params model/backplane.toml --netlist $@ --plot doc/figures/channel_loss.png

# ------------------------------------------------------------------------------
# Decision core layout
# ------------------------------------------------------------------------------

layout: $(LAYOUT)

# Magic reads a cell's old .mag before drawing, so the folders start empty.
$(LAYOUT): layout/dcore.tcl
	rm -rf build/mag build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dcore.tcl > build/layout.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/layout.log)"; exit 1; }

# klayout's Python module renders the core (PYTHON_EXE on this machine)
layout-figure: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py build/gds/dcore.gds doc/figures/dcore_layout.png

# ------------------------------------------------------------------------------
# Logic inside decks
# ------------------------------------------------------------------------------

cosim: $(WALK)

$(WALK): benches/dr2_walk.sv rtl/rx_walker.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s dr2_walk -o $@ $^

# ------------------------------------------------------------------------------
# Simulations at the typical corner
# ------------------------------------------------------------------------------

lane: all
	signoff sim $(CONFIG) lane --corner tt

# Each plot is drawn from the run just made: the eye from the lane at tt, the
# training trace from the model at tt and the bathtub from the model at ss.
SIM := build/signoff/iroscan.sim

figures: all
	signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) -m model.eyeplot $(SIM).lane/spec/lane/tt/eye.npz doc/figures/eye_tt.png \
	    --title "summer output, transistor lane, tt"
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m model.traceplot $(SIM).model/spec/model/tt/train/trained.json doc/figures/training_trace.png \
	    --title "rx_ctrl trained on the model, tt"
	signoff sim $(CONFIG) model --corner ss
	$(PYTHON) -m model.stateye $(SIM).model/spec/model/ss/link.npz $(SIM).model/spec/model/ss/codes.json \
	    --plot doc/figures/bathtub_ss.png --title "model statistical eye, ss"

# Review run at ss, 1.71 V and -40 C, a point inside the range that no row holds
lane-cold: all
	signoff sim review/cold.toml lane --corner ss_cold

input: all
	signoff sim $(CONFIG) input --corner tt

dr2: all
	signoff sim $(CONFIG) dr2 --corner tt

# Walked interpolator sequences at the three corners, kept out of CI for their cost
dr2-walk: all
	signoff sim review/walk.toml dr2_walk --corner tt
	signoff sim review/walk.toml dr2_walk --corner ss
	signoff sim review/walk.toml dr2_walk --corner ff

dr3: all
	signoff sim $(CONFIG) dr3 --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

# The logic through the stock OpenROAD flow, outside the sign-off for its cost
flow:
	signoff sim review/flow.toml flow

# Skew bench with its ten mismatch seeds at each corner, as the sign-off runs it
skew: all
	signoff sim $(CONFIG) skew --corner tt --samples 10
	signoff sim $(CONFIG) skew --corner ss --samples 10
	signoff sim $(CONFIG) skew --corner ff --samples 10

# The skew row at ss, tt and ff at 1.71 V and -40 C, ten seeds each, from review/skew_cold.toml
skew-cold: all
	signoff sim review/skew_cold.toml skew --corner ss_cold,tt_cold,ff_cold --samples 10 --out build/skew-cold

# Converter rest levels with the bench clocks held, at the three corners and the cold slow point
clock-idle: all
	signoff sim review/idle.toml c2c_idle --corner tt
	signoff sim review/idle.toml c2c_idle --corner ss
	signoff sim review/idle.toml c2c_idle --corner ff
	signoff sim review/idle.toml c2c_idle --corner ss_cold

# Each block's shortest bench once at every crossing of the range, and the
# core's loop at the cold slow one. Every run goes ahead past a missed row,
# and the target fails at the end. The clock path runs last.
CROSSED := ss_cold,ff_hot,tt_cold,ss_passives_low,ff_passives_high

crossed: all
	status=0; \
	for bench in input ctle_ac dr3 deser slicer offset; do \
	    signoff sim review/crossed.toml $$bench --corner $(CROSSED) --samples 0 --out build/crossed/$$bench || status=1; \
	done; \
	signoff sim review/crossed_core.toml core --corner ss_cold --samples 0 --out build/crossed/core || status=1; \
	for bench in c2c_idle dr2; do \
	    signoff sim review/crossed.toml $$bench --corner $(CROSSED) --samples 0 --out build/crossed/$$bench || status=1; \
	done; \
	exit $$status

# The trim check prints no loop time, so signoff's own status is set aside
# and the target passes only when both slicers found the same code either way.
core-trim: all
	signoff sim signoff/dcore.toml core --corner tt --samples 0 --at trim_check=1 > build/core-trim.log 2>&1 || true
	cat build/core-trim.log
	grep -Eq 'trim_moved=0(,|$$)' build/core-trim.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q -rxX tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
