# ----------------------------------------------------------------------------
# Makefile            Ormeta build, tests and main job
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := lna_core band_switch input_bias bias_dac cal_ref comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
HOME_DIR := $(CURDIR)/build/home

.PHONY: all netlists sar layout test main signoff clean

all: netlists sar layout

# ---- leaf schematics --------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder, so one is
# made inside build/ for every run.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME_DIR)/.xschem
	HOME=$(HOME_DIR) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# ---- drawn core -------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lna_core.gds

# Magic writes the generated device cells beside the top cell, so it runs
# inside the output folder.
build/layout/lna_core.gds: layout/lna_core.tcl
	@rm -rf $(@D)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "^lna_core" $(@D)/magic.log
	@test -s $@

# ---- calibration logic for d_cosim ------------------------------------------

sar: build/sar/sar.vvp

build/sar/sar.vvp: rtl/sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---- tests, main job and sign-off ------------------------------------------

test:
	tclsh tests/all.tcl

# The whole circuit powers up and calibrates at the typical corner, then
# prints its figures.
main: all
	signoff sim signoff/ormeta.toml lna --corner tt

signoff: all
	signoff run signoff/ormeta.toml

clean:
	rm -rf build
