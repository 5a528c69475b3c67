# ----------------------------------------------------------------------------
# layout_centroid.test Cases for the centroid check of the finger row
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout centroid.tcl]
set cases [file join $root tests cases mag]

proc check {name args} {
    global script cases
    exec [info nameofexecutable] $script [file join $cases $name.mag] {*}$args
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

test quad-centred {a comparator quad and gain pair with every group on 0 read zero} -body {
    set text [check quad_centred -set comparator]
    list [figure $text ma1_instances] [figure $text mg1_instances] [figure $text offset_g1_g2_um] \
         [figure $text centroid_offset_um] [figure $text finger_pitch_um]
} -result {2 2 0.0000 0.0000 0.5000}

test quad-apart {Ma1 0.51 um right and Mb2 1.02 um left of the rest gives 1.53 um} -body {
    set text [check quad_apart -set comparator]
    list [figure $text offset_a1_a2_um] [figure $text offset_b1_b2_um] \
         [figure $text offset_a1_b2_um] [figure $text offset_a2_b1_um] \
         [figure $text centroid_offset_um] [figure $text centroid_offset_pitches]
} -result {0.5100 1.0200 1.5300 0.0000 1.5300 3.0600}

test quad-apart-reversed {the same quad written in reverse order} -body {
    figure [check quad_apart_reversed -set comparator] centroid_offset_um
} -result 1.5300

test gain-apart {Mg2 0.51 um right of Mg1 beside a centred quad gives 0.51 um} -body {
    set text [check gain_apart -set comparator]
    list [figure $text offset_a1_a2_um] [figure $text offset_g1_g2_um] \
         [figure $text centroid_offset_um] [figure $text centroid_offset_pitches]
} -result {0.0000 0.5100 0.5100 1.0200}

test quad-prefix {-prefix names every figure of the block} -body {
    set text [check quad_apart -set comparator -prefix comparator_]
    list [figure $text comparator_centroid_offset_um] [regexp -line {^centroid} $text]
} -result {1.5300 0}

test string-centred {alternating step and target segments read zero} -body {
    set text [check string_centred -set string]
    list [figure $text step_instances] [figure $text target_instances] \
         [figure $text centroid_offset_um] [figure $text finger_pitch_um]
} -result {3 2 0.0000 3.2000}

test string-apart {the target 3.2 um right of the step is one segment pitch} -body {
    set text [check string_apart -set string -prefix cal_ref_]
    list [figure $text cal_ref_offset_step_target_um] [figure $text cal_ref_centroid_offset_um] \
         [figure $text cal_ref_centroid_offset_pitches]
} -result {3.2000 3.2000 1.0000}

test string-apart-reversed {the same string written in reverse order} -body {
    figure [check string_apart_reversed -set string] centroid_offset_um
} -result 3.2000

test dac-centred {DAC units and cascodes each about their own centre read zero} -body {
    set text [check dac_centred -set dac -prefix bias_dac_]
    list [figure $text bias_dac_bit4_instances] [figure $text bias_dac_bit0_instances] \
         [figure $text bias_dac_centroid_offset_um] [figure $text bias_dac_finger_pitch_um]
} -result {2 1 0.0000 0.5000}

test dac-apart {bit 4 0.51 um right and cascode 2 1.02 um left gives 1.02 um} -body {
    set text [check dac_apart -set dac]
    list [figure $text offset_r_4_um] [figure $text offset_rc_2_um] [figure $text offset_r_3_um] \
         [figure $text centroid_offset_um] [figure $text centroid_offset_pitches]
} -result {0.5100 1.0200 0.0000 1.0200 2.0400}

test dac-apart-reversed {the same DAC row written in reverse order} -body {
    figure [check dac_apart_reversed -set dac] centroid_offset_um
} -result 1.0200

# ---- broken inputs ---------------------------------------------------------

test dac-no-bit0 {a DAC row without bit 0 fails} -body {
    check dac_no_bit0 -set dac
} -returnCodes error -match glob -result {*xmsink0_*}

test quad-no-group {a quad without Mb2 fails} -body {
    check quad_no_mb2 -set comparator
} -returnCodes error -match glob -result {*xmb2_*}

test gain-no-group {a comparator row without Mg2 fails} -body {
    check quad_no_mg2 -set comparator
} -returnCodes error -match glob -result {*xmg2_*}

test quad-core-set {the core's groups are not found in a comparator quad} -body {
    check quad_centred
} -returnCodes error -match glob -result {*xm1_*}

test string-no-target {a string without target segments fails} -body {
    check string_no_target -set string
} -returnCodes error -match glob -result {*xrref_lo_*}

test string-transistors {a transistor row has no resistor bodies for the string set} -body {
    check quad_centred -set string
} -returnCodes error -match glob -result {*xrrin_lo_*}

test centroid-unknown-set {a set that the check does not know fails} -body {
    check quad_centred -set latch
} -returnCodes error -match glob -result {*no set 'latch'*}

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
