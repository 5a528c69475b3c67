# ----------------------------------------------------------------------------
# cpu_time.tcl        CPU time of every bench and step of CI
# ----------------------------------------------------------------------------

# A command bench prints cpu_s, the CPU time of its ngspice runs. A deck run
# by signoff prints nothing of the kind, so its single-threaded run is timed
# by wall clock, from its command file to its log, and labelled so. The
# steps of CI were timed by GNU time, whose user and system times hold every
# process a step waited for, so their sum is the CPU of the whole run.

package require Tcl 8.6

# ---- one bench run ------------------------------------------------------------

# Seconds and kind (cpu or wall) of one run folder, or an error.
proc run_seconds {run} {
    set command [file join $run command.log]
    set log [file join $run run.log]
    if {[file exists $command]} {
        set handle [open $command]
        set text [read $handle]
        close $handle
        if {[regexp -line {^cpu_s\s*=\s*(\S+)} $text -> seconds]} {
            return [list $seconds cpu]
        }
        return [list [expr {[file mtime $command] - [file mtime $command.cmd]}] wall]
    }
    if {[file exists $log] && [file exists $log.cmd]} {
        return [list [expr {[file mtime $log] - [file mtime $log.cmd]}] wall]
    }
    error "no log in $run"
}

# ---- benches of one sign-off ----------------------------------------------------

# Prints one line a bench (and a fault's rerun) of a configuration's folder
# and returns the seconds they add up to.
proc configuration {folder} {
    set name [file tail $folder]
    set groups [list spec [file join $folder spec]]
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        lappend groups "fault [file tail $fault]" [file join $fault run spec]
    }
    set total 0.0
    foreach {label spec} $groups {
        foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
            set seconds 0.0
            set kinds {}
            set runs [glob -nocomplain -type d -directory $bench *]
            if {![llength $runs]} {
                error "no runs under $bench"
            }
            foreach run $runs {
                lassign [run_seconds $run] each kind
                set seconds [expr {$seconds + $each}]
                if {$kind ni $kinds} { lappend kinds $kind }
            }
            puts [format "%-12s %-26s %-22s %5d %9.0f  %s" $name $label [file tail $bench] \
                      [llength $runs] $seconds [join $kinds ,]]
            set total [expr {$total + $seconds}]
        }
    }
    return $total
}

# ---- steps of CI ----------------------------------------------------------------

# Prints each step's wall and CPU time from its GNU time file and returns
# the CPU seconds of all steps.
proc steps {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.time]]
    if {![llength $paths]} {
        error "no step times in $folder"
    }
    set total 0.0
    puts [format "%-22s %9s %9s" step wall_s cpu_s]
    foreach path $paths {
        set handle [open $path]
        set text [string trim [read $handle]]
        close $handle
        set fields [lindex [split $text \n] end]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]} {
            error "$path holds '$text', not wall, user and system seconds"
        }
        lassign $fields wall user system
        set seconds [expr {$user + $system}]
        puts [format "%-22s %9.0f %9.0f" [file rootname [file tail $path]] $wall $seconds]
        set total [expr {$total + $seconds}]
    }
    return $total
}

# ---- report ---------------------------------------------------------------------

lassign $argv root times
if {$root eq "" || ![file isdirectory $root]} {
    puts stderr "cpu_time: no sign-off folder '$root'"
    exit 1
}
if {[catch {
    set folders {}
    foreach folder [lsort [glob -nocomplain -type d -directory $root *]] {
        if {[file isdirectory [file join $folder spec]]} {
            lappend folders $folder
        }
    }
    if {![llength $folders]} {
        error "no sign-off runs under $root"
    }
    puts [format "%-12s %-26s %-22s %5s %9s  %s" configuration group bench runs seconds kind]
    set benches 0.0
    foreach folder $folders {
        set benches [expr {$benches + [configuration $folder]}]
    }
    puts [format "benches: %.0f s, %.1f CPU-minutes" $benches [expr {$benches / 60.0}]]
    if {$times ne ""} {
        set total [steps $times]
        puts [format "CI: %.0f s, %.1f CPU-minutes" $total [expr {$total / 60.0}]]
    }
} message]} {
    puts stderr "cpu_time: $message"
    exit 1
}
