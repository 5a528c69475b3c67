# ----------------------------------------------------------------------------
# mag_cases.tcl       Writes the .mag cases of the centroid check
# ----------------------------------------------------------------------------

# Run with tclsh from anywhere; the cases land beside this script. Units
# are Magic's at magscale 1 2 (5 nm). M1 cells carry five gates at a
# 110-unit pitch, replica cells one gate; a replica cell's box reaches
# 40 units higher above the gate than below, so its transform shifts it
# down by 20 to centre it on the row.

set folder [file join [file dirname [file normalize [info script]]] mag]
file mkdir $folder

proc write {name text} {
    global folder
    set channel [open [file join $folder $name.mag] w]
    puts -nonewline $channel $text
    close $channel
}

proc header {{tech ihp-sg13g2}} {
    return "magic\ntech $tech\nmagscale 1 2\ntimestamp 0\n"
}

proc footer {} {
    return "<< properties >>\nstring generator tests/cases/mag_cases.tcl\n<< end >>\n"
}

# ---- cells -----------------------------------------------------------------

set text [header]
append text "<< nmos >>\n" "rect -13 -100 13 100\n"
append text "<< ndiff >>\n" "rect -57 -100 -13 100\n" "rect 13 -100 57 100\n"
append text "<< poly >>\n" "rect -20 100 20 140\n"
append text [footer]
write finger $text

set text [header]
append text "<< nmos >>\n"
foreach x {-220 -110 0 110 220} {
    append text "rect [expr {$x - 13}] -100 [expr {$x + 13}] 100\n"
}
append text "<< ndiff >>\n" "rect -261 -100 261 100\n"
append text [footer]
write m1cell $text

# rppd segment, 2 um wide and 3.6 um long
set text [header]
append text "<< ppolyres >>\n" "rect -200 -360 200 360\n"
append text "<< poly >>\n" "rect -200 -400 200 -360\n" "rect -200 360 200 400\n"
append text [footer]
write segment $text

# ---- rows ------------------------------------------------------------------

# Instances {id x ?mirror?}: xm1 ids take m1cell, the others finger
proc row {instances {tech ihp-sg13g2}} {
    set text [header $tech]
    foreach instance $instances {
        lassign $instance id x mirror
        if {[string match xm1_* $id]} {
            append text "use m1cell $id\ntimestamp 0\n"
            append text "transform 1 0 $x 0 1 0\nbox -261 -100 261 100\n"
        } else {
            append text "use finger $id\ntimestamp 0\n"
            if {$mirror eq "mirror"} {
                append text "transform 1 0 $x 0 -1 20\n"
            } else {
                append text "transform 1 0 $x 0 1 -20\n"
            }
            append text "box -57 -100 57 140\n"
        }
    }
    append text [footer]
    return $text
}

set m1 {{xm1_1 -1000} {xm1_2 1000}}

# Replica P centroid 204 units right of M1's, N 102
set instances [concat $m1 {{xminput_p1 -1600} {xminput_p2 2008}
                           {xminput_n1 -300} {xminput_n2 504} {xmb_1 -1900}}]
write p_far [row $instances]
write p_far_reversed [row [lreverse $instances]]

# Replica N centroid 204 units right of M1's, P 102
set instances [concat $m1 {{xminput_n1 -1600} {xminput_n2 2008}
                           {xminput_p1 -300} {xminput_p2 504} {xmb_1 -1900}}]
write n_far [row $instances]
write n_far_reversed [row [lreverse $instances]]

# All P fingers left of M1, all N fingers right
write grouped [row [concat $m1 {{xminput_p1 -1700} {xminput_p2 -1500}
                                {xminput_n1 1500} {xminput_n2 1700}}]]

# Common centroid, one P finger mirrored, fingers 100 units apart
write centred [row [concat $m1 {{xminput_p1 -300} {xminput_p2 300 mirror}
                                {xminput_n1 -400} {xminput_n2 400}}]]

# Neighbouring fingers 90 units apart at one end and 100 at the other
write tight_left [row [concat $m1 {{xminput_p1 -1590} {xminput_n1 -1500}
                                   {xminput_n2 1500} {xminput_p2 1600}}]]
write tight_right [row [concat $m1 {{xminput_p1 -1600} {xminput_n1 -1500}
                                    {xminput_n2 1500} {xminput_p2 1590}}]]

