# ----------------------------------------------------------------------------
# gds.tcl             GDSII reader that flattens Manhattan layers
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval gds {
    # Record code: name and the data type it must carry
    variable codes {
        0x00 {HEADER 2}       0x01 {BGNLIB 2}      0x02 {LIBNAME 6}
        0x03 {UNITS 5}        0x04 {ENDLIB 0}      0x05 {BGNSTR 2}
        0x06 {STRNAME 6}      0x07 {ENDSTR 0}      0x08 {BOUNDARY 0}
        0x09 {PATH 0}         0x0A {SREF 0}        0x0B {AREF 0}
        0x0C {TEXT 0}         0x0D {LAYER 2}       0x0E {DATATYPE 2}
        0x0F {WIDTH 3}        0x10 {XY 3}          0x11 {ENDEL 0}
        0x12 {SNAME 6}        0x13 {COLROW 2}      0x15 {NODE 0}
        0x16 {TEXTTYPE 2}     0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1A {STRANS 1}       0x1B {MAG 5}         0x1C {ANGLE 5}
        0x1F {REFLIBS 6}      0x20 {FONTS 6}       0x21 {PATHTYPE 2}
        0x22 {GENERATIONS 2}  0x23 {ATTRTABLE 6}   0x26 {ELFLAGS 1}
        0x2A {NODETYPE 2}     0x2B {PROPATTR 2}    0x2C {PROPVALUE 6}
        0x2D {BOX 0}          0x2E {BOXTYPE 2}     0x2F {PLEX 3}
        0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}     0x36 {FORMAT 2}
        0x37 {MASK 6}         0x38 {ENDMASKS 0}    0x39 {LIBDIRSIZE 2}
        0x3A {SRFNAME 6}      0x3B {LIBSECUR 2}
    }
    variable records {}
    foreach {code entry} $codes {
        dict set records [expr {$code}] $entry
    }
}

# ---- records ---------------------------------------------------------------

# Eight-byte GDSII real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds::real8 {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

# Library from path as a dict: dbu_um, and per structure its rectangles
# by layer key "layer/datatype" (only keys in wanted) and its references
# {child {a b c d} {x y}} that map x' = a x + b y + x0, y' = c x + d y + y0.
proc gds::read {path wanted} {
    variable records
    if {![file readable $path]} {
        error "gds: cannot read $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set library [dict create structures {}]
    set structure ""
    set element ""
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}SuSu length code
        set kind [expr {$code >> 8}]
        set type [expr {$code & 0xff}]
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "gds: $path has a broken record at byte $position"
        }
        if {![dict exists $records $kind]} {
            error "gds: $path has unknown record [format 0x%02X $kind] at byte $position"
        }
        lassign [dict get $records $kind] name expected
        if {$type != $expected} {
            error "gds: $path record $name at byte $position has data type $type"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        switch -- $name {
            UNITS {
                set meters [real8 [string range $body 8 15]]
                dict set library dbu_um [expr {$meters * 1e6}]
            }
            BGNSTR  { set structure "" }
            STRNAME {
                set structure [string trimright $body \0]
                dict set library structures $structure {shapes {} references {}}
            }
            ENDSTR  { set structure "" }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                if {$structure eq ""} {
                    error "gds: $path has an element outside a structure"
                }
                set element [dict create kind $name layer 0 datatype 0 width 0 \
                    pathtype 0 begin 0 end 0 flags 0 mag 1.0 angle 0.0]
            }
            LAYER    { binary scan $body Su value; dict set element layer $value }
            DATATYPE - BOXTYPE {
                binary scan $body Su value; dict set element datatype $value
            }
            WIDTH    { binary scan $body I value; dict set element width [expr {abs($value)}] }
            PATHTYPE { binary scan $body S value; dict set element pathtype $value }
            BGNEXTN  { binary scan $body I value; dict set element begin $value }
            ENDEXTN  { binary scan $body I value; dict set element end $value }
            XY       { binary scan $body I* value; dict set element xy $value }
            SNAME    { dict set element child [string trimright $body \0] }
            COLROW   { binary scan $body S2 value; dict set element colrow $value }
            STRANS   { binary scan $body Su value; dict set element flags $value }
            MAG      { dict set element mag [real8 $body] }
            ANGLE    { dict set element angle [real8 $body] }
            ENDEL {
                if {$element eq ""} {
                    error "gds: $path has ENDEL without an element"
                }
                set library [store $library $structure $element $wanted $path]
                set element ""
            }
            ENDLIB { set ended 1; break }
        }
    }
    if {!$ended} {
        error "gds: $path ends without ENDLIB"
    }
    if {![dict exists $library dbu_um]} {
        error "gds: $path has no UNITS record"
    }
    return $library
}

# ---- elements --------------------------------------------------------------

proc gds::store {library structure element wanted path} {
    set kind [dict get $element kind]
    if {$kind in {TEXT NODE}} {
        return $library
    }
    if {![dict exists $element xy]} {
        error "gds: $path has a $kind in $structure without XY"
    }
    set points [dict get $element xy]
    set entry [dict get $library structures $structure]

    if {$kind in {SREF AREF}} {
        if {![dict exists $element child]} {
            error "gds: $path has a $kind in $structure without SNAME"
        }
        set matrix [matrix $element $path]
        set child [dict get $element child]
        if {$kind eq "SREF"} {
            dict lappend entry references [list $child $matrix [lrange $points 0 1]]
        } else {
            if {![dict exists $element colrow] || [llength $points] != 6} {
                error "gds: $path has an AREF in $structure without COLROW or three points"
            }
            lassign [dict get $element colrow] columns rows
            lassign $points x0 y0 xc yc xr yr
            for {set column 0} {$column < $columns} {incr column} {
                for {set row 0} {$row < $rows} {incr row} {
                    set x [expr {$x0 + ($xc - $x0) * $column / double($columns)
                                     + ($xr - $x0) * $row / double($rows)}]
                    set y [expr {$y0 + ($yc - $y0) * $column / double($columns)
                                     + ($yr - $y0) * $row / double($rows)}]
                    dict lappend entry references [list $child $matrix [list $x $y]]
                }
            }
        }
        dict set library structures $structure $entry
        return $library
    }

    set key [dict get $element layer]/[dict get $element datatype]
    if {$key ni $wanted} {
        return $library
    }
    if {$kind eq "PATH"} {
        set rectangles [path_rectangles $element $points "$path $structure $key"]
    } else {
        set rectangles [polygon_rectangles $points "$path $structure $key"]
    }
    set shapes [dict get $entry shapes]
    dict lappend shapes $key {*}$rectangles
    dict set entry shapes $shapes
    dict set library structures $structure $entry
    return $library
}

