#!/usr/bin/env tclsh
# Test of make spec-check (flow/spec_check.tcl): the clean comparison must pass, and each negative case
# of tests/cases/spec/*.case must fail with the message it names.
#
#   tclsh flow/spec_check_test.tcl ?-source FILE? ?CASE ...?   (CASE: a case name; default every case)
#
# -source FILE is passed to every spec_check run (development only: stand-in or patched plan procs
# for a bench that has none yet); the clean line then says so.
#
# A case is a patch applied at run time to copies of the md and the tsv under FLOW_BUILD (so the
# cases follow the spec files instead of going stale), one Tcl list per line:
#   # expect: REGEXP            a line spec_check must print (several allowed; all must match)
#   # exit: N                   its exit status (default 1)
#   tsv set ID CHECK FIELD VALUE         FIELD: applies op limit unit paper parameter
#   tsv swap ID CHECK1 CHECK2 FIELD      exchange a field of two rows
#   tsv delete ID CHECK                  remove one row ("*" as CHECK: every row of ID)
#   tsv add ID CHECK APPLIES OP LIMIT UNIT PAPER PARAMETER
#   md add-row AFTER_ID ROW              insert a table row after the row whose first cell is AFTER_ID
#   md replace OLD NEW                   replace text that occurs exactly once
#   plan NS FORM KEY ?KEY ...? VALUE     the bench's own <NS>::plan FORM, with one value replaced
#   tcl SCRIPT                           Tcl run after the bench files are sourced
#   args ARG ...                         extra spec_check arguments (e.g. a missing -md file)
# A patch that does not apply (no such row, text not found) fails the case.
# Prints "TEST PASS|FAIL <what>" per test and "N passed, N failed"; exit 1 on a failure.

source [file join [file dirname [info script]] common.tcl]

namespace eval sct {
    variable root $flow::root
    variable cases_dir [file join $flow::root tests cases spec]
    variable md [file normalize [file join $flow::root .. shared spec fuse_reader_spec.md]]
    variable tsv [file join $flow::root spec fuse_reader_spec.tsv]
    variable fields {id check applies op limit unit paper parameter}
    variable passed 0
    variable failed 0
    variable sources {}
}

proc sct::tally {ok what} {
    variable passed
    variable failed
    if {$ok} { incr passed; puts "TEST PASS  $what" } else { incr failed; puts "TEST FAIL  $what" }
    flush stdout
}

# Run spec_check; returns {exit-code output}.
proc sct::run_check {args} {
    variable root
    variable sources
    set pre {}
    foreach s $sources { lappend pre -source $s }
    return [flow::exec_status tclsh [file join $root flow spec_check.tcl] {*}$pre {*}$args]
}

proc sct::field_index {name} {
    variable fields
    set i [lsearch -exact $fields $name]
    if {$i < 2} { error "no tsv field '$name' (one of [lrange $fields 2 end])" }
    return $i
}

# tsv text -> list of lines, each a list of fields (comments kept as one-element lists {#...})
proc sct::tsv_apply {text op words} {
    set lines {}
    foreach l [split [string trimright $text \n] \n] {
        if {[string index $l 0] eq "#" || [string trim $l] eq ""} { lappend lines [list $l] } else { lappend lines [split $l \t] }
    }
    set hit 0
    switch -- $op {
        set {
            lassign $words id chk field value
            set i [field_index $field]
            set out {}
            foreach f $lines {
                if {[lindex $f 0] eq $id && [lindex $f 1] eq $chk} {
                    if {[lindex $f $i] eq $value} { error "tsv set $id $chk $field: already '$value'" }
                    lset f $i $value
                    incr hit
                }
                lappend out $f
            }
            set lines $out
        }
        swap {
            lassign $words id c1 c2 field
            set i [field_index $field]
            set rows [lsearch -all -inline -exact -index 0 $lines $id]
            set r1 [lsearch -exact -index 1 $rows $c1]
            set r2 [lsearch -exact -index 1 $rows $c2]
            if {$r1 < 0 || $r2 < 0} { error "tsv swap: no row $id $c1 or $id $c2" }
            set v1 [lindex $rows $r1 $i]
            set v2 [lindex $rows $r2 $i]
            if {$v1 eq $v2} { error "tsv swap: $id $c1 and $c2 have the same $field" }
            set out {}
            foreach f $lines {
                if {[lindex $f 0] eq $id && [lindex $f 1] eq $c1} { lset f $i $v2; incr hit }
                if {[lindex $f 0] eq $id && [lindex $f 1] eq $c2} { lset f $i $v1; incr hit }
                lappend out $f
            }
            set lines $out
        }
        delete {
            lassign $words id chk
            set out {}
            foreach f $lines {
                if {[lindex $f 0] eq $id && ($chk eq "*" || [lindex $f 1] eq $chk)} { incr hit; continue }
                lappend out $f
            }
            set lines $out
        }
        add {
            if {[llength $words] != 8} { error "tsv add needs 8 fields, not [llength $words]" }
            lappend lines $words
            incr hit
        }
        default { error "unknown tsv operation '$op'" }
    }
    if {!$hit} { error "tsv $op [lrange $words 0 1]: no such row" }
    set out {}
    foreach f $lines { lappend out [join $f \t] }
    return "[join $out \n]\n"
}

