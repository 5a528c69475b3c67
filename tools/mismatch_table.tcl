# ----------------------------------------------------------------------------
# mismatch_table.tcl  Table of the cal bench's mismatch runs by corner
# ----------------------------------------------------------------------------

# Reads every sample folder of the cal bench under a sign-off run folder
# (spec/cal/CORNER_sample_N/command.log) and prints one row a corner:
# samples, samples with an open search, the settled code's range, the
# trip residual's range, and the sigma of the calibrated gain and of the
# gain at code 16 in both bands.

package require Tcl 8.6

# Figures a command log printed, as a dict.
proc figures_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma of $count values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# One row a corner from the sample folders under folder/spec/cal. Returns
# a list of dicts in the corners' order.
proc corner_rows {folder corners} {
    set names {cal_code open_searches trip_residual_mv calgain_1g9_db calgain_2g4_db
               code16_gain_1g9_db code16_gain_2g4_db}
    set rows {}
    foreach corner $corners {
        set paths [glob -nocomplain -directory [file join $folder spec cal] \
                       ${corner}_sample_*/command.log]
        if {![llength $paths]} {
            error "no samples of the cal bench at $corner under $folder"
        }
        foreach name $names { set column($name) {} }
        set open {}
        foreach path [lsort -dictionary $paths] {
            set figures [figures_of $path]
            foreach name $names {
                if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                    error "$path printed no $name"
                }
                lappend column($name) [dict get $figures $name]
            }
            if {[dict get $figures open_searches] > 0} {
                regexp {_sample_(\d+)} $path -> number
                lappend open $number
            }
        }
        lappend rows [dict create corner $corner samples [llength $paths] open $open \
            code_low [tcl::mathfunc::min {*}$column(cal_code)] \
            code_high [tcl::mathfunc::max {*}$column(cal_code)] \
            trip_low [tcl::mathfunc::min {*}$column(trip_residual_mv)] \
            trip_high [tcl::mathfunc::max {*}$column(trip_residual_mv)] \
            sigma_1g9 [sigma $column(calgain_1g9_db)] sigma_2g4 [sigma $column(calgain_2g4_db)] \
            sigma16_1g9 [sigma $column(code16_gain_1g9_db)] sigma16_2g4 [sigma $column(code16_gain_2g4_db)]]
    }
    return $rows
}

# ---- report -------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv folder
    set corners [lrange $argv 1 end]
    if {$folder eq "" || ![llength $corners]} {
        puts stderr "usage: tclsh tools/mismatch_table.tcl RUN_FOLDER CORNER ..."
        exit 1
    }
    if {[catch {corner_rows $folder $corners} rows]} {
        puts stderr "mismatch_table: $rows"
        exit 1
    }
    puts [format "%-13s %7s %-14s %-8s %-15s %-21s %-21s" corner samples "open searches" codes \
              "trip (mV)" "sigma cal 1g9/2g4 dB" "sigma 16 1g9/2g4 dB"]
    foreach row $rows {
        dict with row {
            puts [format "%-13s %7d %-14s %-8s %-15s %-21s %-21s" $corner $samples \
                      [expr {[llength $open] ? [join $open ,] : "none"}] "$code_low-$code_high" \
                      [format "%+.2f..%+.2f" $trip_low $trip_high] \
                      [format "%.3f / %.3f" $sigma_1g9 $sigma_2g4] \
                      [format "%.3f / %.3f" $sigma16_1g9 $sigma16_2g4]]
        }
    }
}
