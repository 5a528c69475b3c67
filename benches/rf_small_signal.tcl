# ----------------------------------------------------------------------------
# rf_small_signal.tcl   Operating point, AC, S-parameter and noise decks
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. meas rf.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas transient.tcl]

namespace eval rfss {
    # name     centre   low      high       band pin
    variable bands {
        1g9     {1.89e9  1.88e9   1.90e9     1}
        2g4     {2.44e9  2.40e9   2.4835e9   0}
    }
    variable points 11

    # 400 points a decade, 1112 in all, step 0.58%: a dip of Q 50 spans
    # three points.
    variable wide_start  50e6
    variable wide_stop   30e9
    variable wide_decade 400

    # Curves for the datasheet, 50 MHz steps.
    variable curve_start  1.0e9
    variable curve_stop   3.5e9
    variable curve_points 51

    variable cpu_seconds 0.0
}

# ---- deck runner -----------------------------------------------------------

# Writes a deck into the work folder and runs ngspice on it. Any ngspice
# error, abort or non-zero exit stops the bench.
proc rfss::run {folder name text} {
    set folder [file normalize $folder]
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    # ngspice runs inside the work folder, so that a deck can name a file
    # there by a relative path (d_cosim's logic). Its output is line
    # buffered, or a note on stderr can land inside a printed number.
    set status [catch {exec bash -c {cd "$3" && stdbuf -oL ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status} \
        bash $deck $log $folder} message]
    if {$status} {
        error "rfss: ngspice failed on $deck ($message), see $log"
    }
    variable cpu_seconds
    set cpu_seconds [expr {$cpu_seconds + [child_seconds $message]}]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set line [fault_line $output]
    if {$line ne ""} {
        error "rfss: $deck: $line"
    }
    return $output
}

# User and system time of the children from the output of bash's times,
# which the bench adds up into its cpu_s figure.
proc rfss::child_seconds {message} {
    if {![regexp {\S+\s+\S+\n(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} $message -> um us sm ss]} {
        error "rfss: no CPU time of ngspice in '$message'"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}

# The first report of an error, an abort or a failed analysis in an ngspice
# log, or an empty string. The pause of a stop command is no failure.
proc rfss::fault_line {output} {
    foreach pattern {{^Error} {aborted} {doAnalyses:(?! pause requested)} {Timestep too small} {singular matrix}} {
        if {[regexp -line -nocase -- $pattern $output line]} {
            return $line
        }
    }
    return ""
}

# Reads "name = value" lines that a deck printed.
proc rfss::printed {output name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $output -> value]
        || ![rf::finite $value]} {
        error "rfss: no value of $name was printed"
    }
    return $value
}

# ---- common deck text ------------------------------------------------------

# Deck prologue: models, cells, the device, and the package and mixer load
# around it.
proc rfss::frame {setup centre band_pin} {
    dict with setup {}
    return [join [list \
        "* Ormeta bench, package tuned for $centre Hz" \
        ".include $header" \
        {*}[lmap file $includes {string cat ".include " $file}] \
        ".include $netlist" \
        ".param band_sel=$band_pin" \
        ".option gmin=1e-15" \
        "" \
        $dut \
        "" \
        "xpackage port rf_in rf_src 0 package fc=$centre" \
        "cmixer rf_out 0 150f" \
    ] \n]
}

# The source resistance is noiseless so that the noise figure can be
# referred to 290 K whatever the corner temperature.
proc rfss::emf_source {} {
    return "vemf emf 0 dc 0 ac 1\nrsource emf port 50 noisy=0"
}

# ---- AC gain ----------------------------------------------------------------

# Runs an AC deck over a sweep and returns rows of {frequency gain_db}, the
# gain from the EMF of the 50 ohm source to rf_out, and the operating point
# of rf_out.
proc rfss::ac_gains {setup centre band_pin sweep name} {
    set folder [dict get $setup folder]
    set data [file join $folder $name.dat]
    set text [join [list [frame $setup $centre $band_pin] [emf_source] \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "op" \
        "print v(rf_out)" \
        "ac $sweep" \
        "let gain_re = real(v(rf_out))" \
        "let gain_im = imag(v(rf_out))" \
        "set wr_singlescale" \
        "wrdata $data gain_re gain_im" \
        ".endc" ".end"] \n]
    set output [run $folder $name $text]
    set rows {}
    foreach row [transient::read_table $data 3] {
        lappend rows [list [lindex $row 0] [rf::gain_db [lrange $row 1 2] 1.0]]
    }
    list $rows [printed $output {v\(rf_out\)}]
}