# Comparator quad, every group centred on 0 with gates 100 units apart,
# and the gain pair centred on 0 outside it
set gain {{xmg1_1 -1100} {xmg2_1 -1000} {xmg2_2 1000} {xmg1_2 1100}}
write quad_centred [row [concat {{xma1_1 -300} {xma1_2 300} {xma2_1 -200} {xma2_2 200}
                                 {xmb1_1 -100} {xmb1_2 100} {xmb2_1 -400} {xmb2_2 400}} $gain]]

# Ma1's centroid 102 units right and Mb2's 204 left, in both orders
set instances [concat {{xma1_1 -300} {xma1_2 504} {xma2_1 -200} {xma2_2 200}
                       {xmb1_1 -100} {xmb1_2 100} {xmb2_1 -808} {xmb2_2 400}} $gain]
write quad_apart [row $instances]
write quad_apart_reversed [row [lreverse $instances]]

# Mg2's centroid 102 units right of Mg1's, the quad centred
write gain_apart [row {{xma1_1 -300} {xma1_2 300} {xma2_1 -200} {xma2_2 200}
                       {xmb1_1 -100} {xmb1_2 100} {xmb2_1 -400} {xmb2_2 400}
                       {xmg1_1 -1100} {xmg2_1 -1000} {xmg2_2 1204} {xmg1_2 1100}}]

# String rows of segments 640 units apart: step and target alternating
# about 0, then the target's centroid 640 units right of the step's
proc string_row {instances} {
    set text [header]
    foreach instance $instances {
        lassign $instance id x
        append text "use segment $id\ntimestamp 0\n"
        append text "transform 1 0 $x 0 1 0\nbox -200 -400 200 400\n"
    }
    append text [footer]
    return $text
}

write string_centred [string_row {{xrrin_lo_1 -1280} {xrref_lo_1 -640} {xrrin_lo_2 0}
                                  {xrref_lo_2 640} {xrrin_lo_3 1280}}]
set instances {{xrrin_lo_1 -1280} {xrref_lo_1 -640} {xrrin_lo_2 0}
               {xrrin_lo_3 1280} {xrref_lo_2 1920}}
write string_apart [string_row $instances]
write string_apart_reversed [string_row [lreverse $instances]]

# DAC unit sinks about 0 and their cascodes about 2000, gates 100 units
# apart, bit 0 alone in the middle of each
set dac {}
foreach {sink cascode offset} {xmreference xmreference_cascode 500 xmsink4 xmcascode4 400
                               xmsink3 xmcascode3 300 xmsink2 xmcascode2 200
                               xmsink1 xmcascode1 100} {
    lappend dac [list ${sink}_1 -$offset] [list ${sink}_2 $offset mirror] \
                [list ${cascode}_1 [expr {2000 - $offset}]] [list ${cascode}_2 [expr {2000 + $offset}] mirror]
}
lappend dac {xmsink0_1 0} {xmcascode0_1 2000}
write dac_centred [row $dac]

# Bit 4's centroid 102 units right, cascode 2's 204 left, in both orders
set instances [string map {"xmsink4_2 400" "xmsink4_2 604" "xmcascode2_1 1800" "xmcascode2_1 1392"} $dac]
write dac_apart [row $instances]
write dac_apart_reversed [row [lreverse $instances]]

# ---- broken inputs ---------------------------------------------------------

write quad_no_mb2 [row [concat {{xma1_1 -300} {xma1_2 300} {xma2_1 -200} {xma2_2 200}
                                {xmb1_1 -100} {xmb1_2 100}} $gain]]
write quad_no_mg2 [row {{xma1_1 -300} {xma1_2 300} {xma2_1 -200} {xma2_2 200}
                        {xmb1_1 -100} {xmb1_2 100} {xmb2_1 -400} {xmb2_2 400}
                        {xmg1_1 -1100} {xmg1_2 1100}}]

write string_no_target [string_row {{xrrin_lo_1 -640} {xrrin_lo_2 640}}]

write dac_no_bit0 [row [lsearch -all -inline -not -glob $dac xmsink0_*]]
write no_replica_n [row [concat $m1 {{xminput_p1 -300} {xminput_p2 300}}]]
write nokit [row [concat $m1 {{xminput_p1 -300} {xminput_n1 300}}] nokit]
write overlap [row [concat $m1 {{xminput_p1 -1000} {xminput_n1 300}}]]

set text [row [concat $m1 {{xminput_p1 -300} {xminput_n1 300}}]]
write garbled [string map {"transform 1 0 300 0 1 -20" "transform 1 0 3OO 0 1 -20"} $text]
write truncated [string range $text 0 [string first "use finger xminput_n1" $text]-1]
write missing_cell [string map {"use finger xminput_n1" "use absent xminput_n1"} $text]
