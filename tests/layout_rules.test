# ----------------------------------------------------------------------------
# layout_rules.test   Cases for the tie distance and wide-metal spacing
# ----------------------------------------------------------------------------

# The output folder is made before tcltest starts, which would otherwise
# report it as a file left behind.
set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build tests layout]
file mkdir $output

package require tcltest
namespace import ::tcltest::*
source [file join $root tests cases gds_cases.tcl]
set script [file join $root layout rules.tcl]

# Writes the named case, runs the check on it and returns its figures
proc check {name args} {
    global script output
    set path [cases::write [file join $output $name.gds] [dict get $cases::layouts $name]]
    exec [info nameofexecutable] $script $path {*}$args
}

proc figure {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)$" $text -> value]} {
        error "no figure $name"
    }
    return $value
}

proc near {value expected {tolerance 0.0015}} {
    expr {abs($value - $expected) <= $tolerance}
}

# The tie distance is an upper bound within 1 nm of the exact figure
proc bound {value exact} {
    expr {$value >= $exact && $value <= $exact + 0.0011}
}

# ---- substrate tie distance ------------------------------------------------

test lub-twelve {a tie 12 um from the far edge of N+ reads 12} -body {
    near [figure [check tie_12] lub_distance_um] 12.0
} -result 1

test lub-euclidean {a tie 9 um across and 12 um up reads 15} -body {
    near [figure [check tie_diagonal] lub_distance_um] 15.0
} -result 1

test lub-between {between two ties 20 um apart the worst point is 10 um from both} -body {
    set text [check tie_between]
    list [bound [figure $text lub_distance_um] 10.0] [near [figure $text lub_x_um] 10.0]
} -result {1 1}

test lub-worst-last {the farther area (16 um) wins when written last} -body {
    near [figure [check worst_last] lub_distance_um] 16.0
} -result 1

test lub-worst-first {the farther area (16 um) wins when written first} -body {
    near [figure [check worst_first] lub_distance_um] 16.0
} -result 1

test lub-split {pSD over one end of an Activ makes that end the tie} -body {
    near [figure [check split_activ] lub_distance_um] 12.0
} -result 1

test lub-kit-layers {NWell, PWell:block and nSD:block remove ties and N+ as the kit's deck does} -body {
    near [figure [check kit_layers] lub_distance_um] 12.0
} -result 1

test lub-shapes {an L polygon and a 1 um path tie read 12.5} -body {
    near [figure [check shapes] lub_distance_um] 12.5
} -result 1

test lub-array {an AREF of three fingers at a 4 um pitch reads 19} -body {
    near [figure [check array] lub_distance_um] 19.0
} -result 1

test lub-rotated {a finger turned by 90 degrees reads 12} -body {
    near [figure [check rotated] lub_distance_um] 12.0
} -result 1

test lub-mirrored {a mirrored finger reads hypot(1, 12)} -body {
    bound [figure [check mirrored] lub_distance_um] [expr {hypot(1, 12)}]
} -result 1

test lub-no-nplus {a tie with no N+ prints a count of 0 and no distance} -body {
    set text [check no_nplus]
    list [figure $text lub_nplus_rectangles] [regexp -line {^lub_distance_um} $text]
} -result {0 0}

test lub-count {the two N+ rectangles of the 16 um case are counted} -body {
    figure [check worst_last] lub_nplus_rectangles
} -result 2

test lub-prefix {-prefix names every figure of the block} -body {
    set text [check tie_12 -prefix block_]
    list [near [figure $text block_lub_distance_um] 12.0] [figure $text block_m1_e_pairs] \
         [regexp -line {^lub_} $text]
} -result {1 0 0}

test lub-no-tie {a layout with no substrate tie fails} -body {
    check no_tie
} -returnCodes error -match glob -result {*no substrate tie*}

# ---- wide-metal spacing ----------------------------------------------------

test m1e-margin {a 0.25 um space beside a 0.5 um line leaves 0.03 um} -body {
    set text [check metal1_wide]
    list [near [figure $text m1_e_margin_um] 0.03 1e-4] [figure $text m1_e_x_um] \
         [figure $text m1_e_y_um] [figure $text m1_f_pairs]
} -result {1 0.6250 1.5000 0}

