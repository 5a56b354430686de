# One job queue for every run of a command (the test command, the checker, the main job).
#
# A task is a piece of Tcl (a block's benches, a planted fault's check, a test step) that runs in an
# interpreter of its own, inside a coroutine. Whenever it runs tools (flow::run_jobs, and so
# flow::run_parallel), its jobs go into the one queue and the task waits; the queue
# starts the job of the highest priority first (below), flow::jobs (FLOW_JOBS) at a time, each in its own
# run folder.
# A task may wait for another task (queue::task -after, or queue_await from inside): nothing else waits.
#
#   queue::task NAME SCRIPT ?-after {NAMES}? ?-build DIR? ?-setup SCRIPT? ?-then CMD?
#                                     (-then: a command of the caller's, called with NAME when the task has
#                                     ended; it may add tasks)
#   queue::run                        run every task to its end; returns when all have ended
#   queue::result NAME                dict {status ok|exit|error, code, value, out}
#   queue::summary PATH               the per-run time table (TSV) and the summary lines
#
# Inside a task: flow::run_jobs submits and waits; queue_await NAME waits for a task and returns its
# result dict; puts to stdout is captured (queue::result out); lines to stderr print at once, prefixed with
# the task's name, and are captured too; exit N ends the task (status exit, code N), whatever catches
# stand between (interp cancel -unwind).
#
# Order of the queue (never a verdict): each waiting run's priority is its expected CPU seconds plus what
# is expected to follow it: the rest of its task's chain (the task waits for each of its batches of runs
# in turn) after this batch, and the chains of the tasks that wait for its task (-after, queue_await).
# The expectations come from flow/run_costs.tsv (queue::costs writes it from an earlier run's time
# table): "run group/name CPU-s" and "task NAME chain-s" (the sum over the task's batches of the
# longest run of each); a run not in it counts as queue::default_cost, a task as none.

# (sourced once: a second source, by check.tcl after the test command's, would clear the queue)
if {[namespace exists ::queue] && [info exists ::queue::tasks]} { return }

namespace eval queue {
    variable tasks {}       ;# name -> dict {script after build setup state interp coro}
    variable order {}       ;# task names in the order given
    variable results {}     ;# name -> dict {status code value}
    variable text {}        ;# name -> what the task printed (stdout and stderr)
    variable pending {}     ;# jobs waiting: list of {seq cost task label name cmd dir batch}
    variable running {}     ;# fh -> dict {task label name start tfile batch}
    variable outs {}        ;# fh -> collected output
    variable waits {}       ;# task -> dict {coro n res names bmax}: its batch of jobs under way
    variable ready {}       ;# list of {task coro value}: tasks to resume
    variable awaiters {}    ;# awaited task -> list of {task coro}
    variable seq 0
    variable done 0
    variable submitted 0
    variable tick 0
    variable rows {}        ;# time table rows: task label name cpu wall start end code batch
    variable t0 ""
    variable costs {}       ;# group/name -> expected CPU-s
    variable chains {}      ;# task -> expected chain (s)
    variable used {}        ;# task -> the expected chain of its ended batches
    variable batch {}       ;# task -> batches submitted
    variable default_cost 20
    variable here [file normalize [file dirname [info script]]]
    variable tmp ""
}

proc queue::load_costs {} {
    variable costs
    variable chains
    variable here
    set f [file join $here run_costs.tsv]
    if {![file exists $f]} return
    foreach line [split [flow::read_file $f] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign [split $line \t] kind key cpu
        if {![string is double -strict $cpu]} { error "$f: '$line' is not 'run|task<TAB>key<TAB>seconds'" }
        switch -- $kind {
            run { dict set costs $key $cpu }
            task { dict set chains $key $cpu }
            default { error "$f: '$line' is not 'run|task<TAB>key<TAB>seconds'" }
        }
    }
}

# What is expected to follow task t's runs: the rest of its chain and the chains of the tasks waiting for it.
proc queue::rest {t {seen {}}} {
    variable chains
    variable used
    variable tasks
    variable awaiters
    if {$t in $seen} { return 0 }
    lappend seen $t
    set c [expr {[dict exists $chains $t] ? [dict get $chains $t] : 0}]
    set u [expr {[dict exists $used $t] ? [dict get $used $t] : 0}]
    set r [expr {max(0.0, $c - $u)}]
    set after 0.0
    dict for {n d} $tasks {
        if {[dict get $d state] eq "waiting" && $t in [dict get $d after]} { set after [expr {max($after, [rest $n $seen])}] }
    }
    if {[dict exists $awaiters $t]} {
        foreach a [dict get $awaiters $t] { set after [expr {max($after, [rest [lindex $a 0] $seen])}] }
    }
    return [expr {$r + $after}]
}

