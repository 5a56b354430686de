#!/usr/bin/env tclsh
# The test command (make test, .ci/run): every check counts once, the last line is
# "N passed, N failed, N skipped" (skipped = figures on the known-failure list, each printed with its
# reason at the end; nothing else is skipped). Steps:
#   1. gates: the checker's own judging, every spec row just inside and just past its limits
#   2. spec-check: spec tsv and the benches' conditions against ../shared/spec/fuse_reader_spec.md
#   3. bad input: unknown kit (nokit), unknown corner, -only typo, floating terminal, unmatched fault
#   4. hand analysis reproduces blocks/ref/ref_sizes.spice (the one source of sizes)
#   5. the sequencer's self-checking Icarus bench
#   6. the short-form checker: each judged figure counts; a spec row with no record fails unless it is
#      on tests/cases/known_failures.tsv; a listed figure that passes, or an entry that matches
#      nothing, fails the run
#   7. planted faults (tests/cases/*.fault): each must be caught by the spec row it names
#   8. layout: DRC/LVS of the clean layout and the planted layout faults (tests/cases/layout/*.fault)

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]

set root $flow::root
set passed 0
set failed 0
set skipped 0
set failures {}

proc tally {ok what} {
    global passed failed failures
    if {$ok} { incr passed; puts "TEST PASS  $what" } else { incr failed; lappend failures $what; puts "TEST FAIL  $what" }
    flush stdout
}

# Run a command, echo its output as it comes, return {exit-code output}.
proc run {args} {
    set fh [open "|[list {*}$args 2>@1]" r]
    set out ""
    while {[gets $fh line] >= 0} {
        puts $line
        flush stdout
        append out $line \n
    }
    set code 0
    if {[catch {close $fh} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}

# A step that is a test script of its own: count its TEST PASS/FAIL lines; it must end with its summary.
proc substep {label args} {
    global passed failed failures
    lassign [run {*}$args] code out
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^TEST (PASS|FAIL)\s+(.*)$} $line -> res what]} {
            incr n
            if {$res eq "PASS"} { incr passed } else { incr failed; lappend failures "$label: $what" }
        }
    }
    if {!$n || ![regexp -line {^\d+ passed, \d+ failed} $out]} { tally 0 "$label ran to its summary (exit $code)" }
}

if {[catch {spec::read_known} known]} { flow::die $known }
flow::require_kit
set t0 [clock seconds]

puts "== 1. gates: the checker against every spec row's limits"
substep gates tclsh [file join $root flow gates.tcl]

puts "== 2. spec-check: spec tsv and bench conditions against ../shared/spec/fuse_reader_spec.md"
substep spec-check tclsh [file join $root flow spec_check_test.tcl]

puts "== 3. bad input"
substep "bad input" tclsh [file join $root flow badinput_test.tcl]

puts "== 4. hand analysis"
lassign [run python3 [file join $root blocks ref hand ref_hand.py] --check] code out
tally [expr {$code == 0 && [string match "*is up to date*" $out]}] "hand analysis reproduces ref_sizes.spice"

puts "== 5. sequencer (Icarus)"
lassign [run tclsh [file join $root blocks seq run_tb.tcl]] code out
set ok [regexp -line {^(\d+) passed, (\d+) failed$} [string trim $out] -> p f]
tally [expr {$code == 0 && $ok && $p > 0 && $f == 0}] "sequencer bench ([expr {$ok ? "$p passed, $f failed" : "no summary"}])"

