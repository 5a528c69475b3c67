# ----------------------------------------------------------------------------
# cpu_time.tcl        CPU time of every bench run of a sign-off
# ----------------------------------------------------------------------------

# A command bench prints cpu_s, the CPU time of its ngspice runs. A deck run
# by signoff prints nothing of the kind, so its single-threaded run is timed
# by wall clock, from its command file to its log, and labelled so.

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory [file join $folder spec]]} {
    puts stderr "cpu_time: no sign-off runs under '$folder'"
    exit 1
}

set total 0.0
set missing 0
puts [format "%-14s %-12s %10s  %s" bench run seconds kind]
foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set name [file tail $bench]
        set label [file tail $run]
        set command [file join $run command.log]
        set log [file join $run run.log]
        if {[file exists $command]} {
            set handle [open $command]
            set text [read $handle]
            close $handle
            if {[regexp -line {^cpu_s\s*=\s*(\S+)} $text -> seconds]} {
                set kind cpu
            } else {
                set seconds [expr {[file mtime $command] - [file mtime $command.cmd]}]
                set kind wall
            }
        } elseif {[file exists $log] && [file exists $log.cmd]} {
            set seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
            set kind wall
        } else {
            puts [format "%-14s %-12s %10s  %s" $name $label - "no log"]
            incr missing
            continue
        }
        set total [expr {$total + $seconds}]
        puts [format "%-14s %-12s %10.1f  %s" $name $label $seconds $kind]
    }
}
puts [format "%-14s %-12s %10.1f" total "" $total]
exit [expr {$missing > 0}]