proc queue::task {name script args} {
    variable tasks
    variable order
    if {[dict exists $tasks $name]} { error "queue: task '$name' given twice" }
    set after {}
    set build ""
    set setup ""
    set then ""
    foreach {k v} $args {
        switch -- $k {
            -after { set after $v }
            -build { set build $v }
            -setup { set setup $v }
            -then { set then $v }
            default { error "queue::task: unknown option $k" }
        }
    }
    dict set tasks $name [dict create script $script after $after build $build setup $setup then $then state waiting interp "" coro ""]
    lappend order $name
}

proc queue::result {name} {
    variable results
    variable text
    if {![dict exists $results $name]} { error "queue: task '$name' has no result" }
    return [dict merge [dict get $results $name] [dict create out [expr {[dict exists $text $name] ? [dict get $text $name] : ""}]]]
}

# ---- inside a task: the aliases -------------------------------------------------------------------
proc queue::out {task ch msg nl} {
    variable text
    dict append text $task "$msg[expr {$nl ? "\n" : ""}]"
    if {$ch eq "stderr"} {
        foreach l [split [string trimright $msg \n] \n] { puts stderr "\[$task\] $l" }
        flush stderr
    }
}

proc queue::child_exit {task {code 0}} {
    variable results
    dict set results $task code $code
    dict set results $task status exit
    interp cancel -unwind [dict get $queue::tasks $task interp] "exit $code"
}

proc queue::submit {task coro label joblist} {
    variable pending
    variable waits
    variable seq
    variable costs
    variable default_cost
    variable submitted
    variable ready
    variable batch
    set names {}
    set bmax 0.0
    dict incr batch $task
    foreach job $joblist {
        lassign $job name cmd dir
        set key $label/$name
        set cost [expr {[dict exists $costs $key] ? [dict get $costs $key] : $default_cost}]
        set bmax [expr {max($bmax, $cost)}]
        lappend pending [list [incr seq] $cost $task $label $name $cmd $dir [dict get $batch $task]]
        lappend names $name
        incr submitted
    }
    dict set waits $task [dict create coro $coro n [llength $joblist] res {} names $names bmax $bmax]
    if {![llength $joblist]} { lappend ready [list $task $coro {}]; dict unset waits $task }
}

proc queue::await {task coro name} {
    variable results
    variable awaiters
    variable tasks
    variable ready
    if {![dict exists $tasks $name]} { error "queue_await: no task '$name'" }
    if {[dict get $tasks $name state] eq "done"} {
        lappend ready [list $task $coro [result $name]]
    } else {
        dict lappend awaiters $name [list $task $coro]
    }
}

# ---- the loop ---------------------------------------------------------------------------------------
proc queue::dispatch {} {
    variable pending
    variable running
    variable outs
    variable tmp
    while {[dict size $running] < $flow::jobs && [llength $pending]} {
        # the highest priority first (its expected CPU-s and what follows it); equal ones in the order given
        set best -1
        set bp -1
        set rests {}
        foreach job $pending {
            set t [lindex $job 2]
            if {![dict exists $rests $t]} {
                set w [expr {[dict exists $queue::waits $t] ? [dict get $queue::waits $t bmax] : 0}]
                dict set rests $t [expr {max(0.0, [rest $t] - $w)}]
            }
        }
        for {set i 0} {$i < [llength $pending]} {incr i} {
            set p [expr {[lindex $pending $i 1] + [dict get $rests [lindex $pending $i 2]]}]
            if {$p > $bp} { set bp $p; set best $i }
        }
        set job [lindex $pending $best]
        set pending [lreplace $pending $best $best]
        lassign $job s cost task label name cmd dir b
        set tfile [file join $tmp times_$s]
        # the CPU time of the run and its children: the shell's times after the command
        set wrapped [list sh -c {f=$1; shift; "$@"; rc=$?; times > "$f"; exit $rc} sh $tfile {*}$cmd]
        set old [pwd]
        if {$dir ne ""} { cd $dir }
        set st [catch {open |[list {*}$wrapped </dev/null 2>@1] r} fh]
        cd $old
        if {$st} {
            finish_job $task $label $name -1 "could not start: $fh" [clock milliseconds] "" $b
            continue
        }
        fconfigure $fh -blocking 0
        dict set running $fh [dict create task $task label $label name $name start [clock milliseconds] tfile $tfile batch $b]
        dict set outs $fh ""
        fileevent $fh readable [list queue::collect $fh]
    }
}

