# ----------------------------------------------------------------------------
# logic.tcl           Figures from the SAR bench's simulator output
# ----------------------------------------------------------------------------

namespace eval logic {
    namespace export figures
    variable names {failures reset_unknowns checks_run outputs_read}
}

# ---- bench output -------------------------------------------------------------

# The bench's counts as a dict, only from output that reached the bench's
# end, holds no ERROR, FATAL or WARNING of the simulator, and gives each
# count once as a whole number. A bench that ran no check is an error.
proc logic::figures {output} {
    variable names
    if {![regexp -line {^end of logic bench$} $output]} {
        error "logic: the bench did not reach its end"
    }
    if {[regexp -line {^(ERROR|FATAL|WARNING)\M.*$} $output line]} {
        error "logic: the simulator said: $line"
    }
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $lines] != 2} {
            error "logic: the bench printed [expr {[llength $lines] / 2}] lines of $name, not one"
        }
        set value [lindex $lines 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "logic: the bench printed $name = '$value', not a count"
        }
        dict set figures $name $value
    }
    if {[dict get $figures checks_run] == 0 || [dict get $figures outputs_read] == 0} {
        error "logic: the bench ran no check"
    }
    return $figures
}
