#!/usr/bin/env tclsh
# The test command (make test, .ci/run): every check counts once, the last line is
# "N passed, N failed". Steps:
#   1. hand analysis reproduces blocks/ref/ref_sizes.spice (the one source of sizes)
#   2. the sequencer's self-checking Icarus bench; 2b. bad input (flow/badinput_test.tcl)
#   3. the short-form checker (each spec line it judges counts)
#   4. planted faults (tests/cases/*.fault): each must be caught by the spec row it names
#   5. layout: DRC/LVS of the clean layout and the planted layout faults (tests/cases/layout/*.fault)

source [file join [file dirname [info script]] common.tcl]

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

# Spec points known to fail, each with its reason (tests/cases/known_failures.tsv). They print as
# XFAIL and count as skipped; one that passes prints XPASS and fails the run, so the list stays true.
set known {}
set kf [file join $root tests cases known_failures.tsv]
if {[file exists $kf]} {
    foreach line [split [flow::read_file $kf] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [split $line \t]
    }
}
proc known_failure {id chk cond} {
    foreach k $::known {
        lassign $k kid kchk kcond reason
        if {$kid eq $id && $kchk eq $chk && [string match $kcond $cond]} { return $reason }
    }
    return ""
}

# Run a command, echo its output, return {exit-code output}.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    puts $out
    return [list $code $out]
}

flow::require_kit
set t0 [clock seconds]

puts "== 1. hand analysis"
lassign [run python3 [file join $root blocks ref hand ref_hand.py] --check] code out
tally [expr {$code == 0 && [string match "*is up to date*" $out]}] "hand analysis reproduces ref_sizes.spice"

puts "== 2. sequencer (Icarus)"
lassign [run tclsh [file join $root blocks seq run_tb.tcl]] code out
set ok [regexp -line {^(\d+) passed, (\d+) failed$} [string trim $out] -> p f]
tally [expr {$code == 0 && $ok && $p > 0 && $f == 0}] "sequencer bench ([expr {$ok ? "$p passed, $f failed" : "no summary"}])"

puts "== 2b. bad input (flow/badinput_test.tcl: each case must stop with exit 2 and its message)"
lassign [run tclsh [file join $root flow badinput_test.tcl]] code out
set n 0
foreach line [split $out \n] {
    if {[regexp {^TEST (PASS|FAIL)\s+(.*)$} $line -> res what]} {
        # run already echoed the line; count it here
        incr n
        if {$res eq "PASS"} { incr passed } else { incr failed; lappend failures "bad input: $what" }
    }
}
if {!$n || ![regexp -line {^\d+ passed, \d+ failed$} $out]} { tally 0 "bad-input test ran to its summary" }

puts "== 3. checker, short form"
set tsv [file join $flow::build results short.tsv]
file delete -force $tsv
lassign [run tclsh [file join $root flow check.tcl] -form short -out $tsv] code out
if {![file exists $tsv] || ![regexp -line {^\d+ passed, \d+ failed$} $out]} {
    tally 0 "checker ran to its summary"
} else {
    foreach line [split [string trim [flow::read_file $tsv]] \n] {
        lassign [split $line \t] id chk cond value unit lim paper res
        # supporting figures with no spec row are reported, not judged
        if {$res eq "info"} continue
        set what "$id $chk $cond = [flow::fmt $value] $unit (limit $lim)"
        set why [known_failure $id $chk $cond]
        if {$why ne ""} {
            if {$res eq "PASS"} {
                tally 0 "$what: listed as a known failure but passes (XPASS): update tests/cases/known_failures.tsv"
            } else {
                incr skipped
                puts "TEST XFAIL $what: known failure: $why"
            }
            continue
        }
        tally [expr {$res eq "PASS"}] $what
    }
}

puts "== 4. planted faults"
foreach f [lsort [glob -nocomplain [file join $root tests cases *.fault]]] {
    # the fault file names the spec rows that must catch it: "# caught-by: ID ID"
    if {![regexp -line {^# caught-by: (.*)$} [flow::read_file $f] -> ids]} {
        tally 0 "[file tail $f] names no caught-by row"
        continue
    }
    lassign [run tclsh [file join $root flow check.tcl] -form short -fault $f -only [join $ids ,]] code out
    set caught 0
    foreach line [split $out \n] {
        foreach id $ids {
            if {[string match "$id *FAIL*" $line]} { set caught 1 }
        }
    }
    tally $caught "planted fault [file tail $f] caught by [join $ids {, }]"
}

puts "== 5. layout: DRC and LVS of the clean layout and of the planted layout faults"
lassign [run tclsh [file join $root flow layout.tcl] test] code out
set n 0
foreach line [split $out \n] {
    if {[regexp {^TEST (PASS|FAIL)\s+(.*)$} $line -> res what]} {
        # run already echoed the line; count it here
        incr n
        if {$res eq "PASS"} { incr passed } else { incr failed; lappend failures "layout: $what" }
    }
}
if {!$n || ![regexp -line {^\d+ passed, \d+ failed$} $out]} { tally 0 "layout test ran to its summary" }

puts "== done in [expr {[clock seconds] - $t0}] s"
if {$failed} { puts "failed: [join $failures {; }]" }
if {$skipped} { puts "$skipped known failures (XFAIL) are spec points this design does not meet yet; see tests/cases/known_failures.tsv" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
