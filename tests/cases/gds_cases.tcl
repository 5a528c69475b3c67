# ----------------------------------------------------------------------------
# gds_cases.tcl       Tiny GDS layouts for the rule check cases
# ----------------------------------------------------------------------------

# The rule check cases write these layouts into build/ when they run,
# because the project commits no GDS. Coordinates are in um on a 1 nm
# database unit.

namespace eval cases {
    # Layer keys of the kit's layer table
    variable key {
        activ      {1 0}     psd          {14 0}    nwell      {31 0}
        nsd_block  {7 21}    pwell_block  {46 21}   metal1     {8 0}
        metal2     {10 0}    topmetal2    {134 0}
    }
}

# ---- writer ----------------------------------------------------------------

proc cases::record {kind type {body ""}} {
    binary format SuSu [expr {[string length $body] + 4}] [expr {($kind << 8) | $type}]
}

proc cases::put {kind type {body ""}} {
    return "[record $kind $type $body]$body"
}

proc cases::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# Eight-byte GDSII real
proc cases::real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    set octets [list [expr {$sign | ($exponent + 64)}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend octets [expr {($mantissa >> $shift) & 0xff}]
    }
    binary format cu8 $octets
}

proc cases::nm {values} {
    set result {}
    foreach value $values {
        lappend result [expr {round($value * 1000.0)}]
    }
    return $result
}

