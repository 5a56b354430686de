#!/usr/bin/env tclsh
# The test command (make test, .ci/run): every check counts once, the last line is
# "N passed, N failed, N skipped" (skipped = figures on the known-failure list, each printed with its
# reason at the end; nothing else is skipped). Every run of every step goes into one job queue
# (flow/queue.tcl): the longest expected chain first, FLOW_JOBS at a time, each step starting as soon as what it
# reads is done; a step's section prints when the step has ended. The steps:
#   1. gates: the checker's own judging, every spec row just inside and just past its limits, the worst
#      figure of every row (spec::worst) and of the benches on unequal figures in every order, the
#      planted test bugs of tests/cases/worst; 1b. the job queue's own test (flow/queue_test.tcl); 1c. the
#      test of the check of figures in the documents' text (flow/prose_test.tcl)
#   2. spec-check: spec tsv and the benches' conditions against ../shared/spec/fuse_reader_spec.md
#   3. bad input: unknown kit (nokit), unknown corner, -only typo, floating terminal, unmatched fault
#   4. hand analysis reproduces blocks/ref/ref_sizes.spice (the one source of sizes)
#   5. the sequencer's self-checking Icarus bench
#   6. the short-form checker, a task per block: each judged figure counts; a spec row with no record
#      fails unless it is on tests/cases/known_failures.tsv; a listed figure that passes, or an entry that
#      matches nothing, fails the run
#   7. planted faults (tests/cases/*.fault): each must be caught by the spec row it names. A fault's
#      check runs at tt first and stops at the first figure that catches it (flow::enough); the other
#      short-form corners run only where tt misses
#   8. layout: DRC/LVS of the clean layout, the planted layout bugs (tests/cases/layout/: generator
#      patches, edits of a copy of the generator's or of the schematic netlist) and the gate cases
#      (each check fed a removed or garbled report or input must stop); each planted bug prints as
#      caught or missed
#   9. the equivalence cases: each cheaper method (a bench's <ns>::equiv_cases) against the method it
#      replaced, at one point, within the tolerance written beside it
#  10. the short-form datasheets against the committed ones (every figure at the points both have, the
#      text around the tables), the figures the documents state (tests/cases/stated_figures.tsv) and the
#      figures in the text of the READMEs, about.md files, notes and reports (flow/prose.tcl)
#  11. every figure, block and planted fault against the list of figures not yet met
#  12. the issues' cases (../shared/cases/c-*), each by its check in tests/shared_cases/
# At the end: the per-run time table (build/times/test.tsv: run, CPU-s, wall, start, end) and a summary
# (wall, CPU-s, efficiency, the five longest runs).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]
# the md's blocks and planted faults (speccheck::required), read as spec-check reads them
source [file join [file dirname [info script]] spec_check.tcl]
source [file join [file dirname [info script]] queue.tcl]
source [file join [file dirname [info script]] check.tcl]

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

# A step's output that holds TEST PASS/FAIL lines of its own: count them; it must end with its summary.
proc count_lines {label out code} {
    global passed failed failures
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^TEST (PASS|FAIL)\s+(.*)$} $line -> res what]} {
            incr n
            if {$res eq "PASS"} { incr passed } else { incr failed; lappend failures "$label: $what" }
        }
    }
    if {!$n || ![regexp -line {^\d+ passed, \d+ failed} $out]} { tally 0 "$label ran to its summary (exit $code)" }
}

# A step that is one command (a job of the queue): its task returns {exit-code output}.
proc command_task {name args} {
    queue::task $name "return \[dict get \[flow::run_jobs steps \[list \[list [list $name] [list $args]\]\]\] [list $name]\]" -then step_done
}

# The text a step task printed and its result, for its section.
proc task_out {name} {
    set r [queue::result $name]
    if {[dict get $r status] ne "ok"} { return [list [dict get $r code] [dict get $r out]] }
    return [dict get $r value]
}

if {[catch {spec::read_known} known]} { flow::die $known }
if {[catch {spec::read} rows]} { flow::die $rows }
if {[catch {speccheck::required_default} req]} { flow::die "reading the specification's blocks and planted faults: $req" }
flow::require_kit
set t0 [clock seconds]

