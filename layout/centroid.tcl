# ----------------------------------------------------------------------------
# centroid.tcl        Centroids of interleaved and common-centroid fingers
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval centroid {
    # Instance names of each group, groups that may be absent, and the pairs
    # whose centroids are compared, for each drawn row
    variable sets {
        core {
            groups {
                m1         {^xm1_[0-9]+$}
                replica_p  {^xminput_p[0-9]+$}
                replica_n  {^xminput_n[0-9]+$}
                bias       {^xmb_[0-9]+$}
            }
            optional {bias}
            pairs {
                m1         replica_p  m1_p
                m1         replica_n  m1_n
                replica_p  replica_n  p_n
            }
        }
        comparator {
            groups {
                ma1        {^xma1_[0-9]+$}
                ma2        {^xma2_[0-9]+$}
                mb1        {^xmb1_[0-9]+$}
                mb2        {^xmb2_[0-9]+$}
                mg1        {^xmg1_[0-9]+$}
                mg2        {^xmg2_[0-9]+$}
            }
            optional {}
            pairs {
                ma1        ma2        a1_a2
                mb1        mb2        b1_b2
                ma1        mb1        a1_b1
                ma1        mb2        a1_b2
                ma2        mb1        a2_b1
                ma2        mb2        a2_b2
                mg1        mg2        g1_g2
            }
        }
        string {
            groups {
                step       {^xrrin_lo_[0-9]+$}
                target     {^xrref_lo_[0-9]+$}
            }
            optional {}
            pairs {
                step       target     step_target
            }
            bodies {ppolyres}
        }
        dac {
            groups {
                reference  {^xmreference_[0-9]+$}
                bit4       {^xmsink4_[0-9]+$}
                bit3       {^xmsink3_[0-9]+$}
                bit2       {^xmsink2_[0-9]+$}
                bit1       {^xmsink1_[0-9]+$}
                bit0       {^xmsink0_[0-9]+$}
                cascode_r  {^xmreference_cascode_[0-9]+$}
                cascode4   {^xmcascode4_[0-9]+$}
                cascode3   {^xmcascode3_[0-9]+$}
                cascode2   {^xmcascode2_[0-9]+$}
                cascode1   {^xmcascode1_[0-9]+$}
                cascode0   {^xmcascode0_[0-9]+$}
            }
            optional {}
            pairs {
                reference  bit4       r_4
                reference  bit3       r_3
                reference  bit2       r_2
                reference  bit1       r_1
                reference  bit0       r_0
                cascode_r  cascode4   rc_4
                cascode_r  cascode3   rc_3
                cascode_r  cascode2   rc_2
                cascode_r  cascode1   rc_1
                cascode_r  cascode0   rc_0
            }
        }
    }

    # Magic layers that are transistor gates, the bodies of a set that
    # names none
    variable gates {
        nmos pmos hvnmos hvpmos nfet pfet hvnfet hvpfet
        ntransistor ptransistor hvntransistor hvptransistor
    }

    # Fields after the keyword, and how many are integers
    variable forms {
        magic      {0 0}   tech       {1 0}   magscale   {2 2}
        timestamp  {1 1}   rect       {4 4}   tri        {5 4}
        use        {2+ 0}  array      {6 6}   transform  {6 6}
        box        {4 4}   rlabel     {1+ 0}  flabel     {1+ 0}
        label      {1+ 0}  port       {1+ 0}  string     {1+ 0}
        parameters {1+ 0}
    }
}

# ---- .mag files ------------------------------------------------------------

