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
source [file join [file dirname [info script]] queue.tcl]

namespace eval check {
    # built blocks, in the order their benches need each other: namespace, bench file, the spec IDs it
    # measures (globs; a run with -only skips a block that measures none of them), and the supporting
    # figures it reports that have no spec row (printed as info, never judged)
    variable blocks {
        ref    blocks/ref/bench/ref_benches.tcl       {REF_*}                {REF_IQ REF_VREF_UNTRIMMED REF_TC_UNTRIMMED REF_STEP}
        fsense blocks/fsense/bench/fsense_benches.tcl {FS_* BIAS_*}          {FS_RTRIP FS_EPB FS_IQ BIAS_I BIAS_RATIO}
        latch  blocks/latch/bench/latch_benches.tcl   {LATCH_*}              {LATCH_TWR LATCH_IDD}
        inbuf  blocks/inbuf/bench/inbuf_benches.tcl   {INBUF_*}              {INBUF_TPD INBUF_IDD INBUF_SLEW INBUF_OPEN INBUF_VTH INBUF_HYST INBUF_E}
        top    top/bench/top_benches.tcl              {TOP_* RD_* SUB_IQ}    {RD_EPB_NOBUF RD_EPB_REF RD_EPB_BIAS RD_EPB_FS RD_EPB_LATCH RD_EPB_BUF RD_EPB_DRV}
        lay    flow/layout.tcl                        {LAY_* PEX_REF}        {}
    }
    variable form short
    variable only {}
    variable out ""
    variable dump ""
    variable corners {}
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
    variable corners
    if {[llength $argv] % 2} { usage }
    foreach {k v} $argv {
        switch -- $k {
            -form  { if {$v ni {short full}} { flow::die "unknown form '$v' (short or full)" }; set form $v }
            -fault { if {![file exists $v]} { flow::die "no fault file $v" }; set flow::fault [file normalize $v] }
            -only  { set only [split $v ,] }
            -corners { flow::select_corners [split $v ,]; set corners [split $v ,] }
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

# The queue tasks of one check: one task per block that measures an ID of only (all without it), each in
# an interpreter and a build folder of its own (build/<tag>/<block>). tag names the run (short, fault
# names); fault: a planted fault file ("" none); corners: MOS corners to keep ({} all); dump: a folder for
# the curves and MC samples ("" none); stop: the spec IDs whose failure ends the block's run early (a
# planted fault's first catching point: {} runs every bench); after: tasks every block task waits for;
# hand: the task that writes the hand analysis' sizing (ref's REF_HAND reads it). Returns the task names.
proc check::tasks {tag form only {fault ""} {corners {}} {dump ""} {stop {}} {after {}} {hand ""}} {
    variable blocks
    set names {}
    foreach {ns bench ids info} $blocks {
        if {[llength $only]} {
            set hit 0
            foreach o $only { foreach g [concat $ids $info] { if {[string match $g $o]} { set hit 1 } } }
            if {!$hit} continue
        }
        set setup ""
        if {$fault ne ""} { append setup [list set flow::fault $fault] \n }
        if {[llength $corners]} { append setup [list flow::select_corners $corners] \n }
        if {[llength $stop]} {
            # the first failing figure of a named row that is not already a known failure ends the run
            append setup [list source [file join $flow::root flow spec.tcl]] \n
            append setup "set ::check_stop [list $stop]\nset ::check_rows \[spec::read\]\nset ::check_known \[spec::read_known\]\nset flow::first_catch 1\n"
            append setup {proc flow::enough {recs} {
    foreach l [spec::judge_records $::check_rows $recs $::check_stop] {
        lassign $l id chk cond value unit lim paper res
        if {$res eq "FAIL" && ![spec::unmeasured $value] && [spec::known_index $::check_known $id $chk $cond] < 0} { return 1 }
    }
    return 0
}
}
        }
        set dep $after
        # the hand analysis' own sizing (build/hand) is read by ref's REF_HAND bench
        if {$ns eq "ref" && $hand ne ""} { lappend dep $hand }
        set script "source [list [file join $flow::root $bench]]\nflow::require_kit\n${ns}::setup\n"
        set extra_arg ""
        if {$ns eq "lay" && $form eq "short" && $fault eq "" && ![llength $corners] && "$tag:ref" in $names} {
            # the layout's PEX (the short form's points) takes its schematic side from ref's short-form records
            # of the same run (the same decks at the same points), instead of simulating them again; ref
            # stopped: the PEX runs both sides. (The full form's records hold more points than the PEX runs.)
            # (lay::pex waits for ref's task once its own layout, checks, extraction and extracted benches have run)
            append script "proc ::ref_side {} {\n    set r \[queue_await [list $tag:ref]\]\n"
            append script "    if {\[dict get \$r status\] eq {ok} && \[dict exists \$r value extra tt/27/1.20\]} { return \[dict create recs \[dict get \$r value recs\] vref \[dict get \$r value extra tt/27/1.20\]\] }\n    return {}\n}\n"
            set extra_arg " {await ::ref_side}"
        }
        append script "set recs \[${ns}::run_all [list $form] [list $only]$extra_arg\]\n"
        if {$dump ne ""} { append script "if {\[info commands ::${ns}::dump\] ne {}} { ::${ns}::dump [list [file join $dump $ns]] }\n" }
        append script [expr {$ns eq "ref" ? "set extra \$ref::vref_op\n" : "set extra {}\n"}]
        append script "return \[dict create recs \$recs hits \$flow::fault_hits extra \$extra\]\n"
        set name $tag:$ns
        queue::task $name $script -after $dep -build [file join $flow::build $tag $ns] -setup $setup
        lappend names $name
    }
    return $names
}

# The records of a check's tasks (queue::run has run them): {recs hits errors}; errors: one line per task
# that stopped (its exit code and its last lines).
proc check::gather {names} {
    set recs {}
    set hits 0
    set errors {}
    foreach n $names {
        set r [queue::result $n]
        if {[dict get $r status] ne "ok"} {
            set tail [lrange [split [string trim [dict get $r out]] \n] end-5 end]
            lappend errors "$n stopped (exit [dict get $r code]): [join $tail { | }]"
            continue
        }
        set v [dict get $r value]
        lappend recs {*}[dict get $v recs]
        incr hits [dict get $v hits]
    }
    return [list $recs $hits $errors]
}

# Judge the records, print the table, write -out; returns the count of failed figures.
proc check::report {recs form only out {faultname ""} {chan stdout}} {
    if {[catch {spec::read} spec]} { flow::die $spec }
    if {[catch {spec::read_known} known]} { flow::die $known }
    if {[catch {spec::judge_records $spec $recs $only [info_ids]} lines]} { flow::die $lines }
    set pass 0
    set fail 0
    puts $chan [fmt_line ID condition measured unit limit paper result]
    foreach l $lines {
        lassign $l id chk cond value unit lim paper res note
        if {$res eq "info"} {
            puts $chan [fmt_line $id $cond $value $unit - - "info  $note"]
            continue
        }
        if {$res eq "PASS"} { incr pass } else { incr fail }
        set k [spec::known_index $known $id $chk $cond]
        if {$k >= 0} { append note " \[on the known-failure list: [spec::known_reason [lindex $known $k]]\]" }
        puts $chan [fmt_line $id $cond $value $unit "$chk $lim" $paper "$res  $note"]
    }
    if {$out ne ""} {
        flow::write_file $out "[flow::records_header $form[expr {$faultname ne "" ? "-fault-$faultname" : ""}]]\n[join [lmap l $lines {join $l \t}] \n]\n"
    }
    puts $chan "$pass passed, $fail failed"
    return $fail
}

proc check::run {} {
    variable form
    variable only
    variable out
    variable dump
    variable corners
    if {[catch {spec::read} spec]} { flow::die $spec }
    if {[catch {spec::read_known} known]} { flow::die $known }
    check_only $spec
    flow::require_kit
    # a planted fault must match an instance of the schematics this run netlists, before any bench runs
    if {$flow::fault ne ""} { flow::fault_precheck $flow::fault [flow::block_schematics] }
    set names [tasks check $form $only $flow::fault $corners $dump]
    queue::run
    lassign [gather $names] recs hits errors
    lassign [queue::summary [file join $flow::build times check_$form.tsv]] wall cpu eff text
    flow::note $text
    if {[llength $errors]} { flow::die [join $errors \n] }
    if {$flow::fault ne "" && !$hits} { flow::die "fault file $flow::fault matched no instance in any netlist of this run" }
    return [report $recs $form $only $out [expr {$flow::fault ne "" ? [file rootname [file tail $flow::fault]] : ""}]]
}

# The equivalence cases (<ns>::equiv_cases, <ns>::equiv) of every block whose bench has them, a queue task
# per block after its task tag:<ns> (its records reach the cases; the task runs in that block's folder:
# the cases' decks have run folders of their own names there, and a case may read what the block made,
# such as the extracted netlist). where: the cases of the test command (test: those without a 'where' or
# with 'where test') or of the main job (main). Returns the task names (equiv_<where>:<ns>); each task's
# value is its cases, each case dict with old and new added.
proc check::equiv_tasks {tag where then} {
    variable blocks
    set names {}
    foreach {ns bench ids info} $blocks {
        set script "source [list [file join $flow::root $bench]]\nflow::require_kit\n"
        append script "if {\[info commands ::${ns}::equiv_cases\] eq {}} { return {} }\n"
        append script "set cases {}\nforeach c \[${ns}::equiv_cases\] { if {(\[dict exists \$c where\] ? \[dict get \$c where\] : {test}) eq {$where}} { lappend cases \$c } }\n"
        append script "if {!\[llength \$cases\]} { return {} }\n"
        append script "set r \[queue_await [list $tag:$ns]\]\nset recs \[expr {\[dict get \$r status\] eq {ok} ? \[dict get \$r value recs\] : {}}\]\n"
        append script "${ns}::setup\nset out {}\n"
        append script "foreach c \$cases { lappend out \[dict merge \$c \[${ns}::equiv \[dict get \$c name\] \$recs\]\] }\nreturn \$out\n"
        set name equiv_$where:$ns
        queue::task $name $script -build [file join $flow::build $tag $ns] -then $then
        lappend names $name
    }
    return $names
}

# Verdicts of one equivalence task's cases: a list of {ok text}; a task that stopped is one failing line.
proc check::equiv_verdicts {name} {
    set r [queue::result $name]
    set blk [lindex [split $name :] end]
    if {[dict get $r status] ne "ok"} {
        return [list [list 0 "equivalence cases of $blk ran (exit [dict get $r code]): [string range [string trim [dict get $r out]] end-600 end]"]]
    }
    set out {}
    foreach c [dict get $r value] {
        set lack [lmap k {name what id cond unit tol kind old new} { if {[dict exists $c $k]} continue; set k }]
        if {[llength $lack]} {
            lappend out [list 0 "equivalence case [expr {[dict exists $c name] ? [dict get $c name] : {?}}]: no [join $lack {, }] in its result"]
            continue
        }
        dict with c {
            # (finite numbers only: NaN and Inf never pass; a negative tolerance is no tolerance)
            set ok [expr {[spec::finite $old] && [spec::finite $new] && [spec::finite $tol] && $tol >= 0}]
            if {$ok} {
                set d [expr {abs($old - $new)}]
                set lim [expr {$kind eq "rel" ? $tol * abs($old) : $tol}]
                set ok [expr {$kind in {rel abs} && $d <= $lim}]
            }
            lappend out [list $ok "equivalence $name: $what: $id $cond old [flow::fmt $old 6] $unit, new [flow::fmt $new 6] $unit (tolerance [expr {$kind eq "rel" ? "[flow::fmt $tol] relative" : "[flow::fmt $tol] $unit"}])"]
        }
    }
    return $out
}

# (a library for the test command and the main job: sourcing this file does not run it)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    check::parse_args $argv
    exit [expr {[check::run] ? 1 : 0}]
}