test m1e-tight-last {the tighter pair (0.02 um) wins when written last} -body {
    set text [check metal1_tight_last]
    list [near [figure $text m1_e_margin_um] 0.02 1e-4] [figure $text m1_e_x_um]
} -result {1 10.6200}

test m1e-tight-first {the tighter pair (0.02 um) wins when written first} -body {
    set text [check metal1_tight_first]
    list [near [figure $text m1_e_margin_um] 0.02 1e-4] [figure $text m1_e_x_um]
} -result {1 10.6200}

test m1e-at-width {a line exactly 0.3 um wide is not a wide line} -body {
    figure [check metal1_at_width] m1_e_pairs
} -result 0

test m1e-over-width {a 0.31 um line 0.2 um from its neighbour is 0.02 um short} -body {
    near [figure [check metal1_over_width] m1_e_margin_um] -0.02 1e-4
} -result 1

test m1e-run-short {a parallel run of exactly 1 um does not count} -body {
    figure [check metal1_run_short] m1_e_pairs
} -result 0

test m1e-run-long {a parallel run of 1.2 um counts} -body {
    near [figure [check metal1_run_long] m1_e_margin_um] 0.03 1e-4
} -result 1

test m1e-vertical {a space across horizontal lines is measured in y} -body {
    set text [check metal1_stacked]
    list [near [figure $text m1_e_margin_um] 0.01 1e-4] [figure $text m1_e_y_um]
} -result {1 0.6150}

test m1f-plates {12 um plates 0.7 um apart leave 0.1 um on M1.f and 0.48 um on M1.e} -body {
    set text [check metal1_plates]
    list [near [figure $text m1_f_margin_um] 0.1 1e-4] [near [figure $text m1_e_margin_um] 0.48 1e-4]
} -result {1 1}

test m2e-margin {Metal2 takes 0.24 um beside lines wider than 0.39 um} -body {
    set text [check metal2_wide]
    list [near [figure $text m2_e_margin_um] 0.06 1e-4] [figure $text m2_e_x_um]
} -result {1 0.5500}

test m2e-both-wide {two wide lines 0.22 um apart are 0.02 um short} -body {
    near [figure [check metal2_both_wide] m2_e_margin_um] -0.02 1e-4
} -result 1

test tm2-margin {TopMetal2 straps 5.5 um apart over 60 um leave 0.5 um} -body {
    near [figure [check topmetal2_wide] tm2_br_margin_um] 0.5 1e-4
} -result 1

# ---- broken inputs ---------------------------------------------------------

test input-missing {a missing file fails} -body {
    exec [info nameofexecutable] $script [file join $output absent.gds]
} -returnCodes error -match glob -result {*cannot read*}

test input-truncated {a file cut in half fails} -body {
    set path [cases::write [file join $output whole.gds] [dict get $cases::layouts tie_12]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $output half.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $channel
    exec [info nameofexecutable] $script [file join $output half.gds]
} -returnCodes error -match glob -result {*gds:*}

test input-unknown-record {an unknown record type fails} -body {
    set path [cases::write [file join $output whole.gds] [dict get $cases::layouts tie_12]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    # After the six-byte HEADER record
    set data "[string range $data 0 5][cases::put 0x45 0][string range $data 6 end]"
    set channel [open [file join $output unknown.gds] wb]
    puts -nonewline $channel $data
    close $channel
    exec [info nameofexecutable] $script [file join $output unknown.gds]
} -returnCodes error -match glob -result {*unknown record 0x45*}

test input-slanted {a 45-degree edge on Activ fails} -body {
    check slanted
} -returnCodes error -match glob -result {*non-Manhattan*}

test input-no-metal1 {a layout without Metal1 fails} -body {
    check no_metal1
} -returnCodes error -match glob -result {*no Metal1*}

test input-bad-option {an option that the check does not know fails} -body {
    check tie_12 -scale 2
} -returnCodes error -match glob -result {*usage*}

cleanupTests
