# ----------------------------------------------------------------------------
# meas_flow.test      Known-answer cases for the stock flow's reports
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. meas flow.tcl]

set folder [makeDirectory meas_flow]

proc write_file {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---- report writers ---------------------------------------------------------

# A KLayout report database with one item for each listed rule.
proc database {name rules} {
    set items ""
    foreach rule $rules {
        append items "  <item>\n   <tags/>\n   <category>'$rule'</category>\n   <cell>sar</cell>\n"
        append items "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
        append items "   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
    }
    write_file $name "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>sar</top-cell>\n <items>\n$items </items>\n</report-database>\n"
}

proc deck_log {name total} {
    write_file $name "DRC: batch mode\nM1.a: 0\nM2.b: $total\nNumber of DRC errors: $total\nRuntime in seconds: 49.1\n"
}

proc route_log {name counts} {
    set text ""
    foreach count $counts {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    write_file $name $text
}

proc route_report {name entries} {
    set text ""
    for {set i 0} {$i < $entries} {incr i} {
        append text "violation type: Short\n\tsrcs: net$i net[expr {$i + 1}]\n"
        append text "\tbbox = ( 10, 10 ) - ( 11, 11 ) on Layer Metal2\n"
    }
    write_file $name $text
}

proc timing_log {name setup hold {nets 0} {pins 0}} {
    write_file $name [join [list \
        "\[INFO ORD-0030\] Using 1 thread(s)." \
        "setup_slack_ns = $setup" \
        "hold_slack_ns = $hold" \
        "           0.10   slack (MET)" \
        "\[INFO ANT-0002\] Found $nets net violations." \
        "\[INFO ANT-0001\] Found $pins pin violations." ""] \n]
}

# ---- layout rules -----------------------------------------------------------

test drc-known {two items and a total of two give two} -body {
    flow::drc_violations [database two.lyrdb {M2.b M2.b}] [deck_log two.log 2]
} -result 2

test drc-clean {an empty item list and a total of zero give zero} -body {
    flow::drc_violations [database clean.lyrdb {}] [deck_log clean.log 0]
} -result 0

# The larger of the two counts, in both orders.
test drc-more-items {three items against a total of one give three} -body {
    flow::drc_violations [database three.lyrdb {M1.a M2.b M3.c}] [deck_log one.log 1]
} -result 3

test drc-more-total {one item against a total of four give four} -body {
    flow::drc_violations [database one.lyrdb {M1.a}] [deck_log four.log 4]
} -result 4

test drc-cut-database {a database cut short is an error} -body {
    set text [flow::read_text [database whole.lyrdb {M1.a}]]
    flow::drc_violations [write_file cut.lyrdb [string range $text 0 200]] [deck_log cut.log 1]
} -returnCodes error -match glob -result {*not a whole report database*}

test drc-no-total {a deck log without its total is an error} -body {
    flow::drc_violations [database clean2.lyrdb {}] [write_file no_total.log "DRC: batch mode\nM1.a: 0\n"]
} -returnCodes error -match glob -result {*0 totals*}

test drc-garbled-total {a total that is not a count is an error} -body {
    flow::drc_violations [database clean3.lyrdb {}] [write_file garbled.log "Number of DRC errors: many\n"]
} -returnCodes error -match glob -result {*not a count*}

test drc-missing {a missing database is an error} -body {
    flow::drc_violations [file join $folder absent.lyrdb] [deck_log absent.log 0]
} -returnCodes error -match glob -result {*cannot read*}

# ---- detailed routing ---------------------------------------------------------

test route-last-count {the last iteration's count is read, not the first} -body {
    flow::route_violations [route_log falling.log {25 3 0}] [route_report empty.rpt 0]
} -result 0

test route-last-count-rising {a last count above the first is read too} -body {
    flow::route_violations [route_log rising.log {0 7}] [route_report empty2.rpt 0]
} -result 7

test route-report-entries {two report entries against a logged zero give two} -body {
    flow::route_violations [route_log zero.log {25 0}] [route_report two.rpt 2]
} -result 2

test route-no-count {a router log without a count is an error} -body {
    flow::route_violations [write_file no_count.log "\[INFO DRT-0180\] Post processing.\n"] [route_report empty3.rpt 0]
} -returnCodes error -match glob -result {*no count*}

test route-missing-report {a missing violation report is an error} -body {
    flow::route_violations [route_log zero2.log {0}] [file join $folder absent.rpt]
} -returnCodes error -match glob -result {*cannot read*}

# ---- antennas -----------------------------------------------------------------

test antenna-known {three nets and five pins give five} -body {
    flow::antenna_violations [timing_log antenna.log 1.0 0.5 3 5]
} -result 5

test antenna-nets-larger {four nets and two pins give four} -body {
    flow::antenna_violations [timing_log antenna2.log 1.0 0.5 4 2]
} -result 4

test antenna-missing-line {a log without the pin count is an error} -body {
    flow::antenna_violations [write_file antenna3.log "\[INFO ANT-0002\] Found 0 net violations.\n"]
} -returnCodes error -match glob -result {*0 pin counts*}

# ---- slack ----------------------------------------------------------------------

# The worse of setup and hold, in both orders, with its sign kept.
test slack-hold-worse {hold 0.2244 below setup 29.41} -body {
    flow::worst_slack [timing_log hold_worse.log 29.4063 0.2244]
} -result 0.2244

test slack-setup-worse {setup -0.35 below hold 0.12} -body {
    flow::worst_slack [timing_log setup_worse.log -0.35 0.12]
} -result -0.35

test slack-negative-hold {a negative hold slack is kept negative} -body {
    flow::worst_slack [timing_log negative.log 3.0 -0.05]
} -result -0.05

test slack-garbled {a slack that is not a number is an error} -body {
    flow::worst_slack [timing_log garbled_slack.log INF 0.2]
} -returnCodes error -match glob -result {*not a number*}

test slack-untimed {an endless slack means nothing was timed} -body {
    flow::worst_slack [timing_log untimed.log 1e+30 1e+30]
} -returnCodes error -match glob -result {*no path was timed*}

test slack-missing-line {a log without the hold slack is an error} -body {
    flow::worst_slack [write_file setup_only.log "setup_slack_ns = 1.0\n"]
} -returnCodes error -match glob -result {*0 lines of hold_slack_ns*}

test slack-twice {a slack printed twice is an error} -body {
    flow::worst_slack [write_file twice.log "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n"]
} -returnCodes error -match glob -result {*2 lines of setup_slack_ns*}

cleanupTests
