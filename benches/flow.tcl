# ----------------------------------------------------------------------------
# flow.tcl            Routed SAR's violations and slack at both corners
# ----------------------------------------------------------------------------

package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas flow.tcl]

# ---- stock flow ---------------------------------------------------------------

# run.sh stops on any failed step and prints the end of that step's log.
if {[catch {exec bash [file join $root flow run.sh] >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: $message"
    exit 1
}

# ---- figures ------------------------------------------------------------------

set work    [file join $root build flow]
set reports [file join $work reports ihp-sg13g2 sar base]
set logs    [file join $work logs ihp-sg13g2 sar base]
set checks  [file join $work checks]

if {[catch {
    set drc     [flow::drc_violations [file join $checks drc.lyrdb] [file join $checks drc.log]]
    set route   [flow::route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set antenna [flow::antenna_violations [file join $checks timing_slow.log]]
    set slow    [flow::worst_slack [file join $checks timing_slow.log]]
    set fast    [flow::worst_slack [file join $checks timing_fast.log]]
} message]} {
    puts stderr $message
    exit 1
}

puts "drc_violations = $drc"
puts "route_violations = $route"
puts "antenna_violations = $antenna"
puts "violations = [expr {$drc + $route + $antenna}]"
puts [format "slack_slow_ns = %.4f" $slow]
puts [format "slack_fast_ns = %.4f" $fast]
