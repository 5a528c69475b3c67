#!/bin/bash
# ----------------------------------------------------------------------------
# run.sh              SAR through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar/base
checks=$work/checks

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

# Every run starts empty, so no stale report can stand in for a new one.
rm -rf "$work"
mkdir -p "$work" "$checks"

# ---- routed block -----------------------------------------------------------

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# ---- layout rules -----------------------------------------------------------

# The platform's fuller deck, on one thread. Its global density rules are
# left out: they hold for a whole chip, whose fill and other blocks
# surround this one.
klayout -b -zz -rd in_gds="$results/6_final.gds" \
    -rd report_file="$checks/drc.lyrdb" -rd threads=1 -rd densityRules=false \
    -r "$platform/drc/sg13g2_maximal.lydrc" > "$checks/drc.log" 2>&1 \
    || { tail -20 "$checks/drc.log"; exit 1; }

# ---- slack at each corner, and antennas ---------------------------------------

# The Liberty files are the ones config.mk gives the flow for each corner.
flow_variable() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$1" | sed -n "s|^$1: ||p"
}

for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    if [ ! -f "$liberty" ]; then
        echo "run.sh: no single Liberty file for the $corner corner: '$liberty'" >&2
        exit 1
    fi
    TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
    TIMING_SDC=$results/6_final.sdc TIMING_SPEF=$results/6_final.spef \
        openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" \
        > "$checks/timing_$corner.log" 2>&1 \
        || { tail -20 "$checks/timing_$corner.log"; exit 1; }
done