# Cell as a dict: tech, magscale {n d}, paint {layer rectangles} and uses,
# each {cell id path transform box}
proc centroid::read_mag {path} {
    variable forms
    if {![file readable $path]} {
        error "centroid: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "centroid: $path does not start with 'magic'"
    }
    set cell [dict create tech "" magscale {1 1} uses {}]
    set paint {}
    set layer ""
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set layer $section
            continue
        }
        set fields [split [regsub -all {\s+} $line " "]]
        set keyword [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {![dict exists $forms $keyword]} {
            error "centroid: $path line $number is not understood: $line"
        }
        lassign [dict get $forms $keyword] count integers
        if {[string match *+ $count] ? [llength $values] < [string trimright $count +]
                                      : [llength $values] != $count} {
            error "centroid: $path line $number has the wrong number of fields: $line"
        }
        foreach value [lrange $values 0 [expr {$integers - 1}]] {
            if {![string is entier -strict $value]} {
                error "centroid: $path line $number has '$value' for an integer: $line"
            }
        }

        switch -- $keyword {
            tech     { dict set cell tech [lindex $values 0] }
            magscale { dict set cell magscale $values }
            rect {
                if {$layer ne "" && $layer ni {labels properties end}} {
                    dict lappend paint $layer $values
                }
            }
            use {
                if {[llength $use]} {
                    dict lappend cell uses $use
                }
                set use [dict create cell [lindex $values 0] id [lindex $values 1] \
                    path [lindex $values 2] line $number]
            }
            array {
                if {[llength $use]} {
                    dict set use array $values
                }
            }
            transform - box {
                if {![llength $use]} {
                    error "centroid: $path line $number has '$keyword' outside a use"
                }
                dict set use $keyword $values
            }
        }
    }
    if {[llength $use]} {
        dict lappend cell uses $use
    }
    dict set cell paint $paint
    if {$layer ne "end"} {
        error "centroid: $path ends without '<< end >>'"
    }
    foreach use [dict get $cell uses] {
        if {![dict exists $use transform] || ![dict exists $use box]} {
            error "centroid: $path use at line [dict get $use line] lacks a transform or box"
        }
    }
    return $cell
}

# Size of one .mag unit in um, from the kit's CIF output scale
proc centroid::unit_um {cell} {
    set tech [dict get $cell tech]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $root $tech libs.tech magic]
    set pending [list $tech.tech]
    set in_output 0
    while {[llength $pending]} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "centroid: no technology file $path for tech '$tech'"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            switch -- [lindex $fields 0] {
                include   { lappend pending [file rootname [lindex $fields 1]].tech }
                cifoutput { set in_output 1 }
                scalefactor {
                    if {!$in_output} {
                        continue
                    }
                    # Magic counts centimicrons unless a unit is given
                    set scale [dict get {"" 10.0 nanometers 1.0 angstroms 0.1} [lindex $fields 2]]
                    set lambda_nm [expr {[lindex $fields 1] * $scale}]
                    lassign [dict get $cell magscale] numerator denominator
                    return [expr {$lambda_nm * $numerator / double($denominator) / 1000.0}]
                }
            }
        }
    }
    error "centroid: no CIF output scale in the technology files of '$tech'"
}

# ---- geometry --------------------------------------------------------------

proc centroid::apply {transform x y} {
    lassign $transform a b c d e f
    list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]
}

