# MATIS receive channel
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard bench/blocks/*.spice)

.PHONY: all sim chain test unit signoff blocks crossings layout extracted picture datasheet clean

all: chain

sim: build/sim/.spiceinit

build/sim/.spiceinit: sim/corner.tcl sim/config.tcl sim/crossings.toml signoff/matis.limits.toml
	tclsh sim/corner.tcl build/sim

# Main job: the chain at typical, transient and AC through the coil model
chain: sim extracted
	signoff sim signoff/matis.toml tran --corner tt
	signoff sim signoff/matis.toml ac --corner tt

# Tests: measurement package, then every sign-off configuration whole
test: unit signoff

unit: sim
	tclsh tests/all.tcl

signoff: layout extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block benches, outside sign-off, at tt
blocks: sim
	@for deck in $(BLOCK_BENCHES); do echo "== $$deck"; SPICE_USERINIT_DIR=$(CURDIR)/build/sim ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ *= ' || exit 1; done

# Crossing corners, outside CI: block benches and chain benches, then doc/crossings.md.
# CROSSINGS="-corner slow_hot -bench noise" narrows the run.
crossings: sim
	tclsh sim/crossings.tcl $(CROSSINGS)

# Drawn biquad: Magic draws it from the kit's generators, KLayout adds the resistor marks
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/matis_biquad.gds

build/layout/matis_biquad.gds: layout/matis_biquad.tcl layout/resistor_marks.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/matis_biquad.tcl </dev/null

# The chain's netlist of the drawn biquad: Magic's extraction, fingers folded
extracted: build/extracted/matis_biquad.folded.spice

build/extracted/matis_biquad.folded.spice: build/layout/matis_biquad.gds design/matis_biquad.spice layout/merge_fingers.tcl
	signoff extract signoff/matis_biquad.toml matis_biquad
	tclsh layout/merge_fingers.tcl build/extracted/matis_biquad.spice $@

picture: build/layout/matis_biquad.gds
	klayout -zz -r layout/picture.py -rd input=$< -rd output=doc/layout_matis_biquad.png

# Datasheet from a whole sign-off run of both configurations (make signoff, or .ci/run):
# doc/datasheet.md and doc/datasheet_*.png, with the model's every-code response from model/sweep.tcl
DATASHEET_RUN ?= build/signoff

datasheet:
	@test -n "$(DATASHEET_LABEL)" || { echo 'DATASHEET_LABEL must name the run, for example "clean-clone CI run (.ci/run) of commit 270ce42"'; exit 1; }
	tclsh sim/datasheet.tcl -run $(DATASHEET_RUN) -label "$(DATASHEET_LABEL)"

clean:
	rm -rf build