# Element forms, coordinates in um:
#   box LAYER x0 y0 x1 y1
#   polygon LAYER {x y ...}
#   path LAYER width type {x y ...}
#   sref CELL x y ?angle? ?mirror?
#   aref CELL columns rows x y column_pitch row_pitch
proc cases::element {item} {
    variable key
    set form [lindex $item 0]
    switch -- $form {
        box - polygon {
            if {$form eq "box"} {
                lassign [lrange $item 2 end] x0 y0 x1 y1
                set points [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
            } else {
                set points [lindex $item 2]
                lappend points {*}[lrange $points 0 1]
            }
            lassign [dict get $key [lindex $item 1]] layer datatype
            return [join [list [put 0x08 0] [put 0x0D 2 [binary format S $layer]] \
                [put 0x0E 2 [binary format S $datatype]] \
                [put 0x10 3 [binary format I* [nm $points]]] [put 0x11 0]] ""]
        }
        path {
            lassign [lrange $item 1 end] name width type points
            lassign [dict get $key $name] layer datatype
            return [join [list [put 0x09 0] [put 0x0D 2 [binary format S $layer]] \
                [put 0x0E 2 [binary format S $datatype]] [put 0x21 2 [binary format S $type]] \
                [put 0x0F 3 [binary format I [nm $width]]] \
                [put 0x10 3 [binary format I* [nm $points]]] [put 0x11 0]] ""]
        }
        sref - aref {
            set cell [lindex $item 1]
            if {$form eq "sref"} {
                lassign [lrange $item 2 end] x y angle mirror
                set points [list $x $y]
                set head [put 0x0A 0]
                set counts ""
            } else {
                lassign [lrange $item 2 end] columns rows x y column_pitch row_pitch
                set angle 0
                set mirror 0
                set points [list $x $y [expr {$x + $columns * $column_pitch}] $y \
                                 $x [expr {$y + $rows * $row_pitch}]]
                set head [put 0x0B 0]
                set counts [put 0x13 2 [binary format S2 [list $columns $rows]]]
            }
            set transform ""
            if {$mirror ne "" && $mirror} {
                append transform [put 0x1A 1 [binary format Su 0x8000]]
            } elseif {$angle ne "" && $angle != 0} {
                append transform [put 0x1A 1 [binary format Su 0]]
            }
            if {$angle ne "" && $angle != 0} {
                append transform [put 0x1C 5 [real8 $angle]]
            }
            return [join [list $head [put 0x12 6 [text $cell]] $transform $counts \
                [put 0x10 3 [binary format I* [nm $points]]] [put 0x11 0]] ""]
        }
    }
    error "cases: unknown element $item"
}

# Structures {name {element ...} ...}, the top one first
proc cases::write {path structures} {
    set stamp [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set data [put 0x00 2 [binary format S 600]]
    append data [put 0x01 2 $stamp] [put 0x02 6 [text cases]]
    append data [put 0x03 5 "[real8 0.001][real8 1e-9]"]
    foreach {name items} $structures {
        append data [put 0x05 2 $stamp] [put 0x06 6 [text $name]]
        foreach item $items {
            append data [element $item]
        }
        append data [put 0x07 0]
    }
    append data [put 0x04 0]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# ---- layouts ---------------------------------------------------------------

# One N+ area and one substrate tie 12 um away, for the metal cases
proc cases::device {} {
    list {box activ 0 -20 2 -18} {box activ -11 -20 -10 -18} {box psd -11 -20 -10 -18}
}

# A top cell with a Metal1 square, which every layout must have
proc cases::solo {items} {
    list top [concat $items {{box metal1 0 -30 1 -29}}]
}

namespace eval cases {
    variable layouts [dict create]

    # N+ 0 to 2, tie edge at -10
    dict set layouts tie_12 [solo [device]]

    # Farthest corner (0, 0), nearest tie corner (9, 12)
    dict set layouts tie_diagonal [solo {
        {box activ 0 0 1 1} {box activ 9 12 10 13} {box psd 9 12 10 13}
    }]

    # Ties on both sides: the farthest points lie on x = 10
    dict set layouts tie_between [solo {
        {box activ -1 0 0 4} {box psd -1 0 0 4}
        {box activ 20 0 21 4} {box psd 20 0 21 4}
        {box activ 0.5 0 19.5 4}
    }]

    # Two areas, 12 and 16 um from their own ties, in both orders
    set near {{box activ 0 0 2 2} {box activ -11 0 -10 2} {box psd -11 0 -10 2}}
    set far  {{box activ 100 0 102 2} {box activ 85 0 86 2} {box psd 85 0 86 2}}
    dict set layouts worst_last  [solo [concat $near $far]]
    dict set layouts worst_first [solo [concat $far $near]]

    # pSD splits one Activ into a tie (0 to 3) and N+ (3 to 15)
    dict set layouts split_activ [solo {
        {box activ 0 0 15 2} {box psd 0 0 3 2}
    }]

    # Activ with pSD in NWell or under PWell:block is no tie; N+ in
    # NWell or under nSD:block is not measured
    dict set layouts kit_layers [solo {
        {box activ 0 0 2 2} {box activ -11 0 -10 2} {box psd -11 0 -10 2}
        {box activ 3 0 4 2} {box psd 3 0 4 2} {box nwell 2.5 -1 5 3}
        {box activ 0 4 2 5} {box psd 0 4 2 5} {box pwell_block -0.5 3.5 2.5 5.5}
        {box activ 50 0 52 2} {box nwell 49 -1 53 3}
        {box activ 30 0 32 2} {box nsd_block 29.5 -0.5 32.5 2.5}
    }]

    # A polygon and a path on Activ: farthest point x = 2 of the L
    dict set layouts shapes [solo {
        {polygon activ {0 0 2 0 2 1 1 1 1 3 0 3}}
        {path activ 1 0 {-11 0 -11 2}}
        {box psd -12 -1 -10 3}
    }]

    # Three fingers by AREF at a 4 um pitch: the last one ends at 9
    dict set layouts array {
        top {{aref finger 3 1 0 0 4 2} {sref tie -11 0} {box metal1 0 -30 1 -29}}
        finger {{box activ 0 0 1 2}}
        tie {{box activ 0 0 1 2} {box psd 0 0 1 2}}
    }

    # A finger turned by 90 degrees spans x 0 to 2, not 2 to 3
    dict set layouts rotated {
        top {{sref finger 2 0 90} {sref tie -11 0} {box metal1 0 -30 1 -29}}
        finger {{box activ 0 0 1 2}}
        tie {{box activ 0 0 1 2} {box psd 0 0 1 2}}
    }

    # A mirrored finger spans y 11 to 13, not 13 to 15
    dict set layouts mirrored {
        top {{sref finger 0 13 0 1} {box activ -1 0 0 1} {box psd -1 0 0 1}
             {box metal1 0 -30 1 -29}}
        finger {{box activ 0 0 1 2}}
    }

    # No tie at all
    dict set layouts no_tie [solo {{box activ 0 0 2 2}}]

    # A tie and no N+, as in a block of passives
    dict set layouts no_nplus [solo {{box activ -11 0 -10 2} {box psd -11 0 -10 2}}]

    # No Metal1 at all
    dict set layouts no_metal1 [list top [device]]

    # A 45-degree edge on Activ
    dict set layouts slanted [solo {
        {polygon activ {0 0 2 0 2 2}} {box activ -11 0 -10 2} {box psd -11 0 -10 2}
    }]

    # Wide line 0.5 um, narrow line 0.25 um away over 3 um
    dict set layouts metal1_wide [list top [concat [device] {
        {box metal1 0 0 0.5 3} {box metal1 0.75 0 0.91 3}
    }]]

    # Two wide lines with spaces 0.27 and 0.24, in both orders
    set loose {{box metal1 0 0 0.5 3} {box metal1 0.77 0 0.93 3}}
    set tight {{box metal1 10 0 10.5 3} {box metal1 10.74 0 10.9 3}}
    dict set layouts metal1_tight_last  [list top [concat [device] $loose $tight]]
    dict set layouts metal1_tight_first [list top [concat [device] $tight $loose]]

    # A 0.3 um line is not wider than 0.3 um; a 0.31 um line is
    dict set layouts metal1_at_width [list top [concat [device] {
        {box metal1 0 0 0.3 3} {box metal1 0.5 0 0.66 3}
    }]]
    dict set layouts metal1_over_width [list top [concat [device] {
        {box metal1 0 0 0.31 3} {box metal1 0.51 0 0.67 3}
    }]]

    # Runs of 1.0 um (not above 1 um) and 1.2 um beside a wide line
    dict set layouts metal1_run_short [list top [concat [device] {
        {box metal1 0 0 0.5 3} {box metal1 0.75 1 0.91 2}
    }]]
    dict set layouts metal1_run_long [list top [concat [device] {
        {box metal1 0 0 0.5 3} {box metal1 0.75 1 0.91 2.2}
    }]]

    # Plates 12 um wide and 0.7 um apart
    dict set layouts metal1_plates [list top [concat [device] {
        {box metal1 0 0 12 12} {box metal1 0 12.7 12 24.7}
    }]]

    # Metal2 lines of 0.4 and 0.39 um, 0.3 um from a neighbour
    dict set layouts metal2_wide [list top [concat [device] {
        {box metal1 0 -5 1 -4}
        {box metal2 0 0 0.4 3} {box metal2 0.7 0 0.9 3}
        {box metal2 5 0 5.39 3} {box metal2 5.69 0 5.89 3}
    }]]

    # Two wide Metal2 lines 0.22 um apart, which the kit's deck shields
    dict set layouts metal2_both_wide [list top [concat [device] {
        {box metal1 0 -5 1 -4}
        {box metal2 0 0 0.5 3} {box metal2 0.72 0 1.22 3}
    }]]

    # TopMetal2 straps 6 and 2 um wide, 5.5 um apart over 60 um
    dict set layouts topmetal2_wide [list top [concat [device] {
        {box metal1 0 -5 1 -4}
        {box topmetal2 0 0 6 60} {box topmetal2 11.5 0 13.5 60}
    }]]

    # Horizontal lines: the space is vertical
    dict set layouts metal1_stacked [list top [concat [device] {
        {box metal1 0 0 3 0.5} {box metal1 0 0.73 3 0.89}
    }]]
}
