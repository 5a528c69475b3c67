# ----------------------------------------------------------------------------
# flow.tcl            Violations and slack from the stock flow's reports
# ----------------------------------------------------------------------------

namespace eval flow {
    namespace export read_text drc_violations route_violations \
        antenna_violations worst_slack
}

# ---- files ------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every match of a pattern with one counting group, as integers. A match
# whose group is not a whole number is an error.
proc flow::counts {text pattern path} {
    set values {}
    foreach {line value} [regexp -all -inline -line $pattern $text] {
        if {![string is integer -strict $value] || $value < 0} {
            error "flow: $path holds '$line', not a count"
        }
        lappend values $value
    }
    return $values
}

# ---- layout rules -----------------------------------------------------------

# Items in a KLayout report database, against the total that the deck
# prints in its log. A database that is not whole, or a log without its
# total, is an error; where the two disagree the larger counts.
proc flow::drc_violations {database log} {
    set text [read_text $database]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow: $database is not a whole report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "flow: $database has no item list"
    }
    set found [regexp -all {<item>} $text]

    set totals [counts [read_text $log] {^Number of DRC errors:\s*(\S+)\s*$} $log]
    if {[llength $totals] != 1} {
        error "flow: $log gives [llength $totals] totals of DRC errors, not one"
    }
    return [expr {max($found, [lindex $totals 0])}]
}

# ---- detailed routing ---------------------------------------------------------

# The detailed router's last violation count in its log, against the
# entries of its violation report, which is empty when none is left.
proc flow::route_violations {log report} {
    set totals [counts [read_text $log] {Number of violations = (\S+)\.$} $log]
    if {[llength $totals] == 0} {
        error "flow: $log gives no count of routing violations"
    }
    set entries [regexp -all -line {^\s*violation type:} [read_text $report]]
    return [expr {max([lindex $totals end], $entries)}]
}

# ---- antennas -----------------------------------------------------------------

# check_antennas prints a count of nets and one of pins. Both must be there
# once each; the larger counts.
proc flow::antenna_violations {log} {
    set text  [read_text $log]
    set nets  [counts $text {Found (\S+) net violations\.$} $log]
    set pins  [counts $text {Found (\S+) pin violations\.$} $log]
    if {[llength $nets] != 1 || [llength $pins] != 1} {
        error "flow: $log gives [llength $nets] net and [llength $pins] pin counts of antenna violations, not one each"
    }
    return [expr {max([lindex $nets 0], [lindex $pins 0])}]
}

# ---- slack ----------------------------------------------------------------------

# The worse of the setup and hold slack (ns) that the timing script prints,
# each exactly once.
proc flow::worst_slack {log} {
    set text [read_text $log]
    set slacks {}
    foreach name {setup_slack_ns hold_slack_ns} {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "flow: $log gives [expr {[llength $lines] / 2}] lines of $name, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "flow: $log gives $name = '$value', not a number"
        }
        # OpenSTA gives an endless slack where no path is timed.
        if {abs($value) > 1e6} {
            error "flow: $log gives $name = $value, so no path was timed"
        }
        lappend slacks $value
    }
    return [tcl::mathfunc::min {*}$slacks]
}
