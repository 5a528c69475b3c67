# ----------------------------------------------------------------------------
# layout_centroid.test Cases for the centroid check of the finger row
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout centroid.tcl]
set cases [file join $root tests cases mag]

proc check {name} {
    global script cases
    exec [info nameofexecutable] $script [file join $cases $name.mag]
}

proc figure {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)$" $text -> value]} {
        error "no figure $name"
    }
    return $value
}

# ---- known answers ---------------------------------------------------------

test centroid-grouped {P fingers left and N fingers right of M1 lie 16 um apart} -body {
    set text [check grouped]
    list [figure $text offset_m1_p_um] [figure $text offset_m1_n_um] \
         [figure $text centroid_offset_um] [figure $text finger_pitch_um]
} -result {8.0000 8.0000 16.0000 0.5500}

test centroid-centred {a common-centroid row with one mirrored finger reads zero} -body {
    set text [check centred]
    list [figure $text offset_m1_p_um] [figure $text centroid_offset_um] \
         [figure $text finger_pitch_um]
} -result {0.0000 0.0000 0.5000}

test centroid-p-far {P 1.02 um and N 0.51 um from M1 gives 1.02 um} -body {
    set text [check p_far]
    list [figure $text offset_m1_p_um] [figure $text offset_m1_n_um] \
         [figure $text centroid_offset_um] [figure $text finger_pitch_um] \
         [figure $text bias_instances]
} -result {1.0200 0.5100 1.0200 0.5500 1}

test centroid-p-far-reversed {the same row written in reverse order} -body {
    figure [check p_far_reversed] centroid_offset_um
} -result 1.0200

test centroid-n-far {N 1.02 um and P 0.51 um from M1 gives 1.02 um} -body {
    set text [check n_far]
    list [figure $text offset_m1_n_um] [figure $text centroid_offset_um]
} -result {1.0200 1.0200}

test centroid-n-far-reversed {the same row written in reverse order} -body {
    figure [check n_far_reversed] centroid_offset_um
} -result 1.0200

test pitch-tight-left {the closest neighbours (90 units) at the left end set the pitch} -body {
    figure [check tight_left] finger_pitch_um
} -result 0.4500

test pitch-tight-right {the closest neighbours (90 units) at the right end set the pitch} -body {
    figure [check tight_right] finger_pitch_um
} -result 0.4500

# ---- broken inputs ---------------------------------------------------------

test centroid-missing {a missing file fails} -body {
    check absent
} -returnCodes error -match glob -result {*cannot read*}

test centroid-garbled {a garbled transform fails} -body {
    check garbled
} -returnCodes error -match glob -result {*3OO*}

test centroid-truncated {a file without its end line fails} -body {
    check truncated
} -returnCodes error -match glob -result {*without '<< end >>'*}

test centroid-no-side {a row without N fingers fails} -body {
    check no_replica_n
} -returnCodes error -match glob -result {*xminput_n*}

test centroid-missing-cell {a subcell with no file fails} -body {
    check missing_cell
} -returnCodes error -match glob -result {*absent.mag*}

test centroid-overlap {gates that overlap along the row fail} -body {
    check overlap
} -returnCodes error -match glob -result {*overlap*}

test centroid-nokit {a technology that is not installed fails} -body {
    check nokit
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
