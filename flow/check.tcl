#!/usr/bin/env tclsh
# Checker: runs the benches of every built block, holds each measured figure against
# spec/fuse_reader_spec.tsv and prints ID, condition, measured, limit, paper figure, PASS/FAIL.
# Rows of blocks not built yet print as pending and are not counted. Ends with "N passed, N failed".
#
#   tclsh flow/check.tcl ?-form short|full? ?-fault FILE? ?-only ID,ID? ?-out FILE? ?-dump DIR?
#
# -fault plants a fault (tests/cases/*.fault) into every netlist made in this run.
# -out writes the judged records as TSV; -dump writes curves and MC samples for the plots.

source [file join [file dirname [info script]] common.tcl]

namespace eval check {
    # built blocks, in the order their benches need each other: namespace, bench file, the spec IDs
    # it measures (a run with -only skips a block that measures none of them)
    variable blocks {
        ref   blocks/ref/bench/ref_benches.tcl     {REF_*}
        fsense blocks/fsense/bench/fsense_benches.tcl {FS_* BIAS_*}
        latch blocks/latch/bench/latch_benches.tcl {LATCH_*}
        top   top/bench/top_benches.tcl            {TOP_* RD_* SUB_IQ}
        lay   flow/layout.tcl                      {LAY_* PEX_REF}
    }
    variable form short
    variable only {}
    variable out ""
    variable dump ""
}

proc check::usage {} {
    flow::die "usage: check.tcl ?-form short|full? ?-fault FILE? ?-only ID,ID? ?-out FILE? ?-dump DIR?"
}

proc check::parse_args {argv} {
    variable form
    variable only
    variable out
    variable dump
    foreach {k v} $argv {
        switch -- $k {
            -form  { if {$v ni {short full}} { flow::die "unknown form '$v' (short or full)" }; set form $v }
            -fault { if {![file exists $v]} { flow::die "no fault file $v" }; set flow::fault [file normalize $v] }
            -only  { set only [split $v ,] }
            -out   { set out $v }
            -dump  { set dump $v }
            default { usage }
        }
    }
    if {[llength $argv] % 2} { usage }
}

# spec rows: list of dicts
proc check::read_spec {} {
    set path [file join $flow::root spec fuse_reader_spec.tsv]
    set rows {}
    foreach line [split [flow::read_file $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 9} { flow::die "spec line has [llength $f] fields, not 9: $line" }
        lassign $f id chk applies op limit unit paper param rev
        lappend rows [dict create id $id check $chk applies $applies op $op limit $limit unit $unit \
                          paper $paper param $param revision $rev]
    }
    return $rows
}

# -> PASS or FAIL
proc check::judge {op limit value} {
    if {![string is double -strict $value]} {
        if {$op eq "pass"} { return [expr {$value eq "pass" ? "PASS" : "FAIL"}] }
        return FAIL
    }
    switch -- $op {
        max   { return [expr {$value <= $limit ? "PASS" : "FAIL"}] }
        min   { return [expr {$value >= $limit ? "PASS" : "FAIL"}] }
        abs   { return [expr {abs($value) <= $limit ? "PASS" : "FAIL"}] }
        range {
            lassign [split [string map {.. |} $limit] |] lo hi
            return [expr {$value >= $lo && $value <= $hi ? "PASS" : "FAIL"}]
        }
        pass  { return FAIL }
    }
    flow::die "spec: unknown op '$op'"
}

proc check::limit_text {op limit unit} {
    switch -- $op {
        max { return "<= $limit $unit" }
        min { return ">= $limit $unit" }
        abs { return "+-$limit $unit" }
        range { return "$limit $unit" }
        pass { return "pass" }
    }
}

proc check::run {} {
    variable form
    variable only
    variable out
    set spec [read_spec]
    flow::require_kit
    set recs {}
    # blocks that are built: bench file and namespace; each defines <ns>::setup and <ns>::run_all
    foreach {ns bench ids} $check::blocks {
        if {[llength $only]} {
            set hit 0
            foreach o $only { foreach g $ids { if {[string match $g $o]} { set hit 1 } } }
            if {!$hit} continue
        }
        uplevel #0 [list source [file join $flow::root $bench]]
        flow::note "check: $ns, $form form[expr {$flow::fault ne {} ? ", fault [file tail $flow::fault]" : ""}]"
        ${ns}::setup
        lappend recs {*}[${ns}::run_all $form $only]
        variable dump
        if {$dump ne "" && [info commands ::${ns}::dump] ne ""} { ::${ns}::dump [file join $dump $ns] }
    }

    flow::fault_used
    set pass 0
    set fail 0
    set lines {}
    set measured_ids {}
    set spec_ids {}
    foreach s $spec { lappend spec_ids [dict get $s id] }
    puts [format "%-16s %-26s %12s %-8s %-16s %-28s %s" ID condition measured unit limit "paper" result]
    foreach r $recs {
        lassign $r id cond value unit note
        if {[llength $only] && $id ni $only} continue
        lappend measured_ids $id
        if {$id ni $spec_ids} {
            # a supporting figure with no row of its own (write time, idle current of a block)
            puts [format "%-16s %-26s %12s %-8s %-16s %-28s %s" $id $cond [flow::fmt $value] $unit - - "info  $note"]
            lappend lines [join [list $id - $cond $value $unit - - info $note] \t]
            continue
        }
        set judged 0
        foreach s $spec {
            if {[dict get $s id] ne $id || ![string match [dict get $s applies] $cond]} continue
            set res [judge [dict get $s op] [dict get $s limit] $value]
            incr judged
            if {$res eq "PASS"} { incr pass } else { incr fail }
            set lim [limit_text [dict get $s op] [dict get $s limit] [dict get $s unit]]
            puts [format "%-16s %-26s %12s %-8s %-16s %-28s %s" $id $cond [flow::fmt $value] $unit \
                      "[dict get $s check] $lim" [string range [dict get $s paper] 0 27] "$res  $note"]
            lappend lines [join [list $id [dict get $s check] $cond $value $unit $lim [dict get $s paper] $res $note] \t]
        }
        if {!$judged} { flow::die "measured $id at $cond, but no spec line applies: the spec or the bench is wrong" }
    }
    set seen {}
    foreach s $spec {
        set id [dict get $s id]
        if {$id in $measured_ids || $id in $seen || ([llength $only] && $id ni $only)} continue
        lappend seen $id
        puts [format "%-16s %-26s %12s %-8s %-16s %-28s %s" $id - - - - [string range [dict get $s paper] 0 27] "pending (block not built)"]
    }
    if {$out ne ""} { flow::write_file $out "[join $lines \n]\n" }
    puts "$pass passed, $fail failed"
    return $fail
}

check::parse_args $argv
exit [expr {[check::run] ? 1 : 0}]
