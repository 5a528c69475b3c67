# ----------------------------------------------------------------------------
# compression.tcl     Intercept and 1 dB point from tone amplitudes
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval compression {}

# EMF amplitude of a 50 ohm source of available power dbm, from
# P = E^2 / (8 * 50).
proc compression::emf {dbm} {
    if {![rf::finite $dbm]} {
        error "compression: power '$dbm' is not a number"
    }
    expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($dbm / 10.0))}
}

# Input intercept of a two-tone window, from the mean of the two tones and
# the mean of the two third-order products.
proc compression::iip3_dbm {samples low_hz high_hz start stop input_dbm} {
    if {$high_hz <= $low_hz} {
        error "compression: tones $low_hz and $high_hz Hz are not in order"
    }
    set fundamental [expr {0.5 * ([tone::amplitude $samples $low_hz $start $stop]
                                + [tone::amplitude $samples $high_hz $start $stop])}]
    set product [expr {0.5 * ([tone::amplitude $samples [expr {2 * $low_hz - $high_hz}] $start $stop]
                            + [tone::amplitude $samples [expr {2 * $high_hz - $low_hz}] $start $stop])}]
    if {$product <= 0 || $fundamental <= 0} {
        error "compression: no tone or no product in the window"
    }
    expr {$input_dbm + 10.0 * log10($fundamental / $product)}
}

# Input level at which the gain has fallen 1 dB below its value at the
# first, smallest level, interpolated linearly between staircase levels.
proc compression::p1db_dbm {levels gains} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $gains]} {
        error "compression: [llength $levels] levels against [llength $gains] gains"
    }
    foreach value [concat $levels $gains] {
        if {![rf::finite $value]} {
            error "compression: '$value' is not a number"
        }
    }
    set previous_level [lindex $levels 0]
    set limit [expr {[lindex $gains 0] - 1.0}]
    set previous_gain [lindex $gains 0]
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        if {$level <= $previous_level} {
            error "compression: levels do not rise at $level dBm"
        }
        if {$gain <= $limit} {
            set share [expr {($previous_gain - $limit) / ($previous_gain - $gain)}]
            return [expr {$previous_level + $share * ($level - $previous_level)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "compression: the gain fell by less than 1 dB up to $previous_level dBm"
}
