# Shared by the checks of the issues' cases (tests/shared_cases/<case>.tcl, run by step 12 of the
# test command): arguments, TEST PASS/FAIL lines and the closing "N passed, N failed".
#
#   tclsh tests/shared_cases/<case>.tcl -case DIR -build DIR
#     -case   the case's folder (../shared/cases/<case>: case.md and its inputs)
#     -build  a folder of the check's own; every file it writes goes there (FLOW_BUILD is set to it
#             before the flow is sourced)
#     -run    (checks with a line "# after: STEP") the test command's build folder, to read what
#             that step made
# A missing argument or folder stops with exit 2 before anything runs.

namespace eval case {
    variable passed 0
    variable failed 0
    variable dir ""
    variable build ""
    variable run ""
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc case::args {argv} {
    variable dir
    variable build
    variable run
    foreach {k v} $argv {
        switch -- $k {
            -case  { set dir [file normalize $v] }
            -build { set build [file normalize $v] }
            -run   { set run [file normalize $v] }
            default { puts stderr "usage: tclsh [info script] -case DIR -build DIR (unknown option '$k')"; exit 2 }
        }
    }
    if {$dir eq "" || ![file isdirectory $dir]} { puts stderr "case: no case folder '$dir' (-case DIR)"; exit 2 }
    if {$build eq ""} { puts stderr "case: no build folder (-build DIR)"; exit 2 }
    file mkdir $build
    set ::env(FLOW_BUILD) $build
}

proc case::tally {ok what} {
    variable passed
    variable failed
    if {$ok} { incr passed; puts "TEST PASS  $what" } else { incr failed; puts "TEST FAIL  $what" }
    flush stdout
}

proc case::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}

# The rows of a committed markdown table whose first cell is id (a datasheet's summary): lists of cells.
proc case::md_rows {path id} {
    set out {}
    set f [open $path]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {![string match "| $id |*" $line]} continue
        lappend out [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
    }
    return $out
}

# Whether tests/cases/known_failures.tsv holds an entry of id and check whose condition glob matches cond.
proc case::listed {id chk cond} {
    variable root
    set f [open [file join $root tests cases known_failures.tsv]]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[string match #* $line]} continue
        lassign [split $line \t] i c g
        if {$i eq $id && $c eq $chk && [string match $g $cond]} { return 1 }
    }
    return 0
}
