# ----------------------------------------------------------------------------
# Makefile            Ormeta build, tests and main job
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := lna_core band_switch input_bias bias_dac cal_ref comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := band_switch input_bias comparator cal_ref bias_dac
BLOCKS   := lna_core $(DRAWN)
DRAWN_NETLISTS := $(DRAWN:%=build/xschem/drawn/%.spice)
HOME_DIR := $(CURDIR)/build/home
comma    := ,

.PHONY: all netlists sar flow layout ip test main signoff crossings mismatch-corners dac-mismatch comparator-mismatch model-typical plots clean

all: netlists sar layout

# ---- leaf schematics --------------------------------------------------------

SCHEMATIC_COPIES := $(addsuffix _schematic.spice,$(addprefix build/xschem/,comparator bias_dac lna_core))

netlists: $(NETLISTS) $(DRAWN_NETLISTS) $(SCHEMATIC_COPIES)

# xschem exits without a netlist when HOME has no .xschem folder, so one is
# made inside build/ for every run.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME_DIR)/.xschem
	HOME=$(HOME_DIR) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# The drawn blocks are matched against their netlists less the estimated
# wire loads, which their schematics still carry for the schematic runs.
build/xschem/drawn/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	awk 'tolower($$4) != "cparasitic"' $< > $@

# The comparator's offset rows stay on the schematics of the comparator, its
# bias and the replica after they are drawn, through copies under other names
# that its bench includes.
build/xschem/%_schematic.spice: build/xschem/%.spice
	sed 's/^\.subckt $* /.subckt $*_schematic /' $< > $@
	@grep -q "^\.subckt $*_schematic " $@

# ---- drawn blocks -----------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)

layout: $(LAYOUTS)

# Magic writes the generated device cells beside the top cell, so each block
# is drawn inside a folder of its own and its GDS is copied up beside the
# others.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@! grep -B2 -A6 "^Error" build/layout/$*/magic.log
	@grep "^$*" build/layout/$*/magic.log
	@test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# ---- assembled IP -------------------------------------------------------------

# The SAR's routed block is copied out of the stock flow's results, so that a
# later flow run, such as the sign-off's own, cannot change it under the
# assembly. The flow runs first where it has no results.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar/base
KIT_SPICE    := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
IP_BLOCKS    := lna_core band_switch input_bias bias_dac cal_ref comparator

ip: build/layout/ormeta.gds build/ip/ormeta.spice

build/ip/sar.gds: rtl/sar.sv flow/config.mk flow/constraint.sdc
	@test -s $(FLOW_RESULTS)/6_final.gds -a $(FLOW_RESULTS)/6_final.gds -nt rtl/sar.sv \
	  -a $(FLOW_RESULTS)/6_final.gds -nt flow/config.mk || bash flow/run.sh
	@mkdir -p $(@D)
	cp $(FLOW_RESULTS)/6_final.gds $@
	cp $(FLOW_RESULTS)/6_final.def build/ip/sar.def
	cp $(FLOW_RESULTS)/6_final.v build/ip/sar.v

build/ip/ormeta.spice: tools/ip_netlist.tcl spice/ormeta.spice spice/sar_cosim.spice build/ip/sar.gds $(NETLISTS)
	tclsh tools/ip_netlist.tcl $@ build/ip/sar.v $(KIT_SPICE) $(IP_BLOCKS:%=build/xschem/%.spice)

build/layout/ormeta.gds: layout/ormeta.tcl layout/landing.tcl layout/draw.tcl build/ip/sar.gds $(LAYOUTS) $(NETLISTS)
	@rm -rf build/layout/ormeta
	@mkdir -p build/layout/ormeta
	cd build/layout/ormeta && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ormeta.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@! grep -B2 -A6 "^Error\|assembly:\|landing:" build/layout/ormeta/magic.log
	@grep "^ormeta" build/layout/ormeta/magic.log
	@test -s build/layout/ormeta/ormeta.gds
	cp build/layout/ormeta/ormeta.gds $@

# ---- calibration logic for d_cosim ------------------------------------------

sar: build/sar/sar.vvp

build/sar/sar.vvp: rtl/sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The stock OpenROAD flow, its layout rules and the slack at both corners,
# all under build/flow.
flow:
	bash flow/run.sh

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

# ---- crossings outside CI ---------------------------------------------------

# The crossings of the corner ranges that the sign-off corners leave out, each
# run once with the whole-circuit, calibration and replica benches. The
# configuration is written into build/ so that CI's sign-off never runs it.
CROSSING_BENCHES := lna cal replica model
CROSSING_CORNERS := fast_cold,fast_hot_low,fast_wcs_cold,slow_high_cold

crossings: all
	@mkdir -p build/crossings
	tclsh tools/crossings.tcl > build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/run \
	  | tee build/crossings/summary.txt

# ---- calibration over mismatch at every corner, outside CI ----------------------

