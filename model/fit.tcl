# ----------------------------------------------------------------------------
# fit.tcl             Least-squares fits for the model's parameters
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval fit {}

proc fit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "fit: $what holds '$value', not a number"
        }
    }
}

proc fit::pairs {xs ys minimum} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] ordinates"
    }
    if {[llength $xs] < $minimum} {
        error "fit: [llength $xs] points, fewer than $minimum"
    }
    numbers $xs abscissae
    numbers $ys ordinates
}

# ---- linear fits ------------------------------------------------------------

# Coefficients {c0 c1 ...} of y = c0 + c1 x + c2 x^2 ... of the given order,
# from the normal equations solved by Gaussian elimination with pivoting.
proc fit::polynomial {xs ys order} {
    pairs $xs $ys [expr {$order + 1}]
    set size [expr {$order + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs { set sum [expr {$sum + $x ** ($row + $column)}] }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys { set sum [expr {$sum + $y * $x ** $row}] }
        lappend line $sum
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set head [lindex $matrix $pivot $pivot]
        if {abs($head) < 1e-300} {
            error "fit: the points do not fix a polynomial of order $order"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Slope of y = k x through the origin.
proc fit::ratio {xs ys} {
    pairs $xs $ys 1
    set top 0.0
    set bottom 0.0
    foreach x $xs y $ys {
        set top [expr {$top + $x * $y}]
        set bottom [expr {$bottom + $x * $x}]
    }
    if {$bottom <= 0} {
        error "fit: every abscissa is zero"
    }
    expr {$top / $bottom}
}

# ---- device law ---------------------------------------------------------------

# EKV law gm = 2 I / (n Ut (1 + sqrt(1 + 4 I / Is))) fitted to currents and
# transconductances. For a given Is the best n Ut is linear, so Is is found
# by a golden-section search on its logarithm. Returns {n_ut i_spec}.
proc fit::ekv {currents gms} {
    pairs $currents $gms 3
    foreach value [concat $currents $gms] {
        if {$value <= 0} {
            error "fit: current or transconductance $value is not positive"
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] / [tcl::mathfunc::min {*}$currents]}]
    if {$spread < 1.5} {
        error "fit: currents span a ratio of [format %.3g $spread], too little to fix Is"
    }
    set low  [expr {log([tcl::mathfunc::min {*}$currents]) - 12.0}]
    set high [expr {log([tcl::mathfunc::max {*}$currents]) + 12.0}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [lindex [ekv_residual $currents $gms $a] 1]
    set fb [lindex [ekv_residual $currents $gms $b] 1]
    for {set step 0} {$step < 200} {incr step} {
        if {$fa < $fb} {
            set high $b; set b $a; set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [lindex [ekv_residual $currents $gms $a] 1]
        } else {
            set low $a; set a $b; set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [lindex [ekv_residual $currents $gms $b] 1]
        }
    }
    set log_spec [expr {0.5 * ($low + $high)}]
    set n_ut [lindex [ekv_residual $currents $gms $log_spec] 0]
    list $n_ut [expr {exp($log_spec)}]
}

# Best n Ut and the relative squared error of the law for one log Is.
proc fit::ekv_residual {currents gms log_spec} {
    set spec [expr {exp($log_spec)}]
    set top 0.0
    set bottom 0.0
    foreach i $currents gm $gms {
        set y [expr {2.0 * $i / $gm}]
        set x [expr {1.0 + sqrt(1.0 + 4.0 * $i / $spec)}]
        set top [expr {$top + $x * $y}]
        set bottom [expr {$bottom + $x * $x}]
    }
    set n_ut [expr {$top / $bottom}]
    set error 0.0
    foreach i $currents gm $gms {
        set model [expr {2.0 * $i / ($n_ut * (1.0 + sqrt(1.0 + 4.0 * $i / $spec)))}]
        set error [expr {$error + (($model - $gm) / $gm) ** 2}]
    }
    list $n_ut $error
}

proc fit::ekv_gm {current n_ut i_spec} {
    expr {2.0 * $current / ($n_ut * (1.0 + sqrt(1.0 + 4.0 * $current / $i_spec)))}
}
