# ----------------------------------------------------------------------------
# layout_landing.test Cases for the assembly's via stacks
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
package require tcltest
namespace import ::tcltest::*
source [file join $root layout landing.tcl]

proc pin {} { list 0.0 0.0 10.0 0.6 }

# ---- free column ------------------------------------------------------------

test free-stack {an empty block takes the stack at the label} -body {
    lassign [landing::find [dict create metal2 [list [pin]]] metal2 [pin] {5.0 0.3} {}] x y stub tx ty
    list [expr {abs($x - 5.0) < 0.2}] [expr {abs($y - 0.3) < 0.2}] $stub [expr {$tx == $x && $ty == $y}]
} -result {1 1 {} 1}

test blocked-left {Metal3 over the pin's left half moves the stack right} -body {
    set shapes [dict create metal2 [list [pin]] metal3 [list {-1.0 -1.0 6.0 2.0}]]
    lassign [landing::find $shapes metal2 [pin] {2.0 0.3} {}] x
    expr {$x >= 6.0 + 0.3 + 0.3}
} -result 1

test blocked-right {the same Metal3 on the right half moves it left} -body {
    set shapes [dict create metal2 [list [pin]] metal3 [list {4.0 -1.0 11.0 2.0}]]
    lassign [landing::find $shapes metal2 [pin] {8.0 0.3} {}] x
    expr {$x <= 4.0 - 0.6}
} -result 1

# ---- TopMetal1 and the strap pitch --------------------------------------------

test topmetal-jog {TopMetal1 over the whole pin puts the top beside it} -body {
    set shapes [dict create metal2 [list [pin]] metal6 [list {-2.0 -5.0 12.0 5.0}]]
    lassign [landing::find $shapes metal2 [pin] {5.0 0.3} {}] x y stub tx ty
    set pad [landing::square $tx $ty 2.2]
    expr {![landing::overlaps [landing::grow $pad 1.7] {-2.0 -5.0 12.0 5.0}]}
} -result 1

test pitch {a strap keeps 4.6 um from those taken, either side} -body {
    set shapes [dict create metal2 [list [pin]]]
    lassign [landing::find $shapes metal2 [pin] {5.0 0.3} {3.0 7.0}] x y stub tx
    expr {abs($tx - 3.0) >= 4.6 && abs($tx - 7.0) >= 4.6}
} -result 1

test stub {a pin walled in on its own layer leaves by a stub} -body {
    set short {0.0 0.0 0.6 0.6}
    set shapes [dict create metal2 [list $short] metal3 [list {-0.5 -0.5 1.1 1.1}]]
    lassign [landing::find $shapes metal2 $short {0.3 0.3} {}] x y stub
    expr {$stub ne "" && ![landing::overlaps [landing::square $x $y 0.6] {-0.5 -0.5 1.1 1.1}]}
} -result 1

# ---- failures ---------------------------------------------------------------

test empty-pin {an empty pin rectangle is an error} -body {
    landing::find [dict create] metal2 {1.0 1.0 1.0 2.0} {1.0 1.5} {}
} -returnCodes error -match glob -result {landing: empty pin rectangle*}

test no-holder {a label on no shape is an error} -body {
    landing::holder [list {0 0 1 1}] 5.0 5.0
} -returnCodes error -match glob -result {landing: no shape under the label*}

test walled {a pin with every layer above it covered far around is an error} -body {
    set wall {-40.0 -40.0 50.0 40.0}
    set shapes [dict create metal2 [list [pin]] metal3 [list $wall] metal4 [list $wall]]
    landing::find $shapes metal2 [pin] {5.0 0.3} {}
} -returnCodes error -match glob -result {landing: no clear stack*}

test top-layer {no layer lies above TopMetal2} -body {
    landing::above metal7
} -returnCodes error -match glob -result {landing: no layer above*}

cleanupTests