# The cal bench's fixed-seed mismatch run with 60 samples at each of the five
# corners, and its table: samples whose searches leave the crossing open,
# code and trip ranges, and the sigma of the calibrated gain beside that at
# code 16 in both bands.
MISMATCH_CORNERS := tt slow_cold slow_hot fast_hot slow_hot_bcs

mismatch-corners: all
	@mkdir -p build/mismatch
	signoff sim signoff/ormeta.toml cal --corner $(subst $(eval) ,$(comma),$(MISMATCH_CORNERS)) \
	  --samples 60 --out build/mismatch/run > build/mismatch/summary.txt \
	  || echo "signoff sim exited with $$?, rows missed are in summary.txt" | tee -a build/mismatch/summary.txt
	tclsh tools/mismatch_table.tcl build/mismatch/run $(MISMATCH_CORNERS) | tee build/mismatch/table.txt

# ---- DAC step error over mismatch, outside CI --------------------------------------

# The replica bench's fixed-seed mismatch run with 30 samples at tt, for the
# DAC's largest step error with the unit sinks' own draws. Each sample takes
# over a minute, so it runs here and not in CI.
dac-mismatch: all
	@mkdir -p build/dac_mismatch
	signoff sim signoff/ormeta.toml replica --corner tt --samples 30 \
	  --out build/dac_mismatch/run | tee build/dac_mismatch/summary.txt

# ---- comparator offset over mismatch, outside CI -------------------------------

# The comparator bench's fixed-seed offset run with 30 samples at four corners
# and 90 at fast_hot, the corner with the least preamplifier headroom. CI runs
# 30 samples at tt and 10 at the others.
COMPARATOR_CORNERS := tt,slow_cold,slow_hot,slow_hot_bcs

comparator-mismatch: all
	@mkdir -p build/comparator_mismatch
	signoff sim signoff/ormeta.toml comparator --corner $(COMPARATOR_CORNERS) --samples 30 \
	  --out build/comparator_mismatch/corners | tee build/comparator_mismatch/summary.txt
	signoff sim signoff/ormeta.toml comparator --corner fast_hot --samples 90 \
	  --out build/comparator_mismatch/fast_hot | tee -a build/comparator_mismatch/summary.txt

# ---- typical model parameters -------------------------------------------------

# The SAR's testbench runs the model with typical parameters, which the model
# bench writes at tt. This copies them into model/typical for committing.
model-typical: all
	signoff sim signoff/ormeta.toml model --corner tt --samples 0 --out build/model_typical
	cp build/model_typical/spec/model/tt/ormeta_model_params.svh model/typical/

# ---- datasheet plots --------------------------------------------------------

# The plots read a run's lna curves at tt, slow_hot and fast_hot, the cal
# bench's mismatch samples and the model bench's files, by default those of
# the whole sign-off. LNA_RUN, CAL_RUN and MODEL_RUN name another run for
# each, and PLOTS picks some of the plots: core, each drawn block's name and
# ormeta, the assembled IP, are pictures of their GDS. Where no Python on
# the machine has matplotlib, it is installed from PyPI into a virtual
# environment under build/.
RUN        ?= build/signoff/ormeta
PLOTS      ?= curves spread core $(DRAWN) ormeta
PLOTS_OUT  ?= doc/plots
PLOTS_VENV := build/plots-venv
PYTHON_EXE ?= python3
CHARTS     := $(filter-out core $(DRAWN) ormeta,$(PLOTS))
PICTURES   := $(patsubst core,lna_core,$(filter core $(DRAWN) ormeta,$(PLOTS)))

plots:
	@mkdir -p $(PLOTS_OUT)
ifneq ($(CHARTS),)
	@python=python3; \
	if ! $$python -c 'import matplotlib' 2>/dev/null; then \
	  python=$(PLOTS_VENV)/bin/python; \
	  if ! $$python -c 'import matplotlib' 2>/dev/null; then \
	    echo "plots: installing matplotlib into $(PLOTS_VENV)"; \
	    python3 -m venv $(PLOTS_VENV) && $(PLOTS_VENV)/bin/pip install -q matplotlib || exit 1; \
	  fi; \
	fi; \
	$$python tools/plots.py $(RUN) $(PLOTS_OUT) $(CHARTS) \
	  $(if $(LNA_RUN),--lna $(LNA_RUN)) $(if $(CAL_RUN),--cal $(CAL_RUN)) $(if $(MODEL_RUN),--model $(MODEL_RUN))
endif
	@for block in $(PICTURES); do \
	  test -s build/layout/$$block.gds || { echo "plots: build/layout/$$block.gds is missing, run make layout"; exit 1; }; \
	  echo "$(PYTHON_EXE) tools/core_picture.py build/layout/$$block.gds $(PLOTS_OUT)/$$block.png"; \
	  $(PYTHON_EXE) tools/core_picture.py build/layout/$$block.gds $(PLOTS_OUT)/$$block.png || exit 1; \
	done
