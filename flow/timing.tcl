# ----------------------------------------------------------------------------
# timing.tcl          Routed SAR's slack at one Liberty corner
# ----------------------------------------------------------------------------

# OpenROAD runs this once a corner, with one Liberty file loaded, so that no
# generated latency or derate mixes two corners.
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "timing: $name is not set or names no file"
        exit 1
    }
}

# ---- routed block -----------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)

# ---- worst slack ------------------------------------------------------------

# Every path group counts, the reset's recovery and removal checks too.
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded

# ---- antennas ---------------------------------------------------------------

check_antennas