proc centroid::centre {use} {
    lassign [dict get $use box] x0 y0 x1 y1
    apply [dict get $use transform] [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Body extents {low high} along the row axis (0 for x, 1 for y) of one
# instance, in the parent's units
proc centroid::gate_spans {use folder axis} {
    variable bodies
    variable cells
    set name [dict get $use cell]
    if {![info exists cells($name)]} {
        set path [file join $folder $name.mag]
        if {[dict get $use path] ne ""} {
            set path [file join $folder [dict get $use path] $name.mag]
        }
        set cells($name) [read_mag $path]
    }
    set spans {}
    dict for {layer rectangles} [dict get $cells($name) paint] {
        if {$layer ni $bodies} {
            continue
        }
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            set a [lindex [apply [dict get $use transform] $x0 $y0] $axis]
            set b [lindex [apply [dict get $use transform] $x1 $y1] $axis]
            lappend spans [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
        }
    }
    if {![llength $spans]} {
        error "centroid: cell $name of [dict get $use id] has no gate"
    }

    # Pieces of one gate touch or overlap along the row
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# Smallest centre distance of neighbouring gates in the row
proc centroid::pitch {uses folder} {
    set xs {}
    set ys {}
    foreach use $uses {
        lassign [centre $use] x y
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set axis [expr {[lindex $xs end] - [lindex $xs 0] >= [lindex $ys end] - [lindex $ys 0] ? 0 : 1}]

    set spans {}
    foreach use $uses {
        foreach span [gate_spans $use $folder $axis] {
            lappend spans [linsert $span end [dict get $use id]]
        }
    }
    set spans [lsort -real -index 0 $spans]
    if {[llength $spans] < 2} {
        error "centroid: the row has fewer than two gates"
    }
    set pitch 1e300
    foreach previous [lrange $spans 0 end-1] span [lrange $spans 1 end] {
        if {[lindex $span 0] < [lindex $previous 1]} {
            error "centroid: gates of [lindex $previous 2] and [lindex $span 2] overlap along the row"
        }
        set distance [expr {([lindex $span 0] + [lindex $span 1]
                             - [lindex $previous 0] - [lindex $previous 1]) / 2.0}]
        set pitch [expr {min($pitch, $distance)}]
    }
    return $pitch
}

# ---- report ----------------------------------------------------------------

proc centroid::figure {name value} {
    variable prefix
    puts [format "%-24s = %.4f" $prefix$name $value]
}

proc centroid::main {arguments} {
    variable sets
    variable gates
    variable bodies
    variable prefix ""
    set usage "usage: centroid.tcl CELL.mag ?-set core|comparator|string|dac? ?-prefix TEXT?"
    if {![llength $arguments] || [llength $arguments] % 2 == 0} {
        error $usage
    }
    set path [lindex $arguments 0]
    set chosen core
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -set    { set chosen $value }
            -prefix { set prefix $value }
            default { error $usage }
        }
    }
    if {![dict exists $sets $chosen]} {
        error "centroid: no set '$chosen', only [join [dict keys $sets] {, }]"
    }
    set groups [dict get $sets $chosen groups]
    set bodies $gates
    if {[dict exists $sets $chosen bodies]} {
        set bodies [dict get $sets $chosen bodies]
    }
    set cell [read_mag $path]
    set unit [unit_um $cell]

    set members [dict create]
    set row {}
    foreach use [dict get $cell uses] {
        dict for {group pattern} $groups {
            if {[regexp $pattern [dict get $use id]]} {
                if {[dict exists $use array]} {
                    error "centroid: [dict get $use id] is an array"
                }
                dict lappend members $group $use
                lappend row $use
            }
        }
    }
    dict for {group pattern} $groups {
        if {![dict exists $members $group]} {
            if {$group ni [dict get $sets $chosen optional]} {
                error "centroid: no instance matches $pattern in $path"
            }
            dict set members $group {}
        }
    }
    set pitch [expr {[pitch $row [file dirname $path]] * $unit}]

    set centroids {}
    foreach {first second name} [dict get $sets $chosen pairs] {
        foreach group [list $first $second] {
            set sum_x 0.0
            set sum_y 0.0
            set uses [dict get $members $group]
            foreach use $uses {
                lassign [centre $use] x y
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
            }
            dict set centroids $group [list [expr {$sum_x / [llength $uses]}] [expr {$sum_y / [llength $uses]}]]
        }
    }

    dict for {group pattern} $groups {
        puts [format "%-24s = %d" $prefix${group}_instances [llength [dict get $members $group]]]
    }
    set offset 0.0
    foreach {first second name} [dict get $sets $chosen pairs] {
        lassign [dict get $centroids $first] x0 y0
        lassign [dict get $centroids $second] x1 y1
        set distance [expr {hypot($x1 - $x0, $y1 - $y0) * $unit}]
        figure offset_${name}_um $distance
        set offset [expr {max($offset, $distance)}]
    }
    figure centroid_offset_um $offset
    figure finger_pitch_um $pitch
    figure centroid_offset_pitches [expr {$offset / $pitch}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
