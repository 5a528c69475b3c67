# ----------------------------------------------------------------------------
# rf.tcl              S-parameter, gain and noise figure measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval rf {
    variable boltzmann 1.380649e-23
    variable t_ref     290.0
}

# ---- numbers ---------------------------------------------------------------

# A finite number. Tcl takes NaN and Inf as doubles, and a simulator prints
# them for a failed analysis, so neither counts as a figure.
proc rf::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ---- interpolation ---------------------------------------------------------

# Returns column index of rows, interpolated linearly at scale x, which
# must lie within the rows' range.
proc rf::at {rows index x} {
    set previous {}
    foreach row $rows {
        set scale [lindex $row 0]
        if {$scale == $x} {
            return [lindex $row $index]
        }
        if {$previous ne "" && ($scale - $x) * ([lindex $previous 0] - $x) < 0} {
            set x0 [lindex $previous 0]
            set y0 [lindex $previous $index]
            set y1 [lindex $row $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($scale - $x0)}]
        }
        set previous $row
    }
    error "rf: $x lies outside the data"
}

# ---- band figures ----------------------------------------------------------

# Worst of a list of values: lowest for "min", highest for "max".
proc rf::worst {values sense} {
    if {[llength $values] == 0} {
        error "rf: no values to pick from"
    }
    foreach value $values {
        if {![finite $value]} {
            error "rf: '$value' is not a number"
        }
    }
    switch -- $sense {
        min     { return [tcl::mathfunc::min {*}$values] }
        max     { return [tcl::mathfunc::max {*}$values] }
        default { error "rf: sense '$sense' is neither min nor max" }
    }
}

# ---- complex helpers -------------------------------------------------------

proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc rf::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc rf::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc rf::conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

# A complex number {re im} of two finite parts.
proc rf::phasor {a} {
    if {[llength $a] != 2 || ![finite [lindex $a 0]] || ![finite [lindex $a 1]]} {
        error "rf: '$a' is not a complex number {re im}"
    }
    return $a
}

# ---- two-port figures ------------------------------------------------------

proc rf::db20 {magnitude} {
    if {$magnitude <= 0} {
        error "rf: magnitude $magnitude has no decibel value"
    }
    expr {20.0 * log10($magnitude)}
}

# Rollett stability factor from complex S-parameters, each {re im}.
proc rf::rollett {s11 s12 s21 s22} {
    foreach entry [list $s11 $s12 $s21 $s22] {
        phasor $entry
    }
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [expr {[cabs $s12] * [cabs $s21]}]
    if {$loop == 0} {
        error "rf: S12*S21 is zero, K is undefined"
    }
    expr {(1.0 - [cabs $s11]**2 - [cabs $s22]**2 + [cabs $delta]**2) / (2.0 * $loop)}
}

# Edwards-Sinsky stability factor mu from complex S-parameters, each
# {re im}. mu above 1 alone means unconditional stability, and its distance
# from 1 is the distance to the nearest unstable source reflection.
proc rf::mu {s11 s12 s21 s22} {
    foreach entry [list $s11 $s12 $s21 $s22] {
        phasor $entry
    }
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul [conj $s11] $delta]]]
                           + [cabs $s12] * [cabs $s21]}]
    if {$denominator == 0} {
        error "rf: mu is undefined for a unilateral two-port with S22 = conj(S11) * delta"
    }
    expr {(1.0 - [cabs $s11]**2) / $denominator}
}

# Voltage gain in dB from the output phasor {re im} and the source EMF. The
# factor 2 refers the output to the available voltage of a matched source.
proc rf::gain_db {output emf} {
    if {$emf <= 0} {
        error "rf: EMF $emf is not positive"
    }
    db20 [expr {2.0 * [cabs $output] / $emf}]
}

# Noise figure in dB from the noise density referred to the EMF of a
# noiseless source resistance, against that resistance's noise at 290 K.
proc rf::nf_db {input_noise resistance} {
    variable boltzmann
    variable t_ref
    if {$input_noise < 0 || $resistance <= 0} {
        error "rf: input noise $input_noise or resistance $resistance out of range"
    }
    set source [expr {4.0 * $boltzmann * $t_ref * $resistance}]
    expr {10.0 * log10(1.0 + $input_noise**2 / $source)}
}

# ---- curves ------------------------------------------------------------------

# Joins sweeps of {frequency value} rows taken at the same frequencies into
# rows of {frequency value value ...}, in the order of the arguments.
proc rf::join_curves {args} {
    if {[llength $args] == 0} {
        error "rf: no curves to join"
    }
    set count [llength [lindex $args 0]]
    if {$count == 0} {
        error "rf: the first curve has no points"
    }
    foreach curve $args {
        if {[llength $curve] != $count} {
            error "rf: curves of [llength $curve] and $count points cannot be joined"
        }
    }
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [lindex $args 0 $index 0]
        set row [list $frequency]
        foreach curve $args {
            lassign [lindex $curve $index] scale value
            if {![finite $scale] || ![finite $value]} {
                error "rf: point '[lindex $curve $index]' is not a pair of numbers"
            }
            if {abs($scale - $frequency) > 1e-9 * abs($frequency)} {
                error "rf: frequencies $scale and $frequency differ at point $index"
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}
