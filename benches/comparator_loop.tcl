# ----------------------------------------------------------------------------
# comparator_loop.tcl Comparator trip at the loop's own node voltages
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

namespace eval comparator_loop {
    # ---- strobes and reference ramp
    variable settle     400e-9
    variable period     100e-9
    variable strobes    16
    variable iref_swing 0.3
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- balance code ---------------------------------------------------------------

# Code whose replica residual lies nearest balance, from operating points
# with calibration enabled and the first search's wiring. The residual rises
# with the code, so a bisection finds the first code at or above balance in
# five operating points, and the code below it is read as well. Returns rows
# of {code residual} of the codes read.
proc comparator_loop::residuals {setup} {
    set deck [dict merge $setup [dict create dut [powerup::held $setup 0 1]]]
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "set supply = [dict get $setup dvdd]" \
        "let low = 0" \
        "let high = 32" \
        "while high - low > 1" \
        "  let middle = floor((low + high) / 2)" \
        "  set code = \"\$&middle\"" \
        {*}[lmap line [model_runs::code_lines] {string cat "  " $line}] \
        "  op" \
        "  let residual = v(xdut.cmp_p) - v(xdut.cmp_n) - v(xdut.ref_p) + v(xdut.ref_n)" \
        "  echo \"balance \$code \$&residual\"" \
        "  if residual >= 0" \
        "    let high = middle" \
        "  else" \
        "    let low = middle" \
        "  end" \
        "  destroy all" \
        "end" \
        "foreach code \$&low \$&high" \
        "  if \$code < 32" \
        {*}[lmap line [model_runs::code_lines] {string cat "    " $line}] \
        "    op" \
        "    let residual = v(xdut.cmp_p) - v(xdut.cmp_n) - v(xdut.ref_p) + v(xdut.ref_n)" \
        "    echo \"balance \$code \$&residual\"" \
        "    destroy all" \
        "  end" \
        "end" \
        ".endc" ".end"]
    set rows [model_runs::rows [rfss::run [dict get $setup folder] balance [join $lines \n]] balance 2]
    if {[llength $rows] < 6} {
        error "comparator_loop: the bisection read [llength $rows] codes"
    }
    return $rows
}

# ---- strobed transient ----------------------------------------------------------

# The held circuit at one code and swap state, its comparator strobed by a
# bench clock while iref ramps from 1 - iref_swing to 1 + iref_swing of its
# value, which moves the replica's gain through the target by about 8 mV
# either way. The drawn comparator's own offset reaches 7 mV in one search
# state at slow_hot_bcs, so the ramp is that wide. Returns the strobes as
# pairs of {residual below}, residual in mV in the replica's frame.
proc comparator_loop::strobed {setup code swap} {
    variable settle
    variable period
    variable strobes
    variable iref_swing
    set dvdd  [dict get $setup dvdd]
    set iref  [dict get $setup iref]
    set sign  [expr {$swap ? -1 : 1}]
    set stop  [expr {$settle + $strobes * $period}]
    set low   [expr {$iref * (1 - $iref_swing)}]
    set high  [expr {$iref * (1 + $iref_swing)}]

    set dut [powerup::held $setup $code 1]
    foreach {pattern line} [list \
        {vcmp_clk_r cmp_clk_r 0 0} \
            "vcmp_clk_r cmp_clk_r 0 pulse(0 $dvdd $settle 1n 1n [expr {$period / 2 - 1e-9}] $period)" \
        {vswap_r    swap_r 0 0} \
            "vswap_r    swap_r 0 [expr {$swap * $dvdd}]" \
        "iiref    0 iref dc $iref" \
            "iiref    0 iref pwl(0 $low $settle $low $stop $high)"] {
        set at [string first $pattern $dut]
        if {$at < 0} {
            error "comparator_loop: the held circuit has no line '$pattern'"
        }
        set dut [string replace $dut $at [expr {$at + [string length $pattern] - 1}] $line]
    }

    set folder [dict get $setup folder]
    set name   strobed_swap$swap
    set files  [dict create \
        strobe   [file join $folder ${name}_strobe.dat] \
        replica  [file join $folder ${name}_replica.dat] \
        decision [file join $folder ${name}_decision.dat]]
    set deck [dict merge $setup [dict create dut $dut]]
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear reltol=1e-4" \
        "save v(xdut.cmp_clk) v(cmp) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.ref_p) v(xdut.ref_n)" \
        "tran 1n $stop 0 5n" \
        "set wr_singlescale" \
        "let residual = v(xdut.cmp_p) - v(xdut.cmp_n) - v(xdut.ref_p) + v(xdut.ref_n)" \
        "wrdata [dict get $files strobe] v(xdut.cmp_clk)" \
        "wrdata [dict get $files replica] residual" \
        "wrdata [dict get $files decision] v(cmp)" \
        ".endc" ".end"]
    rfss::run $folder $name [join $lines \n]

    set times [transient::crossings [powerup::table [dict get $files strobe] 1] 1 [expr {$dvdd / 2}] rise]
    if {[llength $times] != $strobes} {
        error "comparator_loop: [llength $times] strobes in swap state $swap, not $strobes"
    }
    powerup::strobe_pairs $times [powerup::table [dict get $files replica] 1] \
        [powerup::table [dict get $files decision] 1] $sign [dict get $setup vdd] $period
}

# ---- figures ----------------------------------------------------------------------

set setup [powerup::corner]
set code  [model_runs::nearest [comparator_loop::residuals $setup]]
report balance_code $code
set trips {}
foreach swap {0 1} {
    lassign [transient::trip_bracket [comparator_loop::strobed $setup $code $swap]] lower upper
    set trip [expr {($lower + $upper) / 2.0}]
    report trip_swap${swap}_mv $trip
    lappend trips $trip
}
report trip_mean_mv [expr {([lindex $trips 0] + [lindex $trips 1]) / 2.0}]
report cpu_s $rfss::cpu_seconds
