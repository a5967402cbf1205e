# bentune build

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := lna_core lna_steer tune_array mixer pma bias q_bias detector
DRAWN := lna_core tune_array
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CONFIG := signoff/bentune.toml

.PHONY: all build netlists layout pex rtl model main flow test plots datasheet-plots twotone crossings mismatch clean

all: main

build: netlists layout pex rtl model

netlists: $(NETLISTS)

# netlist one leaf cell
# xschem can exit 1 without a netlist when HOME has no .xschem or when many
# runs start together, so make that folder and keep undo in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# draw one cell with its Magic script, which writes build/gds/CELL.gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; cat build/gds/$*.log; exit 1; }

# extract the LNA core flat and merge its fingers, so that its 146 finger
# devices simulate as the schematic's eight transistors
pex: build/pex/lna_core.spice

build/pex/%.spice: build/gds/%.gds build/xschem/%.spice layout/pex.tcl layout/merge_fingers.tcl
	@mkdir -p build/pex/$*
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl </dev/null >build/pex/$*/extract.log 2>&1 || { cat build/pex/$*/extract.log; exit 1; }
	@test -s build/pex/$*/$*_raw.spice || { echo "magic wrote no netlist for $*"; cat build/pex/$*/extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl build/pex/$*/$*_raw.spice build/xschem/$*.spice $@

# compile the register for ngspice's d_cosim
rtl: build/rtl/test_register_cosim.vvp

build/rtl/test_register_cosim.vvp: rtl/test_register.sv rtl/test_register_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s test_register_cosim $^

# compile the chain model for ngspice
model: build/model/bentune_chain.osdi

build/model/bentune_chain.osdi: model/bentune_chain.va
	@mkdir -p build/model
	openvaf $< -o $@

# whole channel at tt, at the searched code in each gain mode
main: build
	signoff sim $(CONFIG) chain --corner tt --out build/main -j 1

# route the register through the stock OpenROAD flow
flow:
	SIGNOFF_DIR=build/flow tclsh flow/logic_flow.tcl

# Each planted fault reruns its rows on an even share of -j. With seven
# faults, three and a half times the core count gives each fault four, so
# that the model bench's four corners run at once under its fault. Four
# times the cores slowed every run so much that signoff's 30-minute limit on
# one run was reached. Every ngspice run is single-threaded.
SIGNOFF_JOBS ?= $(shell echo $$(( 7 * $$(nproc) / 2 )))

# own tests, then the open rows, then every sign-off configuration whole
test: build
	tclsh tests/run.tcl
	@echo "open rows in signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# layout pictures for the README, under a virtual display
plots: layout
	xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) doc/plots/layout_png.tcl </dev/null
	@for cell in $(DRAWN); do test doc/plots/$$cell.png -nt build/gds/$$cell.gds || { echo "no fresh picture of $$cell"; exit 1; }; done

# datasheet plots from the last sign-off runs of signoff/bentune.toml and make twotone
datasheet-plots:
	tclsh doc/plots/datasheet_plots.tcl build/signoff/bentune

# two-tone IIP3 of the transistor chain at the sign-off corners, outside CI
twotone: build
	signoff run sweeps/twotone.toml

# crossings beyond the sign-off corners, outside CI
crossings: build
	signoff run sweeps/crossings.toml

# start-up over 30 mismatch samples at both supply ends, outside CI
mismatch: build
	signoff run sweeps/mismatch.toml

clean:
	rm -rf build
