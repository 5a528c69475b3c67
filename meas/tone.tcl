# ----------------------------------------------------------------------------
# tone.tcl            Tone amplitude from a transient waveform
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval tone {}

# Amplitude of the component at frequency hz in samples {{time value} ...}
# over the window from start to stop, by correlation with a cosine and a
# sine on the simulator's own time grid (trapezoids). The window should hold
# a whole number of periods of every tone present.
proc tone::amplitude {samples hz start stop} {
    if {$stop <= $start || $hz <= 0} {
        error "tone: empty window $start to $stop or frequency $hz"
    }
    set omega [expr {2.0 * acos(-1.0) * $hz}]
    set in_phase 0.0
    set quadrature 0.0
    set covered 0.0
    set previous {}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "tone: sample '$sample' is not a time and a value"
        }
        lassign $sample time value
        if {![rf::finite $time] || ![rf::finite $value]} {
            error "tone: sample '$sample' is not numeric"
        }
        if {$previous ne ""} {
            lassign $previous time0 value0
            if {$time < $time0} {
                error "tone: time runs backwards at $time"
            }
            set left  [expr {max($time0, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                # Linear value across the step, sampled at the clipped ends.
                set slope [expr {($value - $value0) / ($time - $time0)}]
                set a [expr {$value0 + $slope * ($left - $time0)}]
                set b [expr {$value0 + $slope * ($right - $time0)}]
                set width [expr {$right - $left}]
                set in_phase [expr {$in_phase + 0.5 * $width *
                    ($a * cos($omega * $left) + $b * cos($omega * $right))}]
                set quadrature [expr {$quadrature + 0.5 * $width *
                    ($a * sin($omega * $left) + $b * sin($omega * $right))}]
                set covered [expr {$covered + $width}]
            }
        }
        set previous $sample
    }
    set span [expr {$stop - $start}]
    if {$covered < 0.999 * $span} {
        error "tone: samples cover [format %.3g $covered] s of a [format %.3g $span] s window"
    }
    expr {2.0 / $span * hypot($in_phase, $quadrature)}
}
