#!/usr/bin/env tclsh
# Check of case c-r1-worst-swap (../shared/cases/c-r1-worst-swap): min and max swapped where a row's
# worst figure is picked.
#
#   tclsh tests/shared_cases/c-r1-worst-swap.tcl -case DIR -build DIR
#
# 1. Each of the case's planted test bugs (case.md: "In spec::margin, `A` -> `B`"), applied to a copy
#    of flow/spec.tcl in a copy of flow/, spec/ and the bench scripts under -build, makes the copy's
#    gates (tclsh flow/gates.tcl -plants 0) fail: they end with their summary and at least one failure.
# 2. With the clean flow, spec::worst on the case's own figures, in every order, against the rows of
#    spec/fuse_reader_spec.tsv: FS_MARGIN pvt 4.847 at ff/125/1.32/res_wcs, 5.957 at
#    ss/-40/1.08/res_bcs, 5.945 at tt/27/1.20/res_typ gives 4.847 at ff/125/1.32/res_wcs; FS_TRIP mlow
#    0.6693 at ff/125/1.32/res_wcs, 0.667 at ss/-40/1.08/res_bcs, 0.668 at tt/27/1.20/res_typ gives
#    0.6693 at ff/125/1.32/res_wcs (the nearest to an edge of the row's range).

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow common.tcl]
set root $case::root

# ---- 1. the case's planted bugs, each in a copy ------------------------------------------------------
set md [flow::read_file [file join $case::dir case.md]]
set bugs [regexp -all -inline -line {^(\d+)\. In spec::margin, `([^`]+)` -> `([^`]+)`} $md]
case::tally [expr {[llength $bugs] == 8}] "case.md names two planted bugs of spec::margin ([expr {[llength $bugs] / 4}] found)"
foreach {- n from to} $bugs {
    set dst [file join $case::build bug$n]
    flow::copy_checker $dst
    set path [file join $dst flow spec.tcl]
    set text [flow::read_file $path]
    # the case's text with any run of blanks for its blanks (the source aligns its switch arms)
    set re [regsub -all {\s+} [regsub -all {[^\w\s]} $from {\\&}] {\s+}]
    set hits [regexp -all -indices -inline -- $re $text]
    if {[llength $hits] != 1} {
        case::tally 0 "bug $n: '$from' occurs [llength $hits] times in flow/spec.tcl, not once: the bug no longer applies"
        continue
    }
    lassign [lindex $hits 0] i j
    flow::write_file $path [string replace $text $i $j $to]
    lassign [flow::exec_status tclsh [file join $dst flow gates.tcl] -plants 0] code out
    set ok [regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]
    set fails [lmap {- f} [regexp -all -line -inline {^TEST FAIL\s+gate ([^:]*)} $out] { set f }]
    case::tally [expr {$code != 0 && $ok && $nf > 0}] \
        "bug $n (`$from` -> `$to` in a copy of flow/spec.tcl): the copy's gates fail: exit $code, [expr {$ok ? "$np passed, $nf failed" : "no summary"}][expr {[llength $fails] ? " ([join [lrange $fails 0 3] {; }][expr {[llength $fails] > 4 ? "; ..." : ""}])" : ""}]"
}

# ---- 2. the clean flow on the case's figures ----------------------------------------------------------
source [file join $root flow spec.tcl]
set rows [spec::read]

# every order of a list
proc orders {xs} {
    if {[llength $xs] <= 1} { return [list $xs] }
    set out {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        foreach rest [orders [lreplace $xs $i $i]] { lappend out [concat [list [lindex $xs $i]] $rest] }
    }
    return $out
}

# figures {cond value}: the worst first
foreach {id chk unit figs} {
    FS_MARGIN pvt x {
        {ff/125/1.32/res_wcs 4.847} {ss/-40/1.08/res_bcs 5.957} {tt/27/1.20/res_typ 5.945}
    }
    FS_TRIP mlow {x normal} {
        {ff/125/1.32/res_wcs/mlow 0.6693} {ss/-40/1.08/res_bcs/mlow 0.667} {tt/27/1.20/res_typ/mlow 0.668}
    }
} {
    set row [spec::row_of $rows $id $chk]
    if {$row eq ""} { case::tally 0 "$id $chk: no such row in spec/fuse_reader_spec.tsv"; continue }
    lassign [lindex $figs 0] wcond wval
    set bad {}
    set n 0
    foreach o [orders $figs] {
        incr n
        set recs [lmap f $o { list $id [lindex $f 0] [lindex $f 1] $unit "" }]
        set lines [lmap l [spec::judge_records $rows $recs $id] { if {[lindex $l 1] ne $chk} continue; set l }]
        set w [spec::worst $row $lines]
        if {[lindex $w 2] ne $wcond || [lindex $w 3] != $wval} {
            lappend bad "given [join [lmap f $o {join $f { }}] {, }]: got [lindex $w 3] at [lindex $w 2]"
        }
    }
    set lim [spec::limit_text [dict get $row op] [dict get $row limit] [dict get $row unit]]
    case::tally [expr {![llength $bad]}] \
        "$id $chk ($lim): spec::worst of [join [lmap f $figs {join [lreverse $f] { at }}] {, }] is $wval at $wcond in all $n orders[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
}

case::finish