# ---- the steps' sections, printed as each step ends --------------------------------------------------
proc step_done {name} {
    global root
    lassign [task_out $name] code out
    switch -- $name {
        gates {
            puts "== 1. gates: the checker against every spec row's limits"
            puts -nonewline $out
            count_lines gates $out $code
        }
        queue {
            puts "== 1b. the job queue's own test (shell jobs: order, side by side, exit, errors, stall, time table)"
            puts -nonewline $out
            count_lines queue $out $code
        }
        prose {
            puts "== 1c. the check of the figures in the documents' text, on documents and records of its own (flow/prose_test.tcl)"
            puts -nonewline $out
            count_lines prose $out $code
        }
        spec-check {
            puts "== 2. spec-check: spec tsv and bench conditions against ../shared/spec/fuse_reader_spec.md"
            puts -nonewline $out
            count_lines spec-check $out $code
        }
        badinput {
            puts "== 3. bad input"
            puts -nonewline $out
            count_lines "bad input" $out $code
        }
        hand {
            puts "== 4. hand analysis"
            puts -nonewline $out
            tally [expr {$code == 0 && [string match "*is up to date*" $out]}] "hand analysis reproduces ref_sizes.spice"
        }
        seq {
            puts "== 5. sequencer (Icarus)"
            puts -nonewline $out
            set ok [regexp -line {^(\d+) passed, (\d+) failed$} [string trim $out] -> p f]
            tally [expr {$code == 0 && $ok && $p > 0 && $f == 0}] "sequencer bench ([expr {$ok ? "$p passed, $f failed" : "no summary"}])"
        }
    }
    flush stdout
}

command_task gates tclsh [file join $root flow gates.tcl]
command_task queue tclsh [file join $root flow queue_test.tcl]
command_task prose tclsh [file join $root flow prose_test.tcl]
command_task spec-check tclsh [file join $root flow spec_check_test.tcl]
command_task badinput tclsh [file join $root flow badinput_test.tcl]
command_task hand python3 [file join $root blocks ref hand ref_hand.py] --check
command_task seq tclsh [file join $root blocks seq run_tb.tcl]

# ---- 6. the short-form checker ----------------------------------------------------------------------
set tsv [file join $flow::build results short.tsv]
set dumpdir [file join $flow::build results dump]
file delete -force $tsv $dumpdir
set lines {}
set short_tasks [check::tasks short short {} "" {} $dumpdir {} {} hand]
proc short_done {name} {
    global short_tasks tsv lines
    puts "== 6. checker, short form"
    lassign [check::gather $short_tasks] recs hits errors
    foreach n $short_tasks { puts -nonewline [regsub -all -line {^\[\d+/\d+\].*\n} [dict get [queue::result $n] out] ""] }
    if {[llength $errors]} {
        foreach e $errors { puts "error: $e" }
        tally 0 "checker ran to its summary"
    } else {
        check::report $recs short {} $tsv
        set lines [flow::read_records $tsv]
    }
    flush stdout
}
queue::task short {return {}} -after $short_tasks -then short_done

