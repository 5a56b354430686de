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
#   8. layout: DRC/LVS of the clean layout, the planted layout bugs (tests/cases/layout/: generator
#      patches, edits of a copy of the generator's or of the schematic netlist) and the gate cases
#      (each check fed a removed or garbled report or input must stop), side by side; each planted
#      bug prints as caught or missed

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]
# the md's blocks and planted faults (speccheck::required), read as spec-check reads them
source [file join [file dirname [info script]] spec_check.tcl]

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
# Returns its output.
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
    return $out
}

if {[catch {spec::read_known} known]} { flow::die $known }
if {[catch {spec::read} rows]} { flow::die $rows }
if {[catch {speccheck::required_default} req]} { flow::die "reading the specification's blocks and planted faults: $req" }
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
# (-dump: the curves and MC samples, for redrawing the plots from this run: characterize.tcl -dump)
file delete -force [file join $flow::build results dump]
lassign [run tclsh [file join $root flow check.tcl] -form short -out $tsv -dump [file join $flow::build results dump]] code out
set lines {}
if {![file exists $tsv] || ![regexp -line {^\d+ passed, \d+ failed$} $out]} {
    tally 0 "checker ran to its summary"
} else {
    set lines [flow::read_records $tsv]
}

# planted faults of the specification: "kind block" -> list of caught|missed (every fault file tagged
# "# planted: kind block" must be caught)
set planted {}
proc planted_tags {path} {
    return [lmap {- k b} [regexp -all -line -inline {^#\s*planted:\s*(\S+)\s+(\S+)\s*$} [flow::read_file $path]] { list $k $b }]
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
    # "# corners: C,C" runs only the short-form points of those MOS corners (a fault that any one point
    # shows is not run three times)
    set corners {}
    if {[regexp -line {^# corners:(.*)$} [flow::read_file $f] -> cs]} {
        if {![regexp {^\s*([a-z]+(?:,[a-z]+)*)\s*$} $cs -> cs]} { flow::die "[file tail $f]: '# corners:$cs' must name MOS corners separated by commas (for example: # corners: tt)" }
        set corners [list -corners $cs]
    }
    lassign [run tclsh [file join $root flow check.tcl] -form short -fault $f -only [join $ids ,] {*}$corners -out $ftsv] code out
    # caught: a measured figure of a named row fails that is not already a known failure (a row left
    # without a record, or a figure the clean design fails too, proves nothing about the fault)
    set caught {}
    if {[file exists $ftsv]} {
        foreach l [flow::read_records $ftsv] {
            lassign $l id chk cond value unit lim paper res
            if {$id in $ids && $res eq "FAIL" && ![spec::unmeasured $value] && [spec::known_index $known $id $chk $cond] < 0} {
                lappend caught "$id $chk $cond = [flow::fmt $value] $unit"
            }
        }
    }
    tally [llength $caught] "planted fault [file tail $f] caught by [join $ids {, }][expr {[llength $caught] ? " ([lindex $caught 0])" : ": no figure of those rows failed"}]"
    foreach tag [planted_tags $f] { dict lappend planted $tag [expr {[llength $caught] ? "caught" : "missed"}] }
}

puts "== 8. layout: DRC and LVS of the clean layout, the planted layout bugs and the gate cases"
set out [substep layout tclsh [file join $root flow layout.tcl] test]
foreach {- k b r} [regexp -all -line -inline {^FAULT (\S+) (\S+) (caught|missed) } $out] { dict lappend planted [list $k $b] $r }

puts "== 9. datasheets: the short form's against the committed ones"
if {[file exists $tsv]} {
    substep datasheets tclsh [file join $root flow characterize.tcl] -from $tsv -outdir [file join $flow::build datasheets] -compare
} else {
    tally 0 "datasheets: no records of the short form to write them from"
}

puts "== 10. every figure, block and planted fault against the list of figures not yet met"
set flines {}
dict for {tag rs} $planted {
    lassign $tag k b
    set ok [expr {"missed" ni $rs}]
    lappend flines [spec::fault_line $k $b $ok "[llength $rs] fault file(s) planted, [llength [lsearch -all $rs caught]] caught"]
}
set all [concat $lines $flines]
set held [spec::verdict $rows $all $req $known]
foreach h [dict get $held lines] {
    lassign $h l verdict why
    lassign $l id chk cond value unit lim paper res
    set what "$id $chk $cond = [flow::fmt $value] $unit (limit $lim)"
    if {$id eq "FAULT"} { set what "planted fault $chk of block $cond: $value" }
    switch -- $verdict {
        info  {}
        PASS  { tally 1 $what }
        FAIL  { tally 0 "$what[expr {[spec::unmeasured $value] ? ": no record, and not on the known-failure list" : ""}]" }
        XPASS { tally 0 "$what: on the known-failure list but passes (XPASS): update tests/cases/known_failures.tsv" }
        XFAIL { incr skipped; puts "TEST XFAIL $what: known failure: $why" }
    }
}
# entries that match nothing, misfits, out-of-reach entries without their analysis and attempts
foreach p [dict get $held problems] { tally 0 $p }

# The list's own test: every entry and every row's records carry weight. Removing one entry, or all the
# records of one row (or one planted fault), must add a failure to the verdict.
set base [llength [dict get $held failures]]
set weightless {}
for {set i 0} {$i < [llength $known]} {incr i} {
    set v [spec::verdict $rows $all $req [lreplace $known $i $i]]
    if {[llength [dict get $v failures]] <= $base} { lappend weightless "entry [join [lrange [lindex $known $i] 0 2] { }]" }
}
set groups {}
foreach l $all {
    if {[lindex $l 7] eq "info" || [spec::unmeasured [lindex $l 3]]} continue
    dict set groups [list [lindex $l 0] [lindex $l 1]] 1
}
foreach g [dict keys $groups] {
    set less [lmap l $all { if {[lrange $l 0 1] eq $g} continue; set l }]
    set v [spec::verdict $rows $less $req $known]
    if {[llength [dict get $v failures]] <= $base} { lappend weightless "records of [join $g { }]" }
}
tally [expr {![llength $weightless]}] "the list's own test: removing any of its [llength $known] entries, or the records of any of [dict size $groups] rows and planted faults, fails the verdict[expr {[llength $weightless] ? ": not for [join $weightless {; }]" : ""}]"

# Each entry with its state in this run and this run's worst figure it covers
proc entry_state {held known rows i} {
    set covered {}
    foreach h [dict get $held lines] {
        lassign $h l verdict
        if {$verdict ni {XFAIL XPASS} || [spec::known_index $known {*}[lrange $l 0 2]] != $i} continue
        lappend covered $h
    }
    if {![llength $covered]} { return [list "matches nothing: FAIL" ""] }
    set xf [llength [lsearch -all -index 1 $covered XFAIL]]
    set xp [llength [lsearch -all -index 1 $covered XPASS]]
    set worst ""
    set wm Inf
    foreach h $covered {
        set l [lindex $h 0]
        if {[spec::unmeasured [lindex $l 3]]} { set worst "[lindex $l 3]"; break }
        set s [spec::row_of $rows [lindex $l 0] [lindex $l 1]]
        set m [expr {$s eq "" ? -1 : [spec::margin [dict get $s op] [dict get $s limit] [lindex $l 3]]}]
        if {$worst eq "" || $m < $wm} { set wm $m; set worst "[string trim "[flow::fmt [lindex $l 3]] [lindex $l 4]"] at [lindex $l 2]" }
    }
    set state [expr {$xp ? "XPASS at $xp point(s): FAIL" : [spec::unmeasured [lindex $covered 0 0 3]] ? "XFAIL: not built" : "XFAIL at $xf point(s)"}]
    return [list $state $worst]
}

puts "== done in [expr {[clock seconds] - $t0}] s"
set open {}
set reach {}
set i 0
foreach k $known {
    if {[spec::known_reach $k] eq ""} { lappend open $i } else { lappend reach $i }
    incr i
}
foreach {title idx} [list "figures not yet met (tests/cases/known_failures.tsv): [llength $open] entries" $open \
                         "rows out of reach, unmet (analysis and three design attempts recorded): [llength $reach] entries" $reach] {
    if {![llength $idx] && [string match "rows out*" $title]} continue
    puts "== $title"
    foreach i $idx {
        set k [lindex $known $i]
        lassign $k id chk cond best rf why
        lassign [entry_state $held $known $rows $i] state worst
        puts [format "  %-11s %-8s %-22s %-24s this run: %s" $id $chk $cond $state [expr {$worst eq "" ? "-" : $worst}]]
        puts "      best: $best"
        if {$rf ne "-"} { puts "      out of reach: $rf" }
        puts "      why:  $why"
    }
}
if {$failed} { puts "failed: [join $failures {; }]" }
if {$skipped} { puts "$skipped figures are on the known-failure list (XFAIL, counted as skipped): the design does not meet them yet" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
