#!/usr/bin/env tclsh
# Checker: runs the benches of every built block, holds each measured figure against
# spec/fuse_reader_spec.tsv and prints ID, condition, measured, limit, paper figure, PASS/FAIL.
# A spec row that no record reaches prints as FAIL "missing"; rows on the list of figures not yet met
# (tests/cases/known_failures.tsv) are marked so in the note. Ends with "N passed, N failed".
#
#   tclsh flow/check.tcl ?-form short|full? ?-fault FILE? ?-only ID,ID? ?-corners C,C? ?-out FILE? ?-dump DIR?
#
# -fault plants a fault (tests/cases/*.fault) into every netlist made in this run; a fault that matches
#        no instance stops the run before any bench starts.
# -only measures and judges only these IDs (spec rows or supporting figures); an unknown ID stops the run.
# -corners keeps only the PVT points of these MOS corners (tt ss ff sf fs), for a quick look at one corner.
# -out writes the judged records as TSV; -dump writes curves and MC samples for the plots.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval check {
    # built blocks, in the order their benches need each other: namespace, bench file, the spec IDs it
    # measures (globs; a run with -only skips a block that measures none of them), and the supporting
    # figures it reports that have no spec row (printed as info, never judged)
    variable blocks {
        ref    blocks/ref/bench/ref_benches.tcl       {REF_*}                {REF_IQ REF_VREF_UNTRIMMED REF_TC_UNTRIMMED REF_STEP}
        fsense blocks/fsense/bench/fsense_benches.tcl {FS_* BIAS_*}          {FS_EPB FS_IQ BIAS_I BIAS_RATIO}
        latch  blocks/latch/bench/latch_benches.tcl   {LATCH_*}              {LATCH_TWR LATCH_IDD}
        inbuf  blocks/inbuf/bench/inbuf_benches.tcl   {INBUF_*}              {INBUF_TPD INBUF_IDD INBUF_SLEW INBUF_OPEN INBUF_VTH INBUF_HYST INBUF_E}
        top    top/bench/top_benches.tcl              {TOP_* RD_* SUB_IQ}    {RD_EPB_NOBUF RD_EPB_REF RD_EPB_BIAS RD_EPB_FS RD_EPB_LATCH RD_EPB_BUF RD_EPB_DRV}
        lay    flow/layout.tcl                        {LAY_* PEX_REF}        {}
    }
    variable form short
    variable only {}
    variable out ""
    variable dump ""
}

proc check::usage {} {
    flow::die "usage: check.tcl ?-form short|full? ?-fault FILE? ?-only ID,ID? ?-corners C,C? ?-out FILE? ?-dump DIR?"
}

# Every supporting figure a bench may report.
proc check::info_ids {} {
    variable blocks
    set out {}
    foreach {ns bench ids info} $blocks { lappend out {*}$info }
    return $out
}

proc check::parse_args {argv} {
    variable form
    variable only
    variable out
    variable dump
    if {[llength $argv] % 2} { usage }
    foreach {k v} $argv {
        switch -- $k {
            -form  { if {$v ni {short full}} { flow::die "unknown form '$v' (short or full)" }; set form $v }
            -fault { if {![file exists $v]} { flow::die "no fault file $v" }; set flow::fault [file normalize $v] }
            -only  { set only [split $v ,] }
            -corners { flow::select_corners [split $v ,] }
            -out   { set out $v }
            -dump  { set dump $v }
            default { usage }
        }
    }
}

# -only names rows of the spec or supporting figures; anything else is a typo that would run nothing.
proc check::check_only {spec} {
    variable only
    set known [info_ids]
    foreach s $spec { lappend known [dict get $s id] }
    foreach o $only {
        if {$o ni $known} {
            flow::die "-only: no spec row '$o' and no supporting figure of that name (spec rows: [lsort -unique [lmap s $spec {dict get $s id}]]; supporting: [info_ids])"
        }
    }
}

proc check::fmt_line {id cond value unit lim paper result} {
    return [format "%-16s %-30s %12s %-8s %-16s %-28s %s" $id $cond [flow::fmt $value] $unit $lim \
                [string range $paper 0 27] $result]
}

proc check::run {} {
    variable form
    variable only
    variable out
    variable blocks
    if {[catch {spec::read} spec]} { flow::die $spec }
    if {[catch {spec::read_known} known]} { flow::die $known }
    check_only $spec
    flow::require_kit
    # blocks to run: those that measure an ID of -only (all without it)
    set run {}
    foreach {ns bench ids info} $blocks {
        if {[llength $only]} {
            set hit 0
            foreach o $only { foreach g [concat $ids $info] { if {[string match $g $o]} { set hit 1 } } }
            if {!$hit} continue
        }
        lappend run $ns $bench
    }
    # a planted fault must match an instance of the schematics this run netlists, before any bench runs
    if {$flow::fault ne ""} { flow::fault_precheck $flow::fault [flow::block_schematics] }
    set recs {}
    foreach {ns bench} $run {
        uplevel #0 [list source [file join $flow::root $bench]]
        flow::note "check: $ns, $form form[expr {$flow::fault ne {} ? ", fault [file tail $flow::fault]" : ""}]"
        ${ns}::setup
        lappend recs {*}[${ns}::run_all $form $only]
        variable dump
        if {$dump ne "" && [info commands ::${ns}::dump] ne ""} { ::${ns}::dump [file join $dump $ns] }
    }
    flow::fault_used

    if {[catch {spec::judge_records $spec $recs $only [info_ids]} lines]} { flow::die $lines }
    set pass 0
    set fail 0
    puts [fmt_line ID condition measured unit limit paper result]
    foreach l $lines {
        lassign $l id chk cond value unit lim paper res note
        if {$res eq "info"} {
            puts [fmt_line $id $cond $value $unit - - "info  $note"]
            continue
        }
        if {$res eq "PASS"} { incr pass } else { incr fail }
        set k [spec::known_index $known $id $chk $cond]
        if {$k >= 0} { append note " \[on the known-failure list: [spec::known_reason [lindex $known $k]]\]" }
        puts [fmt_line $id $cond $value $unit "$chk $lim" $paper "$res  $note"]
    }
    if {$out ne ""} {
        flow::write_file $out "[flow::records_header $form[expr {$flow::fault ne "" ? "-fault-[file rootname [file tail $flow::fault]]" : ""}]]\n[join [lmap l $lines {join $l \t}] \n]\n"
    }
    puts "$pass passed, $fail failed"
    return $fail
}

check::parse_args $argv
exit [expr {[check::run] ? 1 : 0}]