proc queue::collect {fh} {
    variable running
    variable outs
    dict append outs $fh [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set code 0
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set r [dict get $running $fh]
    dict unset running $fh
    set out [dict get $outs $fh]
    dict unset outs $fh
    finish_job [dict get $r task] [dict get $r label] [dict get $r name] $code $out [dict get $r start] [dict get $r tfile] [dict get $r batch]
}

proc queue::finish_job {task label name code out start tfile b} {
    variable waits
    variable ready
    variable rows
    variable done
    variable submitted
    variable tick
    variable t0
    set end [clock milliseconds]
    set cpu ""
    if {$tfile ne "" && [file exists $tfile]} {
        # "0m0.01s 0m0.00s\n1m2.50s 0m0.30s": the second line is the children's user and system time
        set lines [split [string trim [flow::read_file $tfile]] \n]
        set cpu 0.0
        foreach f [regexp -all -inline {\S+} [lindex $lines 1]] {
            if {[regexp {^(\d+)m([\d.]+)s$} $f -> m s]} { set cpu [expr {$cpu + $m * 60 + $s}] }
        }
        file delete $tfile
    }
    set wall [expr {($end - $start) / 1000.0}]
    lappend rows [list $task $label $name $cpu $wall [expr {($start - $t0) / 1000.0}] [expr {($end - $t0) / 1000.0}] $code $b]
    incr done
    puts stderr [format {[%d/%d] %s %s/%s ... %.0f s%s} $done $submitted $task $label $name $wall \
                     [expr {$code ? " (exit $code)" : ""}]]
    flush stderr
    set w [dict get $waits $task]
    dict set w res $name [list $code $out]
    dict incr w n -1
    if {[dict get $w n] == 0} {
        # the batch has ended: its part of the task's expected chain is used up
        dict set queue::used $task [expr {([dict exists $queue::used $task] ? [dict get $queue::used $task] : 0) + [dict get $w bmax]}]
        set res {}
        foreach n [dict get $w names] { dict set res $n [dict get $w res $n] }
        lappend ready [list $task [dict get $w coro] $res]
        dict unset waits $task
    } else {
        dict set waits $task $w
    }
    incr tick
}

proc queue::start_task {name} {
    variable tasks
    variable results
    variable here
    set t [dict get $tasks $name]
    set c [interp create]
    dict set tasks $name interp $c
    dict set tasks $name state running
    dict set results $name [dict create status ok code 0 value ""]
    interp alias $c ::queue_out {} queue::out $name
    interp alias $c exit {} queue::child_exit $name
    interp alias $c ::queue_submit {} queue::submit $name
    interp alias $c ::queue_await_req {} queue::await $name
    $c eval {
        rename ::puts ::queue_real_puts
        proc ::puts {args} {
            set nl 1
            if {[lindex $args 0] eq "-nonewline"} { set nl 0; set args [lrange $args 1 end] }
            set ch [expr {[llength $args] > 1 ? [lindex $args 0] : "stdout"}]
            if {$ch in {stdout stderr} && [llength $args] <= 2} {
                ::queue_out $ch [lindex $args end] $nl
            } else {
                ::queue_real_puts {*}[expr {$nl ? "" : "-nonewline"}] {*}$args
            }
        }
        proc ::queue_await {name} { ::queue_await_req [info coroutine] $name; return [yield] }
    }
    $c eval [list set ::queue_task $name]
    # (the queue's own FLOW_JOBS: nproc inside the task would read the OMP_NUM_THREADS=1 set for the runs)
    set body "source [list [file join $here common.tcl]]\nset flow::jobs [list $flow::jobs]\n"
    if {[dict get $t build] ne ""} { append body "set flow::build [list [dict get $t build]]\nfile mkdir \$flow::build\n" }
    append body [dict get $t setup] \n [dict get $t script]
    $c eval [list proc ::queue_main {} $body]
    resume $name [list coroutine ::queue_coro ::queue_main]
}

# Run cmd in the task's interpreter (start or resume its coroutine); note the task's end.
proc queue::resume {name cmd} {
    variable tasks
    variable results
    set c [dict get $tasks $name interp]
    set st [catch {$c eval $cmd} v opts]
    if {[dict get $results $name status] eq "exit"} {
        # (exit N: interp cancel unwound it)
    } elseif {$st} {
        dict set results $name status error
        dict set results $name code 2
        dict set results $name value $v
        dict append queue::text $name "error: $v\n"
        puts stderr "\[$name\] error: [lindex [split $v \n] 0]"
        set ::errorInfo [dict get $opts -errorinfo]
    }
    if {[interp exists $c] && [llength [$c eval {info commands ::queue_coro}]] && [dict get $results $name status] eq "ok"} {
        return
    }
    if {[dict get $results $name status] eq "ok"} { dict set results $name value $v }
    end_task $name
}

proc queue::end_task {name} {
    variable tasks
    variable awaiters
    variable ready
    variable results
    variable waits
    set c [dict get $tasks $name interp]
    dict set tasks $name state done
    if {[dict exists $waits $name]} {
        # a task that ended with jobs of its own still queued or running: nobody resumes it
        dict unset waits $name
    }
    catch {interp delete $c}
    if {[dict exists $awaiters $name]} {
        foreach a [dict get $awaiters $name] {
            lassign $a t co
            lappend ready [list $t $co [result $name]]
        }
        dict unset awaiters $name
    }
    set then [dict get $tasks $name then]
    if {$then ne ""} { uplevel #0 [list {*}$then $name] }
}

proc queue::run {} {
    variable tasks
    variable order
    variable ready
    variable running
    variable pending
    variable t0
    variable tmp
    variable waits
    variable awaiters
    if {$t0 eq ""} { set t0 [clock milliseconds] }
    set tmp [flow::mkdir $flow::build queue]
    load_costs
    set ::env(OMP_NUM_THREADS) 1
    while 1 {
        # tasks whose -after tasks have ended
        foreach name $order {
            if {[dict get $tasks $name state] ne "waiting"} continue
            set go 1
            foreach a [dict get $tasks $name after] {
                if {![dict exists $tasks $a]} { error "queue: task '$name' waits for '$a', which is not a task" }
                if {[dict get $tasks $a state] ne "done"} { set go 0 }
            }
            # (its jobs start at once: a task's set-up, netlisting for one, holds the loop until its first wait)
            if {$go} { start_task $name; dispatch }
        }
        dispatch
        if {[llength $ready]} {
            set ready [lassign $ready r]
            lassign $r name coro value
            if {[dict get $tasks $name state] eq "running"} { resume $name [list $coro $value] }
            continue
        }
        set left [lmap n $order { if {[dict get $tasks $n state] eq "done"} continue; set n }]
        if {![llength $left] && ![dict size $running] && ![llength $pending]} break
        if {![dict size $running] && ![llength $pending]} {
            # nothing runs and nothing can start: a task waits for one that waits too
            foreach n $left {
                dict set queue::results $n status error
                dict set queue::results $n code 2
                dict append queue::text $n "error: the queue stalled: task $n waits ([dict get $tasks $n state]; for [dict get $tasks $n after])\n"
                if {[dict get $tasks $n state] eq "running"} { end_task $n } else { dict set tasks $n state done }
            }
            continue
        }
        vwait queue::tick
    }
}

# The per-run time table (TSV at path) and the summary printed after it: wall, CPU-s, efficiency
# (CPU-s / (jobs x wall)), the CPU by step, the five longest runs.
proc queue::summary {path} {
    variable rows
    variable t0
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cpu 0.0
    set commit [expr {[catch {exec git -C $flow::root rev-parse --short HEAD} c] ? "unknown" : $c}]
    set lines [list "# runs of the job queue: FLOW_JOBS=$flow::jobs on $flow::cores cores, commit $commit (working tree as it was), [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
                   "# task\tgroup\trun\tCPU-s\twall-s\tstart-s\tend-s\texit\tbatch"]
    foreach r $rows {
        if {[string is double -strict [lindex $r 3]]} { set cpu [expr {$cpu + [lindex $r 3]}] }
        lappend lines [join $r \t]
    }
    flow::write_file $path "[join $lines \n]\n"
    set eff [expr {$wall > 0 ? $cpu / ($flow::jobs * $wall) : 0}]
    set out [list [format "runs: %d, wall %.0f s, CPU %.0f s, efficiency %.2f (CPU-s / (%d jobs x wall)); table: %s" \
                       [llength $rows] $wall $cpu $eff $flow::jobs $path]]
    # by step: each task, the planted faults' checks together
    set steps {}
    foreach r $rows {
        lassign $r task label name c w st en
        set k [expr {[string match fault_* $task] ? "faults" : $task}]
        if {![dict exists $steps $k]} { dict set steps $k [list 0.0 0 $st $en] }
        lassign [dict get $steps $k] sc sn ss se
        dict set steps $k [list [expr {$sc + ([string is double -strict $c] ? $c : 0)}] [incr sn] [expr {min($ss, $st)}] [expr {max($se, $en)}]]
    }
    lappend out "  by step (CPU-s, runs, first start..last end):"
    foreach k [lsort -command [list apply {{d a b} {expr {[lindex [dict get $d $b] 0] < [lindex [dict get $d $a] 0] ? -1 : 1}}} $steps] [dict keys $steps]] {
        lassign [dict get $steps $k] sc sn ss se
        lappend out [format "    %-18s %7.1f CPU-s %4d runs %6.0f..%-6.0f s" $k $sc $sn $ss $se]
    }
    lappend out "  the five longest runs:"
    set long [lrange [lsort -real -decreasing -index 3 [lmap r $rows { if {![string is double -strict [lindex $r 3]]} continue; set r }]] 0 4]
    foreach r $long {
        lassign $r task label name c w s e
        lappend out [format "  %7.1f CPU-s %7.1f s wall  %s %s/%s (%.0f..%.0f s)" $c $w $task $label $name $s $e]
    }
    return [list $wall $cpu $eff [join $out \n]]
}

# An expected-cost table from a time table: the CPU seconds of each run, keyed group/run (the largest
# where a run name comes back in several tasks, as a planted fault's checks repeat the block's).
# The expected costs from time tables (the test command's, the main job's): each run's CPU seconds, keyed
# group/run (the largest where a run name comes back, as a planted fault's checks repeat the block's), and
# each task's chain: the sum over its batches of the longest run of each.
proc queue::costs {tables out} {
    set d {}
    set bt {}
    set src {}
    foreach table $tables {
        set how [file tail $table]
        foreach line [split [flow::read_file $table] \n] {
            if {[regexp {^# runs of the job queue: (.*)$} $line -> h]} { set how "[file tail $table]: $h" }
            if {[string match #* $line] || [string trim $line] eq ""} continue
            lassign [split $line \t] task label name cpu wall start end code b
            if {![string is double -strict $cpu] || ![string is integer -strict $b]} { error "$table: '$line' is not a row of the time table" }
            set k $label/$name
            if {![dict exists $d $k] || [dict get $d $k] < $cpu} { dict set d $k $cpu }
            if {![dict exists $bt $task $b] || [dict get $bt $task $b] < $cpu} { dict set bt $task $b $cpu }
        }
        lappend src $how
    }
    set lines [list "# Expected CPU seconds of each run (run) and each task's chain (task), the order of the job queue" \
                   "# (flow/queue.tcl); never a verdict: a run not listed counts as $queue::default_cost s, a task as none." \
                   "# Written by queue::costs (make run-costs) from the time tables:"]
    foreach h $src { lappend lines "#   $h" }
    lappend lines "# kind\tkey\tCPU-s"
    foreach k [lsort [dict keys $d]] { lappend lines "run\t$k\t[format %.1f [dict get $d $k]]" }
    foreach t [lsort [dict keys $bt]] {
        set c 0.0
        dict for {b x} [dict get $bt $t] { set c [expr {$c + $x}] }
        lappend lines "task\t$t\t[format %.1f $c]"
    }
    flow::write_file $out "[join $lines \n]\n"
}

# tclsh flow/queue.tcl costs ?TABLE ...?   writes flow/run_costs.tsv from time tables (default: those of the
#                                         test command and the main job in build/times that exist)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] common.tcl]
    set tables [lassign $argv cmd]
    if {$cmd ne "costs"} { flow::die "usage: tclsh flow/queue.tcl costs ?TABLE ...?" }
    if {![llength $tables]} {
        foreach t {test.tsv characterize.tsv} {
            if {[file exists [file join $flow::build times $t]]} { lappend tables [file join $flow::build times $t] }
        }
    }
    if {![llength $tables]} { flow::die "no time table in [file join $flow::build times] (make test writes test.tsv, make characterize characterize.tsv)" }
    foreach t $tables { if {![file exists $t]} { flow::die "no time table $t" } }
    queue::costs $tables [file join $queue::here run_costs.tsv]
    puts "wrote [file join $queue::here run_costs.tsv]"
}
