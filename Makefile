# ==============================================================================
# Makefile   builds, simulates and tests iroscan
# ==============================================================================

PYTHON   ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CHANNEL  := build/channel/backplane.spice
CONFIG   := signoff/iroscan.toml

.PHONY: all setup netlists channel lane lane-cold figures input dr2 dr3 skew test signoff clean

all: netlists channel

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
# Simulations at the typical corner
# ------------------------------------------------------------------------------

lane: all
	signoff sim $(CONFIG) lane --corner tt

# The eye plot is drawn from the run that `make lane` leaves behind.
figures: lane
	$(PYTHON) -m model.eyeplot build/signoff/iroscan.sim.lane/spec/lane/tt/eye.npz doc/figures/eye_tt.png \
	    --title "summer output, transistor lane, tt"

# Review run at ss, 1.71 V and -40 C, a point inside the range that no row holds
lane-cold: all
	signoff sim review/cold.toml lane --corner ss_cold

input: all
	signoff sim $(CONFIG) input --corner tt

dr2: all
	signoff sim $(CONFIG) dr2 --corner tt

dr3: all
	signoff sim $(CONFIG) dr3 --corner tt

skew: all
	signoff sim $(CONFIG) skew --corner tt --samples 10

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