proc sct::md_apply {text op words} {
    switch -- $op {
        add-row {
            lassign $words after row
            set out {}
            set hit 0
            foreach l [split $text \n] {
                lappend out $l
                if {[regexp {^\|\s*([^|]*?)\s*\|} $l -> first] && $first eq $after} { lappend out $row; incr hit }
            }
            if {$hit != 1} { error "md add-row: $hit table rows start with '$after'" }
            return [join $out \n]
        }
        replace {
            lassign $words old new
            set n 0
            set at -1
            while {[set at [string first $old $text [expr {$at + 1}]]] >= 0} { incr n }
            if {$n != 1} { error "md replace: '$old' occurs $n times" }
            return [string map [list $old $new] $text]
        }
        default { error "unknown md operation '$op'" }
    }
}

# Tcl that wraps NS::plan so that FORM returns KEY... = VALUE
proc sct::plan_patch {words} {
    set ns [lindex $words 0]
    set form [lindex $words 1]
    set path [lrange $words 2 end-1]
    set value [lindex $words end]
    set real ::${ns}::plan__unpatched
    return [string map [list @NS@ $ns @REAL@ $real @FORM@ [list $form] @PATH@ [list $path] @VALUE@ [list $value]] {
        if {[info commands ::@NS@::plan] eq ""} { error "no @NS@::plan to patch" }
        if {[info commands @REAL@] eq ""} { rename ::@NS@::plan @REAL@ }
        namespace eval ::sct_patch {}
        lappend ::sct_patch::@NS@ [list @FORM@ @PATH@ @VALUE@]
        proc ::@NS@::plan {form} {
            set p [@REAL@ $form]
            foreach patch $::sct_patch::@NS@ {
                lassign $patch f path value
                if {$f eq $form} { dict set p {*}$path $value }
            }
            return $p
        }
    }]
}

proc sct::run_case {path} {
    variable md
    variable tsv
    set name [file rootname [file tail $path]]
    set dir [file join $flow::build spec_check_test $name]
    file delete -force $dir
    file mkdir $dir
    set mdtext [flow::read_file $md]
    set tsvtext [flow::read_file $tsv]
    set expects {}
    set exit 1
    set tcl ""
    set extra {}
    set touched {}
    if {[catch {
        foreach line [split [flow::read_file $path] \n] {
            if {[regexp {^#\s*expect:\s*(.*)$} $line -> re]} { lappend expects $re; continue }
            if {[regexp {^#\s*exit:\s*(\d+)} $line -> exit]} continue
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set words [lrange $line 1 end]
            switch -- [lindex $line 0] {
                tsv  { set tsvtext [tsv_apply $tsvtext [lindex $words 0] [lrange $words 1 end]]; lappend touched tsv }
                md   { set mdtext [md_apply $mdtext [lindex $words 0] [lrange $words 1 end]]; lappend touched md }
                plan { append tcl [plan_patch $words] \n }
                tcl  { append tcl [lindex $words 0] \n }
                args { lappend extra {*}$words }
                default { error "unknown patch line: $line" }
            }
        }
    } err]} {
        tally 0 "$name: the patch does not apply ($err)"
        return
    }
    if {![llength $expects]} { tally 0 "$name: no '# expect:' line"; return }
    set args {}
    set mdcopy [file join $dir fuse_reader_spec.md]
    set tsvcopy [file join $dir fuse_reader_spec.tsv]
    flow::write_file $mdcopy $mdtext
    flow::write_file $tsvcopy $tsvtext
    lappend args -md $mdcopy -tsv $tsvcopy
    if {$tcl ne ""} {
        set src [file join $dir patch.tcl]
        flow::write_file $src $tcl
        lappend args -source $src
    }
    lassign [run_check {*}$args {*}$extra] code out
    flow::write_file [file join $dir spec_check.out] $out
    set missing {}
    foreach re $expects { if {![regexp -line -- $re $out]} { lappend missing $re } }
    if {$code == $exit && ![llength $missing]} {
        tally 1 "$name: exit $code, [join $expects { | }]"
    } else {
        set diffs [join [lrange [regexp -all -inline -line {^(?:SPEC DIFF|error:).*$} $out] 0 5] "\n      "]
        tally 0 "$name: exit $code (want $exit)[expr {[llength $missing] ? ", no line matching '[join $missing {' or '}]'" : ""}]; got:\n      $diffs"
    }
}

proc sct::main {argv} {
    variable cases_dir
    variable passed
    variable failed
    variable sources
    while {[lindex $argv 0] eq "-source"} {
        if {![file readable [lindex $argv 1]]} { flow::die "spec_check_test: no file [lindex $argv 1]" }
        lappend sources [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    set cases [lsort [glob -nocomplain -directory $cases_dir *.case]]
    if {![llength $cases]} { flow::die "no cases in $cases_dir" }
    if {[llength $argv]} {
        set pick {}
        foreach a $argv {
            set p [file join $cases_dir $a.case]
            if {![file exists $p]} { flow::die "no case $a (in $cases_dir)" }
            lappend pick $p
        }
        set cases $pick
    } else {
        # the clean comparison: the tsv and the benches as they are
        lassign [run_check] code out
        set last [lindex [split [string trim $out] \n] end]
        set diffs [join [regexp -all -inline -line {^(?:SPEC DIFF|error:).*$} $out] "\n      "]
        set with [expr {[llength $sources] ? " WITH -source [join $sources {, }]" : ""}]
        tally [expr {$code == 0}] "clean comparison (make spec-check$with): exit $code, $last[expr {$code ? "\n      $diffs" : ""}]"
    }
    foreach c $cases { run_case $c }
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

exit [sct::main $argv]
