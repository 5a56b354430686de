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

# Whether tests/cases/known_failures.tsv holds an entry of id and check whose condition glob matches
# cond: the list as the test command reads it (spec::read_known, which stops on a line it cannot read).
proc case::listed {id chk cond} {
    variable root
    if {[info procs ::spec::read_known] eq ""} { source [file join $root flow spec.tcl] }
    return [expr {[spec::known_index [spec::read_known] $id $chk $cond] >= 0}]
}

# The summary rows of row id for block in the committed summary and the block's datasheet:
# {label cells} pairs; a datasheet without such a row fails (a TEST line).
proc case::block_rows {id block dsdir} {
    variable root
    set out {}
    foreach f [list [file join $root reports datasheet.md] [file join $root {*}$dsdir datasheet.md]] {
        set label "[file tail [file dirname $f]]/[file tail $f]"
        set mine [lmap r [md_rows $f $id] { if {$block ni $r} continue; set r }]
        if {![llength $mine]} { tally 0 "$label: a $id row of $block"; continue }
        foreach r $mine { lappend out $label $r }
    }
    return $out
}