# ---- S-parameters -----------------------------------------------------------

# Runs an S-parameter deck over a sweep and returns rows of {frequency S11
# S12 S21 S22}, each entry {re im}, and the operating point of rf_out. Port 2
# is AC-coupled so the output bias stays put.
proc rfss::sparameters {setup centre band_pin sweep name} {
    set folder [dict get $setup folder]
    set data [file join $folder $name.dat]
    set text [join [list [frame $setup $centre $band_pin] \
        "vport1 port 0 dc 0 ac 1 portnum 1 z0 50" \
        "ccouple rf_out port2 100p" \
        "vport2 port2 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "op" \
        "print v(rf_out)" \
        "sp $sweep" \
        "let s11_re = real(s_1_1)" "let s11_im = imag(s_1_1)" \
        "let s12_re = real(s_1_2)" "let s12_im = imag(s_1_2)" \
        "let s21_re = real(s_2_1)" "let s21_im = imag(s_2_1)" \
        "let s22_re = real(s_2_2)" "let s22_im = imag(s_2_2)" \
        "set wr_singlescale" \
        "wrdata $data s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im" \
        ".endc" ".end"] \n]
    set output [run $folder $name $text]
    set rows {}
    foreach row [transient::read_table $data 9] {
        lassign $row frequency a b c d e f g h
        lappend rows [list $frequency [list $a $b] [list $c $d] [list $e $f] [list $g $h]]
    }
    list $rows [printed $output {v\(rf_out\)}]
}

# ---- noise figure -------------------------------------------------------------

# Runs a noise deck over a sweep and returns rows of {frequency nf_db}, the
# noise referred to the EMF of the noiseless 50 ohm source.
proc rfss::noise_figures {setup centre band_pin sweep name} {
    set folder [dict get $setup folder]
    set data [file join $folder $name.dat]
    set text [join [list [frame $setup $centre $band_pin] [emf_source] \
        ".control" \
        "set num_threads=1" \
        "noise v(rf_out) vemf $sweep" \
        "setplot previous" \
        "set wr_singlescale" \
        "wrdata $data inoise_spectrum" \
        ".endc" ".end"] \n]
    run $folder $name $text
    lmap row [transient::read_table $data 2] {
        list [lindex $row 0] [rf::nf_db [lindex $row 1] 50.0]
    }
}

# ---- figures of one band ---------------------------------------------------

# Centre, lower and upper edge, and band pin level of a band key.
proc rfss::band_of {key} {
    variable bands
    if {![dict exists $bands $key]} {
        error "rfss: no band $key"
    }
    dict get $bands $key
}

# Runs the AC, S-parameter and noise decks of one band and returns a dict of
# its figures: gain_db (lowest), s11_db (at the centre), k (lowest), nf_db
# (highest), and rf_out of the AC and S-parameter operating points. The tag
# goes into the names of the decks and their data, so that runs of the same
# band at other codes keep their own files.
proc rfss::band {setup key {tag ""}} {
    variable points
    lassign [band_of $key] centre low high band_pin
    set sweep "lin $points $low $high"
    set figures [dict create]

    # ---- AC gain
    lassign [ac_gains $setup $centre $band_pin $sweep ac_$key$tag] rows op_ac
    dict set figures op_ac $op_ac
    set gains [lmap row $rows {lindex $row 1}]
    if {[llength $gains] != $points} {
        error "rfss: AC deck gave [llength $gains] points, not $points"
    }
    dict set figures gain_db [rf::worst $gains min]

    # ---- S-parameters
    lassign [sparameters $setup $centre $band_pin $sweep sp_$key$tag] rows op_sp
    dict set figures op_sp $op_sp
    set factors {}
    set magnitudes {}
    foreach row $rows {
        lappend factors [rf::rollett {*}[lrange $row 1 4]]
        lappend magnitudes [list [lindex $row 0] [rf::db20 [rf::cabs [lindex $row 1]]]]
    }
    dict set figures k [rf::worst $factors min]
    dict set figures s11_db [rf::at $magnitudes 1 $centre]

    # ---- noise, referred to the EMF
    set rows [noise_figures $setup $centre $band_pin $sweep noise_$key$tag]
    dict set figures nf_db [rf::worst [lmap row $rows {lindex $row 1}] max]

    # The S-parameter deck's port must not move the bias.
    if {abs([dict get $figures op_ac] - [dict get $figures op_sp]) > 1e-3} {
        error "rfss: rf_out sits at [dict get $figures op_ac] V in the AC deck and\
               [dict get $figures op_sp] V in the S-parameter deck"
    }
    return $figures
}

# ---- curves for the datasheet ------------------------------------------------

# Gain, noise figure and S11 from 1.0 to 3.5 GHz in the band state of one
# band, with the package loss set at that band's centre, written to
# curves_KEY.csv in the work folder. Returns the file's path.
#
# The AC and noise sweeps share one deck, because a deck's set-up and
# operating point cost about as much as its sweeps. S11 has a deck of its own,
# with both ports terminated as in the band figures.
proc rfss::curves {setup key} {
    variable curve_start
    variable curve_stop
    variable curve_points
    lassign [band_of $key] centre low high band_pin
    set folder [dict get $setup folder]
    set name curves_$key
    set ac_data    [file join $folder ${name}_ac.dat]
    set noise_data [file join $folder ${name}_noise.dat]
    set sweep "lin $curve_points $curve_start $curve_stop"

    set text [join [list [frame $setup $centre $band_pin] [emf_source] \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "set wr_singlescale" \
        "ac $sweep" \
        "let gain_re = real(v(rf_out))" \
        "let gain_im = imag(v(rf_out))" \
        "wrdata $ac_data gain_re gain_im" \
        "noise v(rf_out) vemf $sweep" \
        "setplot previous" \
        "wrdata $noise_data inoise_spectrum" \
        ".endc" ".end"] \n]
    run $folder $name $text

    set gains [lmap row [transient::read_table $ac_data 3] {
        list [lindex $row 0] [rf::gain_db [lrange $row 1 2] 1.0]
    }]
    set noises [lmap row [transient::read_table $noise_data 2] {
        list [lindex $row 0] [rf::nf_db [lindex $row 1] 50.0]
    }]
    set sweeps [lindex [sparameters $setup $centre $band_pin $sweep ${name}_sp] 0]
    set reflections [lmap row $sweeps {
        list [lindex $row 0] [rf::db20 [rf::cabs [lindex $row 1]]]
    }]
    set rows [rf::join_curves $gains $noises $reflections]
    if {[llength $rows] != $curve_points} {
        error "rfss: curve decks gave [llength $rows] points, not $curve_points"
    }

    set path [file join $folder $name.csv]
    set handle [open $path w]
    puts $handle "frequency_ghz,gain_db,nf_db,s11_db"
    foreach row $rows {
        lassign $row frequency gain nf s11_db
        puts $handle [format "%.4f,%.4f,%.4f,%.4f" [expr {1e-9 * $frequency}] $gain $nf $s11_db]
    }
    close $handle
    return $path
}

# ---- stability over a wide band ----------------------------------------------

# Lowest Rollett K and lowest mu from 50 MHz to 30 GHz in the band state of
# one band, with the package loss set at that band's centre. Returns a dict
# of k, k_hz, mu and mu_hz.
proc rfss::wide {setup key} {
    variable wide_start
    variable wide_stop
    variable wide_decade
    lassign [band_of $key] centre low high band_pin
    set sweep "dec $wide_decade $wide_start $wide_stop"
    set rows [lindex [sparameters $setup $centre $band_pin $sweep wide_$key] 0]
    set expected [expr {int($wide_decade * log10($wide_stop / $wide_start))}]
    if {[llength $rows] < $expected} {
        error "rfss: wide S-parameter deck gave [llength $rows] points, not $expected or more"
    }
    set figures [dict create k Inf mu Inf]
    foreach row $rows {
        set frequency [lindex $row 0]
        set k  [rf::rollett {*}[lrange $row 1 4]]
        set mu [rf::mu {*}[lrange $row 1 4]]
        if {$k < [dict get $figures k]} {
            dict set figures k $k
            dict set figures k_hz $frequency
        }
        if {$mu < [dict get $figures mu]} {
            dict set figures mu $mu
            dict set figures mu_hz $frequency
        }
    }
    return $figures
}

# ---- operating point -------------------------------------------------------

# Runs an operating point deck alone and returns the printed values of the
# given expressions, in order.
proc rfss::operating_point {setup expressions {name op}} {
    set folder [dict get $setup folder]
    set frame [frame $setup 2.44e9 0]
    set lines [list $frame "vport port 0 0" ".control" "set num_threads=1" "op"]
    set index 0
    foreach expression $expressions {
        lappend lines "let value$index = $expression" "print value$index"
        incr index
    }
    lappend lines ".endc" ".end"
    set output [run $folder $name [join $lines \n]]
    set values {}
    for {set index 0} {$index < [llength $expressions]} {incr index} {
        lappend values [printed $output value$index]
    }
    return $values
}
