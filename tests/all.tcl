# ----------------------------------------------------------------------------
# all.tcl             Runs every tcltest file of the project
# ----------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $folder *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        # A skipped case is a case that did not run, so it counts as failed.
        incr failed $skip
    } else {
        # A file that crashed or printed no summary ran nothing that counts.
        lappend broken [file tail $path]
        incr failed
    }
}

if {[llength $broken]} {
    puts "no summary from: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
