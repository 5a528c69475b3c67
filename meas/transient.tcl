# ----------------------------------------------------------------------------
# transient.tcl       Cycle count and supply power from transients
# ----------------------------------------------------------------------------

namespace eval transient {
    namespace export read_table cycles last_rise average cycle_count supply_power trip_bracket nearest_balance
}

# ---- data files -------------------------------------------------------------

# Reads whitespace-separated columns as written by ngspice wrdata with
# wr_singlescale, the first column being time. A first line of vector names
# (wr_vecnames) is skipped. Returns a list of rows.
proc transient::read_table {path columns} {
    if {![file readable $path]} {
        error "transient: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != $columns} {
            error "transient: $path line $number has [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "transient: $path line $number holds '$field', not a number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] < [lindex $rows end 0]} {
            error "transient: $path line $number goes back in time"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "transient: $path holds fewer than two samples"
    }
    return $rows
}

# ---- threshold crossings ------------------------------------------------------

# Times at which a column crosses the threshold in one direction (rise or
# fall), interpolated between samples.
proc transient::crossings {rows column threshold direction} {
    set times {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set before [lindex $previous $column]
        set after  [lindex $row $column]
        if {$direction eq "rise"} {
            set crossed [expr {$before < $threshold && $after >= $threshold}]
        } else {
            set crossed [expr {$before > $threshold && $after <= $threshold}]
        }
        if {$crossed} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend times [expr {$t0 + ($t1 - $t0) * ($threshold - $before) / double($after - $before)}]
        }
        set previous $row
    }
    return $times
}

# ---- cycle count ------------------------------------------------------------

# Rising clock edges from the release of rst_n up to and including the edge
# at which done rises, from rows of {time clk rst_n done ...}. Returns a dict
# of cycles, release_time and done_time.
proc transient::cycles {rows supply} {
    if {![string is double -strict $supply] || $supply <= 0} {
        error "transient: supply must be a positive voltage, not '$supply'"
    }
    if {[llength $rows] < 2 || [llength [lindex $rows 0]] < 4} {
        error "transient: cycles needs rows of time, clk, rst_n and done"
    }
    set threshold [expr {0.5 * $supply}]

    set release [crossings $rows 2 $threshold rise]
    if {![llength $release]} {
        error "transient: rst_n never rises"
    }
    set release [lindex $release 0]

    set finish {}
    foreach time [crossings $rows 3 $threshold rise] {
        if {$time > $release} {
            set finish $time
            break
        }
    }
    if {$finish eq ""} {
        error "transient: done never rises after the release of rst_n"
    }

    set count 0
    foreach time [crossings $rows 1 $threshold rise] {
        if {$time > $release && $time <= $finish} {
            incr count
        }
    }
    return [dict create cycles $count release_time $release done_time $finish]
}

# The same from a file of time, clk, rst_n and done.
proc transient::cycle_count {path supply} {
    dict get [cycles [read_table $path 4] $supply] cycles
}

# Last rising crossing of a column at half the supply before a time.
proc transient::last_rise {rows column supply before} {
    set found {}
    foreach time [crossings $rows $column [expr {0.5 * $supply}] rise] {
        if {$time < $before} {
            set found $time
        }
    }
    if {$found eq ""} {
        error "transient: column $column never rises before $before"
    }
    return $found
}

# ---- supply power -----------------------------------------------------------

# Time-weighted average of rows of {time value} over the window from start to
# stop, by trapezoids on the rows' own time grid.
proc transient::average {rows start stop} {
    foreach value [list $start $stop] {
        if {![string is double -strict $value]} {
            error "transient: '$value' is not a number"
        }
    }
    if {$stop <= $start} {
        error "transient: empty window from $start to $stop"
    }
    if {[llength $rows] < 2} {
        error "transient: fewer than two samples to average"
    }
    if {$start < [lindex $rows 0 0] || $stop > [lindex $rows end 0]} {
        error "transient: window $start to $stop lies outside the data"
    }

    set area 0.0
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "transient: '$value' is not a number"
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$time < $t0} {
                error "transient: time goes back at $time"
            }
            set low  [expr {max($t0, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low} {
                set slope [expr {($value - $v0) / ($time - $t0)}]
                set va [expr {$v0 + $slope * ($low - $t0)}]
                set vb [expr {$v0 + $slope * ($high - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    return [expr {$area / ($stop - $start)}]
}

# Average of voltage times current from a file of time, supply voltage and
# the current drawn from it. Use sign -1 for an ngspice source's branch
# current, which is negative while the source delivers power.
proc transient::supply_power {path start stop {sign 1}} {
    if {![string is double -strict $sign]} {
        error "transient: '$sign' is not a number"
    }
    if {$stop <= $start} {
        error "transient: empty window from $start to $stop"
    }
    set rows [read_table $path 3]
    set power [lmap row $rows {
        lassign $row time voltage current
        list $time [expr {$sign * $voltage * $current}]
    }]
    average $power $start $stop
}

# ---- comparator trip ----------------------------------------------------------

# Bracket of a comparator's trip from a search's strobes, each a pair
# {residual below} with below 1 where the comparator read the input under
# its reference. Returns {lower upper}: the largest residual read below and
# the smallest read above. A search that read one way only leaves that
# side's bound empty, since the trip lies beyond all it read.
proc transient::trip_bracket {strobes} {
    if {![llength $strobes]} {
        error "transient: no strobes to bracket the trip"
    }
    set lower ""
    set upper ""
    foreach strobe $strobes {
        if {[llength $strobe] != 2} {
            error "transient: strobe '$strobe' is not a residual and a decision"
        }
        lassign $strobe residual below
        if {![string is double -strict $residual] || [regexp -nocase {nan|inf} $residual]} {
            error "transient: strobe residual '$residual' is not a number"
        }
        if {$below ni {0 1}} {
            error "transient: strobe decision '$below' is neither 0 nor 1"
        }
        if {$below} {
            if {$lower eq "" || $residual > $lower} { set lower $residual }
        } else {
            if {$upper eq "" || $residual < $upper} { set upper $residual }
        }
    }
    list $lower $upper
}

# Point of a trip bracket nearest balance, zero where the bracket holds
# balance. An empty bound is open on that side.
proc transient::nearest_balance {lower upper} {
    if {$lower eq "" && $upper eq ""} {
        error "transient: a trip bracket with no bound"
    }
    if {$lower ne "" && $lower > 0} { return $lower }
    if {$upper ne "" && $upper < 0} { return $upper }
    return 0.0
}
