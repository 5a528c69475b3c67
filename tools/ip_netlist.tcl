# ----------------------------------------------------------------------------
# ip_netlist.tcl      Types out the assembled IP's netlist for LVS
# ----------------------------------------------------------------------------
# tclsh tools/ip_netlist.tcl OUT SAR.v KIT.spice BLOCK.spice ...
#
# The top level and the analog level are spice/ormeta.spice, the kit buffers
# are sar_drivers of spice/sar_cosim.spice, and sar_core is the routed SAR's
# gate-level netlist in the kit's cells, in place of its cosimulation model.

package require Tcl 8.6

namespace eval ip_netlist {}

proc ip_netlist::slurp {path} {
    if {![file readable $path]} { error "ip_netlist: cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One subcircuit of a SPICE text, from .subckt to its .ends
proc ip_netlist::subcircuit {text name} {
    set start [regexp -indices -inline -nocase "\n\\.subckt $name\\s" "\n$text"]
    if {$start eq ""} { error "ip_netlist: no subcircuit $name" }
    set from [expr {[lindex $start 0 0]}]
    set end [regexp -indices -inline -nocase -start $from "\n\\.ends\[^\n\]*" "\n$text"]
    if {$end eq ""} { error "ip_netlist: $name has no .ends" }
    string range "\n$text" [expr {$from + 1}] [lindex $end 0 1]
}

# Ports and X instances of every subcircuit of a SPICE text, continuation
# lines joined. Each instance is {name cell nets}.
proc ip_netlist::circuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set circuits [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set circuits $name [dict create ports [lrange $words 2 end] instances {}]
            }
            .ends { set name "" }
            x* {
                if {$name ne ""} {
                    dict with circuits $name {
                        lappend instances [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
                    }
                }
            }
        }
    }
    return $circuits
}

# Port order of every subcircuit in the kit's netlist
proc ip_netlist::kit_ports {text} {
    dict map {cell entry} [circuits $text] { dict get $entry ports }
}

# Verilog bus bits as SPICE names: code[4] -> code_4
proc ip_netlist::net_name {name} {
    set name [string trimleft [string trim $name] \\]
    regsub -all {\[(\d+)\]} $name {_\1} name
    return $name
}

# The SAR's gate-level module as sar_core, whose ports are the register
# outputs of the top level (code_r4 for code[4], cal_en_r for cal_en).
proc ip_netlist::sar_core {verilog kit} {
    set text [slurp $verilog]
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+(\w+)\s*\(} $text -> module]} {
        error "ip_netlist: no module in $verilog"
    }
    set rename {
        code_4 code_r4 code_3 code_r3 code_2 code_r2 code_1 code_r1 code_0 code_r0
        cmp_clk cmp_clk_r cal_en cal_en_r swap swap_r done done_r
    }
    set ports {clk rst_n cmp code_r4 code_r3 code_r2 code_r1 code_r0
               cmp_clk_r cal_en_r swap_r done_r dvdd vss}
    set lines [list ".subckt sar_core [join $ports]"]
    set count 0
    foreach {-> cell instance body} [regexp -all -inline \
            {\n\s*(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
        if {![dict exists $kit $cell]} { error "ip_netlist: $cell is not a kit cell" }
        set pins [dict create VDD dvdd VSS vss]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $body] {
            set net [net_name $net]
            if {$net eq ""} { set net "${instance}_$pin" }
            if {[dict exists $rename $net]} { set net [dict get $rename $net] }
            dict set pins $pin $net
        }
        set nets {}
        foreach pin [dict get $kit $cell] {
            if {[dict exists $pins $pin]} {
                lappend nets [dict get $pins $pin]
            } else {
                lappend nets "[net_name $instance]_$pin"
            }
        }
        lappend lines "X[net_name $instance] $nets $cell"
        incr count
    }
    if {$count == 0} { error "ip_netlist: no kit cell instances in $verilog" }
    lappend lines ".ends sar_core"
    join $lines \n
}

proc ip_netlist::main {arguments} {
    if {[llength $arguments] < 4} {
        error "usage: ip_netlist.tcl OUT SAR.v KIT.spice BLOCK.spice ..."
    }
    lassign $arguments out verilog kit_path
    set root [file normalize [file join [file dirname [info script]] ..]]
    set kit [kit_ports [slurp $kit_path]]

    set parts [list "* ormeta IP for LVS, written by tools/ip_netlist.tcl"]
    foreach block [lrange $arguments 3 end] {
        set text [slurp $block]
        set kept {}
        foreach line [split $text \n] {
            if {[string tolower [lindex $line 3]] eq "cparasitic"} { continue }
            lappend kept $line
        }
        lappend parts [string trim [join $kept \n]]
    }
    lappend parts [subcircuit [slurp [file join $root spice sar_cosim.spice]] sar_drivers]
    lappend parts [sar_core $verilog $kit]
    set top [slurp [file join $root spice ormeta.spice]]
    lappend parts [subcircuit $top ormeta_analog] [subcircuit $top ormeta]

    set channel [open $out w]
    puts $channel [join $parts \n\n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ip_netlist::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