puts "== 6. checker, short form"
set tsv [file join $flow::build results short.tsv]
file delete -force $tsv
lassign [run tclsh [file join $root flow check.tcl] -form short -out $tsv] code out
set known_report {}
if {![file exists $tsv] || ![regexp -line {^\d+ passed, \d+ failed$} $out]} {
    tally 0 "checker ran to its summary"
    set known_report [lmap k $known { list $k "not judged: the checker did not finish" }]
} else {
    set lines [lmap l [split [string trim [flow::read_file $tsv]] \n] { split $l \t }]
    set held [spec::apply_known $lines $known]
    foreach h [dict get $held lines] {
        lassign $h l verdict why
        lassign $l id chk cond value unit lim paper res
        set what "$id $chk $cond = [flow::fmt $value] $unit (limit $lim)"
        switch -- $verdict {
            info  {}
            PASS  { tally 1 $what }
            FAIL  { tally 0 "$what[expr {$value eq "missing" ? ": no record, and not on the known-failure list" : ""}]" }
            XPASS { tally 0 "$what: on the known-failure list but passes (XPASS): update tests/cases/known_failures.tsv" }
            XFAIL { incr skipped; puts "TEST XFAIL $what: known failure: $why" }
        }
    }
    # per entry: the figures it covered, failing (XFAIL; "missing" where the row has no record) or
    # passing (XPASS)
    set tally_known {}
    foreach h [dict get $held lines] {
        lassign $h l verdict
        if {$verdict ni {XFAIL XPASS}} continue
        set i [spec::known_index $known {*}[lrange $l 0 2]]
        dict lappend tally_known $i [expr {[lindex $l 3] eq "missing" ? "missing" : $verdict}]
    }
    set i 0
    foreach k $known {
        if {[dict exists $tally_known $i]} {
            set v [dict get $tally_known $i]
            set xf [llength [lsearch -all $v XFAIL]]
            set xp [llength [lsearch -all $v XPASS]]
            set state [expr {"missing" in $v ? "XFAIL: no record" : "XFAIL at $xf point(s)"}]
            if {$xp} { set state "XPASS at $xp point(s): FAIL" }
            lappend known_report [list $k $state]
        } else {
            lappend known_report [list $k "matches nothing: FAIL"]
            tally 0 "known-failure entry [join [lrange $k 0 2] { }] matches no figure of the run: remove it or correct it"
        }
        incr i
    }
}

puts "== 7. planted faults"
foreach f [lsort [glob -nocomplain [file join $root tests cases *.fault]]] {
    # the fault file names the spec rows that must catch it: "# caught-by: ID ID"
    if {![regexp -line {^# caught-by: (.*)$} [flow::read_file $f] -> ids]} {
        tally 0 "[file tail $f] names no caught-by row"
        continue
    }
    set ftsv [file join $flow::build results fault_[file rootname [file tail $f]].tsv]
    file delete -force $ftsv
    lassign [run tclsh [file join $root flow check.tcl] -form short -fault $f -only [join $ids ,] -out $ftsv] code out
    # caught: a measured figure of a named row fails that is not already a known failure (a row left
    # without a record, or a figure the clean design fails too, proves nothing about the fault)
    set caught {}
    if {[file exists $ftsv]} {
        foreach line [split [string trim [flow::read_file $ftsv]] \n] {
            lassign [split $line \t] id chk cond value unit lim paper res
            if {$id in $ids && $res eq "FAIL" && $value ne "missing" && [spec::known_index $known $id $chk $cond] < 0} {
                lappend caught "$id $chk $cond = [flow::fmt $value] $unit"
            }
        }
    }
    tally [llength $caught] "planted fault [file tail $f] caught by [join $ids {, }][expr {[llength $caught] ? " ([lindex $caught 0])" : ": no figure of those rows failed"}]"
}

puts "== 8. layout: DRC and LVS of the clean layout and of the planted layout faults"
substep layout tclsh [file join $root flow layout.tcl] test

puts "== done in [expr {[clock seconds] - $t0}] s"
puts "== figures not yet met (tests/cases/known_failures.tsv): [llength $known] entries"
foreach kr $known_report {
    lassign $kr k state
    lassign $k id chk cond why
    puts [format "  %-16s %-8s %-22s %-26s %s" $id $chk $cond $state $why]
}
if {$failed} { puts "failed: [join $failures {; }]" }
if {$skipped} { puts "$skipped figures are on the known-failure list (XFAIL, counted as skipped): the design does not meet them yet" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