# Reflection about x first, then magnification, then rotation
proc gds::matrix {element path} {
    set flags [dict get $element flags]
    if {$flags & 0x0006} {
        error "gds: $path uses absolute magnification or angle"
    }
    set turns [expr {[dict get $element angle] / 90.0}]
    if {abs($turns - round($turns)) > 1e-9} {
        error "gds: $path rotates a reference by [dict get $element angle] degrees"
    }
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} [expr {round($turns) % 4}]] cosine sine
    set flip [expr {$flags & 0x8000 ? -1 : 1}]
    set mag [dict get $element mag]
    list [expr {$mag * $cosine}] [expr {-$mag * $sine * $flip}] \
         [expr {$mag * $sine}]   [expr {$mag * $cosine * $flip}]
}

# Manhattan polygon as rectangles, one horizontal slab at a time
proc gds::polygon_rectangles {points where} {
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "gds: $where has a polygon of $count points"
    }
    set verticals {}
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "gds: $where has a non-Manhattan edge ($xa $ya) to ($xb $yb)"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend heights $ya
    }
    set heights [lsort -real -unique $heights]
    set rectangles {}
    foreach bottom [lrange $heights 0 end-1] top [lrange $heights 1 end] {
        set crossings {}
        foreach edge $verticals {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -real $crossings] {
            if {$right > $left} {
                lappend rectangles [list $left $bottom $right $top]
            }
        }
    }
    return $rectangles
}

# Manhattan path as one rectangle a segment, with square joints
proc gds::path_rectangles {element points where} {
    set half [expr {[dict get $element width] / 2.0}]
    switch -- [dict get $element pathtype] {
        0 { set first 0.0; set last 0.0 }
        2 { set first $half; set last $half }
        4 { set first [dict get $element begin]; set last [dict get $element end] }
        default {
            error "gds: $where has a path of type [dict get $element pathtype]"
        }
    }
    set count [expr {[llength $points] / 2}]
    set rectangles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "gds: $where has a non-Manhattan path segment"
        }
        set start [expr {$i == 0 ? $first : $half}]
        set stop  [expr {$i == $count - 2 ? $last : $half}]
        if {$ya == $yb} {
            if {$xb < $xa} { lassign [list $xb $xa $stop $start] xa xb start stop }
            lappend rectangles [list [expr {$xa - $start}] [expr {$ya - $half}] \
                                     [expr {$xb + $stop}]  [expr {$ya + $half}]]
        } else {
            if {$yb < $ya} { lassign [list $yb $ya $stop $start] ya yb start stop }
            lappend rectangles [list [expr {$xa - $half}] [expr {$ya - $start}] \
                                     [expr {$xa + $half}] [expr {$yb + $stop}]]
        }
    }
    return $rectangles
}

# ---- flattening ------------------------------------------------------------

# The one structure that no other references, unless top names one
proc gds::top {library {top ""}} {
    set structures [dict get $library structures]
    if {$top ne ""} {
        if {![dict exists $structures $top]} {
            error "gds: no structure named $top"
        }
        return $top
    }
    set children {}
    dict for {name entry} $structures {
        foreach reference [dict get $entry references] {
            dict set children [lindex $reference 0] 1
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {![dict exists $children $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "gds: [llength $tops] top structures ([join $tops {, }])"
    }
    return [lindex $tops 0]
}

# Rectangles of every wanted key in structure, in its own coordinates
proc gds::flatten {library structure {stack {}}} {
    variable flat
    if {[info exists flat($structure)]} {
        return $flat($structure)
    }
    if {$structure in $stack} {
        error "gds: structure $structure references itself"
    }
    if {![dict exists $library structures $structure]} {
        error "gds: reference to missing structure $structure"
    }
    set entry [dict get $library structures $structure]
    set shapes [dict get $entry shapes]
    foreach reference [dict get $entry references] {
        lassign $reference child matrix origin
        lassign $matrix a b c d
        lassign $origin x0 y0
        dict for {key rectangles} [flatten $library $child [linsert $stack end $structure]] {
            set moved {}
            foreach rectangle $rectangles {
                lassign $rectangle xa ya xb yb
                set x1 [expr {$a * $xa + $b * $ya + $x0}]
                set y1 [expr {$c * $xa + $d * $ya + $y0}]
                set x2 [expr {$a * $xb + $b * $yb + $x0}]
                set y2 [expr {$c * $xb + $d * $yb + $y0}]
                lappend moved [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            dict lappend shapes $key {*}$moved
        }
    }
    set flat($structure) $shapes
    return $shapes
}

# Flat rectangles by key of the top structure, in database units
proc gds::layers {path wanted {top ""}} {
    variable flat
    array unset flat
    set library [read $path $wanted]
    set shapes [flatten $library [top $library $top]]
    array unset flat
    list [dict get $library dbu_um] $shapes
}
