#!/usr/bin/env tclsh
# Test of the job queue (flow/queue.tcl) on small shell jobs: no simulator runs. Prints "TEST PASS/FAIL"
# lines and "N passed, N failed"; exit 1 on a failure.
#   - the longest expected job starts first; a job with a long expected chain of its task after it goes
#     before a longer one without; two jobs run at once with FLOW_JOBS 2 (each waits for
#     the other to have started: a queue that ran them one at a time would wait out the 20 s guard)
#   - a task started -after another starts after its end; queue_await returns the awaited task's value
#   - exit N inside a task ends that task (status exit, code N) through a catch; an error ends it
#     (status error); the other tasks run on
#   - a job's exit code and output reach the task; a job that cannot start reads as a failure, never 0
#   - a task waiting for a task that never ends stops the queue with "stalled", never hangs
#   - the time table holds each run with its CPU seconds (a busy job > 0), and the summary's figures
#   - the equivalence cases' verdicts (check::equiv_verdicts) just inside and past their tolerances

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] queue.tcl]

set pass 0
set fail 0
proc tally {ok what} {
    global pass fail
    if {$ok} { incr pass; puts "TEST PASS  $what" } else { incr fail; puts "TEST FAIL  $what" }
}

set dir [file join $flow::build queue_test]
file delete -force $dir
file mkdir $dir
set flow::build $dir
set flow::jobs 2
set log [file join $dir order.log]

# the expected costs of this test's jobs (a run not listed counts as queue::default_cost)
set queue::costs [dict create t/short 1 t/long 100 t/mid 50 v/first 1 v/late 5]
# task h's chain: 200 s expected after its first batch, so its first (1 s) run goes before i's 5 s run
set queue::chains [dict create h 201]
proc queue::load_costs {} {}

# one at a time: the order in which the queue starts them
set flow::jobs 1
queue::task o "return \[flow::run_jobs t \[list \[list short \[list sh -c {echo short >> $log}\]\] \[list long \[list sh -c {echo long >> $log}\]\] \[list mid \[list sh -c {echo mid >> $log}\]\]\]\]"
queue::task h "flow::run_jobs v \[list \[list first \[list sh -c {echo first >> $dir/chain.log}\]\]\]\nflow::run_jobs v \[list \[list second \[list true\]\]\]" -after o
queue::task i "flow::run_jobs v \[list \[list late \[list sh -c {echo late >> $dir/chain.log}\]\]\]" -after o
queue::run
set flow::jobs 2
# two jobs that each wait (up to 20 s) for the other's mark: they end at once only when run side by side
set both {for i in $(seq 200); do [ -e "$2" ] && break; sleep 0.1; done; [ -e "$2" ]}
queue::task a "
    set r \[flow::run_jobs w \[list \[list long \[list sh -c {touch $dir/long.mark; $both} sh $dir/long.mark $dir/mid.mark\]\] \[list mid \[list sh -c {touch $dir/mid.mark; $both} sh $dir/mid.mark $dir/long.mark\]\]\]\]
    return \$r
"
queue::task b {
    set r [flow::run_jobs u [list [list busy [list sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done}]] [list bad [list sh -c {echo out; exit 3}]] [list nocmd [list /nonexistent/tool]]]]
    return $r
}
queue::task c {return [queue_await a]} -after b
queue::task d {catch {exit 4}; return reached}
queue::task e {error "deliberate error"}
queue::task f {return [queue_await g]}
queue::task g {return [queue_await f]}
queue::run