# ---- 7. planted faults ------------------------------------------------------------------------------
# planted faults of the specification: "kind block" -> list of caught|missed (every fault file tagged
# "# planted: kind block" must be caught)
set planted {}
proc planted_tags {path} {
    return [lmap {- k b} [regexp -all -line -inline {^#\s*planted:\s*(\S+)\s+(\S+)\s*$} [flow::read_file $path]] { list $k $b }]
}
# the short form's MOS corners, tt first: a fault's check runs at the first, the others where it misses
set short_corners {}
foreach cd [flow::conditions short] { if {[lindex $cd 0] ni $short_corners} { lappend short_corners [lindex $cd 0] } }
set short_corners [concat [lsearch -all -inline $short_corners tt] [lsearch -all -inline -not $short_corners tt]]
# One round of a fault's check: the next corner (tt first), or every corner left after it.
proc fault_round {name} {
    global fault_state
    set st [dict get $fault_state $name]
    set corners [dict get $st corners]
    set round [dict get $st round]
    set cs [expr {$round == 0 ? [lrange $corners 0 0] : [lrange $corners 1 end]}]
    dict set fault_state $name round [incr round]
    dict set fault_state $name ran $cs
    set tag fault_${name}_$round
    set ts [check::tasks $tag short [dict get $st ids] [dict get $st file] $cs "" [dict get $st ids]]
    dict set fault_state $name tasks $ts
    queue::task $tag {return {}} -after $ts -then [list fault_done $name]
}

proc fault_done {name -} {
    global fault_state known root
    set st [dict get $fault_state $name]
    set ids [dict get $st ids]
    lassign [check::gather [dict get $st tasks]] recs hits errors
    dict set fault_state $name hits [expr {[dict get $fault_state $name hits] + $hits}]
    set caught {}
    set out ""
    if {![llength $errors]} {
        if {[catch {spec::read} rows]} { flow::die $rows }
        foreach l [spec::judge_records $rows $recs $ids] {
            lassign $l id chk cond value unit lim paper res
            # caught: a measured figure of a named row fails that is not already a known failure (a row
            # left without a record, or a figure the clean design fails too, proves nothing about the fault)
            if {$res eq "FAIL" && ![spec::unmeasured $value] && [spec::known_index $known $id $chk $cond] < 0} {
                lappend caught "$id $chk $cond = [flow::fmt $value] $unit"
            }
        }
    }
    set more [expr {![llength $caught] && ![llength $errors] && [dict get $st round] == 1 && [llength [dict get $st corners]] > 1}]
    puts "== 7. planted fault [file tail [dict get $st file]], corners [join [dict get $st ran] ,][expr {$more ? " (missed there: the other corners follow)" : " (a block's benches stop at the first figure that catches it: rows after it print as missing)"}]"
    foreach e $errors { puts "error: $e" }
    if {![llength $errors]} {
        check::report $recs short $ids [file join $flow::build results fault_${name}_[dict get $st round].tsv] $name
    }
    flush stdout
    dict set fault_state $name caught $caught
    dict set fault_state $name errors [concat [dict get $fault_state $name errors] $errors]
    if {$more} { fault_round $name; return }
    fault_verdict $name
}

proc fault_verdict {name} {
    global fault_state planted
    set st [dict get $fault_state $name]
    set caught [dict get $st caught]
    set f [dict get $st file]
    set ids [dict get $st ids]
    if {![dict get $st hits] && ![llength [dict get $st errors]]} {
        tally 0 "planted fault [file tail $f]: matched no instance in any netlist of its check"
    }
    tally [llength $caught] "planted fault [file tail $f] caught by [join $ids {, }][expr {[llength $caught] ? " ([lindex $caught 0]; corners [join [dict get $st ran] ,])" : ": no figure of those rows failed"}]"
    foreach tag [planted_tags $f] { dict lappend planted $tag [expr {[llength $caught] ? "caught" : "missed"}] }
    flush stdout
}

set fault_state {}
foreach f [lsort [glob -nocomplain [file join $root tests cases *.fault]]] {
    set name [file rootname [file tail $f]]
    set text [flow::read_file $f]
    # the fault file names the spec rows that must catch it: "# caught-by: ID ID"
    if {![regexp -line {^# caught-by: (.*)$} $text -> ids]} {
        tally 0 "[file tail $f] names no caught-by row"
        continue
    }
    # "# corners: C,C" keeps only the short-form points of those MOS corners
    set corners $short_corners
    if {[regexp -line {^# corners:(.*)$} $text -> cs]} {
        if {![regexp {^\s*([a-z]+(?:,[a-z]+)*)\s*$} $cs -> cs]} { flow::die "[file tail $f]: '# corners:$cs' must name MOS corners separated by commas (for example: # corners: tt)" }
        set corners [lmap c $short_corners { if {$c ni [split $cs ,]} continue; set c }]
    }
    # a fault that matches no instance stops the run here, before any bench
    flow::fault_precheck $f [flow::block_schematics]
    dict set fault_state $name [dict create file $f ids $ids corners $corners round 0 caught {} hits 0 errors {}]
    fault_round $name
}


# ---- 8. layout ----------------------------------------------------------------------------------------
proc layout_done {name} {
    global planted
    puts "== 8. layout: DRC and LVS of the clean layout, the planted layout bugs and the gate cases"
    set r [queue::result $name]
    set out [regsub -all -line {^\[\d+/\d+\].*\n} [dict get $r out] ""]
    puts -nonewline $out
    count_lines layout $out [dict get $r code]
    foreach {- k b res} [regexp -all -line -inline {^FAULT (\S+) (\S+) (caught|missed) } $out] { dict lappend planted [list $k $b] $res }
    flush stdout
}
# the clean layout, its DRC and LVS reports: those the short form's layout task made (its build folder),
# read again by the same readers; where that task stopped, the layout test makes its own
queue::task layout "source [list [file join $root flow layout.tcl]]
set r \[queue_await short:lay\]
set from [list [file join $flow::build short lay]]
return \[lay::test \[expr {\[dict get \$r status\] eq {ok} ? \$from : {}}\]\]" -build [file join $flow::build layout] -then layout_done

# ---- 9. equivalence cases -----------------------------------------------------------------------------
# Each block whose bench offers equivalence cases (<ns>::equiv_cases) runs them after its short-form task,
# with that task's records (a case may take its new method's figure from them).
# The cases every run must hold: one per cheaper method in use (a case that disappears from its bench
# fails here, never passes unseen).
set equiv_required {
    fsense {fs_search_pvt fs_search_mm_mlow fs_search_mm_mhigh}
    lay    {pex_klu_tstart_zero pex_klu_tstart_allhigh}
    top    {top_2phase_read top_2phase_time top_2phase_epb top_2phase_subiq}
}
check::equiv_tasks short test equiv_done
proc equiv_done {name} {
    global equiv_required
    set blk [lindex [split $name :] end]
    set v [check::equiv_verdicts $name]
    set want [expr {[dict exists $equiv_required $blk] ? [dict get $equiv_required $blk] : {}}]
    if {![llength $v] && ![llength $want]} return
    puts "== 9. equivalence cases of $blk"
    foreach l $v { tally {*}$l }
    set r [queue::result $name]
    if {[dict get $r status] eq "ok"} {
        set got [lmap c [dict get $r value] { dict get $c name }]
        foreach w $want { if {$w ni $got} { tally 0 "equivalence case $w of $blk: not among the cases its bench ran ([join $got {, }])" } }
    }
    flush stdout
}

# ---- 10. datasheets -----------------------------------------------------------------------------------
queue::task datasheets "if {!\[file exists [list $tsv]\]} { return {1 {no records of the short form to write the datasheets from}} }
return \[dict get \[flow::run_jobs steps \[list \[list datasheets \[list tclsh [list [file join $root flow characterize.tcl]] -from [list $tsv] -outdir [list [file join $flow::build datasheets]] -compare\]\]\]\] datasheets\]" -after short -then datasheets_done
proc datasheets_done {name} {
    puts "== 10. datasheets: the short form's against the committed ones, and the stated figures"
    lassign [task_out $name] code out
    puts -nonewline $out
    count_lines datasheets $out $code
    flush stdout
}

# ---- 12. the issues' cases ------------------------------------------------------------------------------
# Every case of ../shared/cases (c-*: the independent check that an issue names) has its check in
# tests/shared_cases/<case>.tcl, run as one job in a build folder of its own: tclsh SCRIPT -case DIR
# -build DIR (and -run DIR, this run's build folder, for a check with a line "# after: STEP": it waits
# for that step and reads what it made). It prints TEST PASS/FAIL lines and ends with "N passed, N
# failed". A case without its check fails; so does a case folder that cannot be found (the test runs
# beside shared/).
set cases_dir [file normalize [file join $root .. shared cases]]
if {![file isdirectory $cases_dir]} {
    tally 0 "the issues' cases: no folder $cases_dir (the project runs beside shared/)"
} else {
    set case_dirs [lsort [glob -nocomplain -types d -directory $cases_dir c-*]]
    if {![llength $case_dirs]} { tally 0 "the issues' cases: $cases_dir holds no case (c-*)" }
    foreach d $case_dirs {
        set c [file tail $d]
        set script [file join $root tests shared_cases $c.tcl]
        if {![file exists $script]} { tally 0 "case $c: no check tests/shared_cases/$c.tcl"; continue }
        set cb [file join $flow::build cases $c]
        # a check that reads what a step of this run made says so with a line "# after: STEP ...": it
        # starts after those steps and gets -run (this run's build folder)
        set after {}
        foreach {- a} [regexp -all -line -inline {^#\s*after:\s*(.+?)\s*$} [flow::read_file $script]] { lappend after {*}$a }
        set runarg [expr {[llength $after] ? [list -run $flow::build] : {}}]
        queue::task case:$c "file delete -force [list $cb]; file mkdir [list $cb]
return \[dict get \[flow::run_jobs cases \[list \[list [list $c] \[list tclsh [list $script] -case [list $d] -build [list $cb] $runarg\]\]\]\] [list $c]\]" -after $after -then case_done
    }
}
proc case_done {name} {
    set c [string range $name 5 end]
    puts "== 12. case $c (../shared/cases/$c)"
    lassign [task_out $name] code out
    puts -nonewline $out
    count_lines "case $c" $out $code
    flush stdout
}

queue::run
lassign [queue::summary [file join $flow::build times test.tsv]] run_wall run_cpu run_eff run_text

puts "== 11. every figure, block and planted fault against the list of figures not yet met"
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
    # the worst covered figure (spec::worst, tested by make gates): the lines of one entry share its
    # row (a planted fault's have none)
    set ls [lmap h $covered { lindex $h 0 }]
    set w [spec::worst [spec::row_of $rows [lindex $ls 0 0] [lindex $ls 0 1]] $ls]
    set worst [expr {[spec::unmeasured [lindex $w 3]] ? [lindex $w 3] : "[string trim "[flow::fmt [lindex $w 3]] [lindex $w 4]"] at [lindex $w 2]"}]
    set state [expr {$xp ? "XPASS at $xp point(s): FAIL" : [spec::unmeasured [lindex $covered 0 0 3]] ? "XFAIL: not built" : "XFAIL at $xf point(s)"}]
    return [list $state $worst]
}

puts "== done in [expr {[clock seconds] - $t0}] s"
puts $run_text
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
