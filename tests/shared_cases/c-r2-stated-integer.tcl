#!/usr/bin/env tclsh
# Check of case c-r2-stated-integer (../shared/cases/c-r2-stated-integer): the stated-figure check on
# figures written without a decimal point.
#
#   tclsh tests/shared_cases/c-r2-stated-integer.tcl -case DIR -build DIR
#
# The case's two records files (the test command's records of f2898b8 with the normal trip at
# tt/27/1.20/res_typ written as a whole number: 1475 and 1340 ohm) through `tclsh flow/stated.tcl -from`
# and through step 10 (`flow/characterize.tcl -from ... -compare`):
# - each line of tests/cases/stated_figures.tsv that holds the normal trip (FS_RTRIP
#   tt/27/1.20/res_typ/normal: README, fsense about.md, fsense_sizes.spice) must FAIL for 1475 and PASS
#   for 1340, and print the deviation this check works out itself in floating point from the record and
#   the stated 1400 ohm ((1475 - 1400) / 1400 = +5.36 %, (1340 - 1400) / 1400 = -4.29 %);
# - every other line must PASS on both files (their records are the clean run's);
# - the same records written with a decimal point (1475.0, 1340.0) must give the same verdicts and
#   deviations: the verdict does not depend on how the number is written.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow common.tcl]
set root $case::root
set stated [file join $root flow stated.tcl]
set cond tt/27/1.20/res_typ/normal

# the lines of the stated-figure list that hold the normal trip (the list's own file, read here)
set nlines 0
set phrases {}
foreach l [split [flow::read_file [file join $root tests cases stated_figures.tsv]] \n] {
    if {$l eq "" || [string index $l 0] eq "#"} continue
    set c [split $l \t]
    if {[lrange $c 2 4] eq [list FS_RTRIP - $cond]} { incr nlines; lappend phrases [lindex $c 1]; set stated_value [lindex $c 5] }
}
case::tally [expr {$nlines == 5 && $stated_value == 1400}] "the stated-figure list holds the normal trip on 5 lines at 1400 ohm, as case.md says ($nlines lines[expr {[info exists stated_value] ? ", $stated_value ohm" : ""}])"

proc run_stated {tsv} {
    global stated
    lassign [flow::exec_status tclsh $stated -from $tsv] code out
    return [list $code [regexp -all -line -inline {^TEST (?:PASS|FAIL).*$} $out]]
}
# a records file with the normal trip's value written as text
proc with_trip {src dst text} {
    global cond
    set out {}
    set n 0
    foreach l [split [flow::read_file $src] \n] {
        set c [split $l \t]
        if {[lrange $c 0 2] eq [list FS_RTRIP - $cond]} { lset c 3 $text; incr n }
        lappend out [join $c \t]
    }
    flow::write_file $dst [join $out \n]
    return $n
}

foreach {file trip want} {short_trip_1475.tsv 1475 FAIL short_trip_1340.tsv 1340 PASS} {
    set src [file join $case::dir $file]
    if {![file exists $src]} { case::tally 0 "the case's $file is there"; continue }
    # the deviation worked out here, in floating point
    set dev [format %+.2f [expr {100.0 * ($trip - 1400.0) / 1400.0}]]
    foreach {label tsv} [list "$file ($trip)" $src "$file written $trip.0" [file join $case::build $trip.0.tsv]] {
        if {$tsv ne $src} {
            set n [with_trip $src $tsv $trip.0]
            if {$n != 1} { case::tally 0 "$label: one FS_RTRIP $cond record rewritten ($n)"; continue }
        }
        lassign [run_stated $tsv] code lines
        set trip_lines [lsearch -all -inline $lines "*(FS_RTRIP - $cond,*"]
        set other [lsearch -all -inline -not $lines "*(FS_RTRIP - $cond,*"]
        set wrong [lsearch -all -inline -not $trip_lines "TEST $want*"]
        set nodev [lsearch -all -inline -not $trip_lines "*this run $trip ohm ($dev %)*"]
        case::tally [expr {[llength $trip_lines] == $nlines && ![llength $wrong] && ![llength $nodev]}] \
            "$label: the $nlines stated normal-trip levels $want with $dev % ([llength $trip_lines] lines[expr {[llength $wrong] ? ", [llength $wrong] not $want: [string range [lindex $wrong 0] 0 250]" : ""}][expr {[llength $nodev] && ![llength $wrong] ? ", deviation not $dev %: [string range [lindex $nodev 0] 0 250]" : ""}])"
        set obad [lsearch -all -inline $other {TEST FAIL*}]
        case::tally [expr {[llength $other] > 0 && ![llength $obad]}] "$label: the [llength $other] other stated figures pass[expr {[llength $obad] ? ": [string range [lindex $obad 0] 0 250]" : ""}]"
        set wantcode [expr {$want eq "FAIL" ? 1 : 0}]
        case::tally [expr {$code == $wantcode}] "$label: stated.tcl exits $wantcode (exit $code)"
    }
    # step 10 of the test command on the same records: the same verdicts on the stated figures
    lassign [flow::exec_status tclsh [file join $root flow characterize.tcl] -from $src -outdir [file join $case::build step10_$trip] -compare] code out
    set lines [regexp -all -line -inline {^TEST (?:PASS|FAIL)\s+stated figure .*$} $out]
    set trip_lines [lsearch -all -inline $lines "*(FS_RTRIP - $cond,*"]
    set wrong [lsearch -all -inline -not $trip_lines "TEST $want*"]
    case::tally [expr {[llength $trip_lines] == $nlines && ![llength $wrong]}] \
        "$file in step 10 (characterize.tcl -compare): the $nlines stated normal-trip levels $want there too ([llength $trip_lines] lines[expr {[llength $wrong] ? ": [string range [lindex $wrong 0] 0 250]" : ""}])"
}

case::finish