set order [split [string trim [flow::read_file $log]] \n]
tally [expr {$order eq {long mid short}}] "longest expected job first, one at a time (order: [join $order {, }])"
set chain [split [string trim [flow::read_file [file join $dir chain.log]]] \n]
tally [expr {[lindex $chain 0] eq "first"}] "a run with a long chain after it goes before a longer run without (order: [join $chain {, }])"
set ra [queue::result a]
set ok [expr {[dict get $ra status] eq "ok" && [lindex [dict get $ra value long] 0] == 0 && [lindex [dict get $ra value mid] 0] == 0}]
tally $ok "two jobs side by side with FLOW_JOBS 2 (each saw the other's mark)"
set rb [dict get [queue::result b] value]
tally [expr {[lindex [dict get $rb bad] 0] == 3 && [string trim [lindex [dict get $rb bad] 1]] eq "out"}] "a job's exit code and output reach its task (got [dict get $rb bad])"
tally [expr {[lindex [dict get $rb nocmd] 0] != 0}] "a job that cannot start reads as a failure (exit [lindex [dict get $rb nocmd] 0])"
set rc [queue::result c]
tally [expr {[dict get $rc status] eq "ok" && [dict get $rc value status] eq "ok" && [dict exists $rc value value long]}] "-after and queue_await: the awaited task's result"
set rd [queue::result d]
tally [expr {[dict get $rd status] eq "exit" && [dict get $rd code] == 4}] "exit 4 inside a catch ends the task (status [dict get $rd status], code [dict get $rd code])"
set re [queue::result e]
tally [expr {[dict get $re status] eq "error" && [string match "*deliberate error*" [dict get $re out]]}] "an error ends its task (status [dict get $re status])"
set rf [queue::result f]
tally [expr {[dict get $rf status] eq "error" && [string match "*stalled*" [dict get $rf out]]}] "two tasks waiting for each other stop with 'stalled' (status [dict get $rf status])"
# the equivalence cases' verdicts (check::equiv_verdicts): just inside and just past each kind of
# tolerance, either sign, and results that must never pass
source [file join [file dirname [info script]] check.tcl]
set base {name c what w id X cond p unit u}
set vcases [list \
    [dict merge $base {old 100.0 new 100.09999 tol 1e-3 kind rel}] 1 \
    [dict merge $base {old 100.0 new 100.10001 tol 1e-3 kind rel}] 0 \
    [dict merge $base {old -100.0 new -99.90001 tol 1e-3 kind rel}] 1 \
    [dict merge $base {old -100.0 new -99.89999 tol 1e-3 kind rel}] 0 \
    [dict merge $base {old 1.0 new 1.0049999 tol 0.005 kind abs}] 1 \
    [dict merge $base {old 1.0 new 0.9949999 tol 0.005 kind abs}] 0 \
    [dict merge $base {old 1.0 new 1.0 tol 0 kind abs}] 1 \
    [dict merge $base {old 1.0 new fail tol 1 kind abs}] 0 \
    [dict merge $base {old NaN new NaN tol 1 kind abs}] 0 \
    [dict merge $base {old 1.0 new 1.0 tol 1 kind other}] 0 \
    [dict remove [dict merge $base {old 1.0 new 1.0 tol 1 kind abs}] tol] 0]
set cl {}
foreach {c want} $vcases { lappend cl $c }
queue::task equiv_x:t "return [list $cl]"
queue::task equiv_x:u {exit 2}
queue::run
set got [lmap l [check::equiv_verdicts equiv_x:t] { lindex $l 0 }]
set want [lmap {c w} $vcases { set w }]
tally [expr {$got eq $want}] "equivalence verdicts just inside/past rel and abs tolerances, either sign, non-numeric, NaN, unknown kind, no tolerance (got $got, want $want)"
set u [check::equiv_verdicts equiv_x:u]
tally [expr {[llength $u] == 1 && [lindex $u 0 0] == 0}] "equivalence cases whose task stopped fail ([lindex $u 0 1])"

lassign [queue::summary [file join $dir times.tsv]] wall cpu eff text
set rows [lsearch -all -inline -not [split [string trim [flow::read_file [file join $dir times.tsv]]] \n] #*]
set busy [lsearch -inline -regexp $rows {\tbusy\t}]
tally [expr {[llength $rows] == 11 && $busy ne "" && [lindex [split $busy \t] 3] > 0}] "time table: 11 runs, the busy one with CPU > 0 ([string map {\t " "} $busy])"
tally [expr {$wall > 0 && $cpu > 0 && $eff > 0 && [string match "runs: 11, wall *" $text]}] "summary: [lindex [split $text \n] 0]"
# the five longest runs: the largest CPU first, whatever order the runs ended in (both orders of the rows)
set firsts {}
foreach rows_in [list $queue::rows [lreverse $queue::rows]] {
    set queue::rows $rows_in
    lassign [queue::summary [file join $dir times_order.tsv]] - - - t
    lappend firsts [lindex [lsearch -all -inline [split $t \n] "*CPU-s * s wall *"] 0]
}
set top [lindex [lsort -real -decreasing -index 3 $queue::rows] 0]
tally [expr {[llength [lsearch -all $firsts "*[lindex $top 1]/[lindex $top 2] *"]] == 2 && [llength [lsearch -all [split $t \n] "*CPU-s * s wall *"]] == 5}] "the five longest runs, the largest CPU first in either order of the rows ([lindex $top 1]/[lindex $top 2])"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
