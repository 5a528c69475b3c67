# ----------------------------------------------------------------------------
# ip_netlist.test     Cases for the assembled IP's LVS netlist
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build tests ip_netlist]
file mkdir $output

package require tcltest
namespace import ::tcltest::*
source [file join $root tools ip_netlist.tcl]

proc write {name text} {
    global output
    set path [file join $output $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set kit ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 RESET_B D Q CLK VDD VSS\n.ends\n"

# ---- gate-level SAR ---------------------------------------------------------

test names {bus bits and escapes become plain SPICE names} -body {
    list [ip_netlist::net_name {code[4]}] [ip_netlist::net_name {\state[10] }]
} -result {code_4 state_10}

test ports {the kit's port order, with continuation lines} -body {
    dict get [ip_netlist::kit_ports ".subckt sg13g2_nor2_1 Y A\n+ B VDD VSS\n.ends\n"] sg13g2_nor2_1
} -result {Y A B VDD VSS}

test sar {instances follow the kit's port order, outputs renamed to the register nets} -body {
    set verilog [write sar.v "module sar (clk, code);\n input clk;\n output \[4:0\] code;\n sg13g2_dfrbpq_1 state (.CLK(clk), .D(n1), .Q(code\[4\]), .RESET_B(rst));\n sg13g2_buf_1 out (.A(n1), .X(code\[0\]));\nendmodule\n"]
    lrange [split [ip_netlist::sar_core $verilog [ip_netlist::kit_ports $kit]] \n] 1 2
} -result {{Xstate rst n1 code_r4 clk dvdd vss sg13g2_dfrbpq_1} {Xout code_r0 n1 dvdd vss sg13g2_buf_1}}

test unknown-cell {a cell the kit lacks is an error} -body {
    set verilog [write odd.v "module sar (a);\n sg13g2_nokit_1 u (.A(a));\nendmodule\n"]
    ip_netlist::sar_core $verilog [ip_netlist::kit_ports $kit]
} -returnCodes error -match glob -result {*sg13g2_nokit_1 is not a kit cell*}

test empty {a module with no kit cells is an error} -body {
    set verilog [write empty.v "module sar (a);\nendmodule\n"]
    ip_netlist::sar_core $verilog [ip_netlist::kit_ports $kit]
} -returnCodes error -match glob -result {*no kit cell instances*}

# ---- subcircuits ---------------------------------------------------------------

test circuits {ports and instances, continuations joined, comments and other devices left out} -body {
    set circuits [ip_netlist::circuits ".subckt top a b\n* note\nxone a\n+ mid leaf\nR1 mid b 1k\nxtwo mid b leaf\n.ends\n.subckt leaf p q\n.ends\n"]
    list [dict get $circuits top ports] [dict get $circuits top instances] [dict get $circuits leaf instances]
} -result {{a b} {{xone leaf {a mid}} {xtwo leaf {mid b}}} {}}

test subcircuit {one subcircuit is cut out whole} -body {
    ip_netlist::subcircuit ".subckt a x\nR1 x 0 1\n.ends a\n.subckt b y\nR2 y 0 2\n.ends b\n" b
} -result ".subckt b y\nR2 y 0 2\n.ends b"

test missing {a missing subcircuit is an error} -body {
    ip_netlist::subcircuit ".subckt a x\n.ends\n" b
} -returnCodes error -match glob -result {*no subcircuit b*}

cleanupTests
