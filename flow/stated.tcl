#!/usr/bin/env tclsh
# Stated figures: the design figures README.md, the blocks' about.md and the sizes files state in words
# (the fuse sense's trip levels, ...), each held against this run's record of it. The list is
# tests/cases/stated_figures.tsv, one line per stated figure:
#
#   file  phrase  id  check  condition  value  unit  tolerance  reason
#
# file: the document, relative to the repository; phrase: the words as the document states them (runs of
# blanks and line breaks count as one blank, and a line break followed by a comment's "* " or "# " too);
# id/check/condition: the record of this run that holds the figure (check "-" for a supporting figure);
# value and unit: the stated figure in the record's unit; tolerance: relative (0.05 = +-5 %), with the
# reason for it. Each line gives one TEST line: the phrase must be in its file (the documents and the list
# agree) and the record must be there, numeric, in the unit, and within the tolerance of the value.
# A line of the list that cannot be parsed, a missing file, a missing or non-numeric record: FAIL.
#
#   tclsh flow/stated.tcl -from TSV ?-list FILE?
#
# -from  a records file (check.tcl -out; the test command's build/results/short.tsv)
# -list  the list of stated figures (default tests/cases/stated_figures.tsv)
# Prints TEST PASS/FAIL lines and "N passed, N failed"; exit 1 on a failure, 2 on bad input.
# Step 10 of the test command (flow/characterize.tcl -compare) runs the same checks (stated::results).

source [file join [file dirname [info script]] common.tcl]

namespace eval stated {
    variable fields {file phrase id check condition value unit tolerance reason}
}

proc stated::default_path {} { return [file join $flow::root tests cases stated_figures.tsv] }

# Text with every run of blanks and line breaks as one blank; a comment marker at the start of a line
# ("* " in SPICE, "# " in Tcl and TSV) is dropped with its break, so a phrase may wrap in a comment.
proc stated::flat {text} {
    regsub -all -line {^[ \t]*[*#][ \t]+} $text "" text
    return [string trim [regsub -all {\s+} $text " "]]
}

# The list: {entries problems}; entries are dicts of the fields (and line, its line number), problems one
# text per line that cannot be read (each one fails: a stated figure that is not read is not checked).
proc stated::read {path} {
    variable fields
    if {![file exists $path]} { return [list {} [list "no list of stated figures $path"]] }
    set entries {}
    set problems {}
    set n 0
    foreach l [split [flow::read_file $path] \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set c [split $l \t]
        if {[llength $c] != [llength $fields]} {
            lappend problems "[file tail $path] line $n: [llength $c] tab-separated fields, want [llength $fields] ($fields): $l"
            continue
        }
        set e [dict create line $n]
        foreach f $fields v $c { dict set e $f [string trim $v] }
        set bad {}
        foreach f $fields { if {[dict get $e $f] eq ""} { lappend bad "empty $f" } }
        if {![string is double -strict [dict get $e value]] || [dict get $e value] == 0} { lappend bad "value '[dict get $e value]' is not a non-zero number" }
        set tol [dict get $e tolerance]
        if {![string is double -strict $tol] || $tol <= 0 || $tol >= 0.5} { lappend bad "tolerance '$tol' is not a relative tolerance between 0 and 0.5" }
        if {[llength $bad]} {
            lappend problems "[file tail $path] line $n: [join $bad {, }]"
            continue
        }
        lappend entries $e
    }
    if {![llength $entries] && ![llength $problems]} { lappend problems "[file tail $path] holds no stated figure" }
    return [list $entries $problems]
}

# The verdicts {ok text} of the list at path against records (lists {id check cond value unit ...}, as
# flow::read_records gives them) of one run.
proc stated::results {path recs} {
    lassign [read $path] entries problems
    set out {}
    foreach p $problems { lappend out [list 0 "stated figures: $p"] }
    set texts {}
    foreach e $entries {
        dict with e {
            set what "stated figure $file \"$phrase\" ($id $check $condition, stated [flow::fmt $value] $unit, tolerance +-[flow::fmt [expr {100.0 * $tolerance}]] %)"
            set doc [::file join $flow::root $file]
            if {![::file exists $doc]} { lappend out [list 0 "$what: no file $file"]; continue }
            if {![dict exists $texts $file]} { dict set texts $file [flat [flow::read_file $doc]] }
            if {[string first [flat $phrase] [dict get $texts $file]] < 0} {
                lappend out [list 0 "$what: $file does not say this (the document and tests/cases/stated_figures.tsv disagree)"]
                continue
            }
            set hits [lmap r $recs { if {[lrange $r 0 2] ne [list $id $check $condition]} continue; set r }]
            if {[llength $hits] != 1} {
                lappend out [list 0 "$what: [expr {[llength $hits] ? "[llength $hits] records" : "no record"}] of $id $check $condition in this run"]
                continue
            }
            lassign [lindex $hits 0] - - - got gunit
            if {$gunit ne $unit} { lappend out [list 0 "$what: this run's record is in '$gunit', not '$unit'"]; continue }
            # (in floating point: a figure read from a file may carry no decimal point, 1475 against a
            # stated 1400, and Tcl divides two whole numbers as whole numbers)
            if {![string is double -strict $got] || [catch {expr {(double($got) - double($value)) / abs(double($value))}} dev] || $dev != $dev} {
                lappend out [list 0 "$what: this run measured '$got'"]
                continue
            }
            set ok [expr {abs($dev) <= $tolerance}]
            lappend out [list $ok "$what: this run [flow::fmt $got 6] $unit ([format %+.2f [expr {100.0 * $dev}]] %)"]
        }
    }
    return $out
}

# (a library for flow/characterize.tcl and the cases' checks: sourcing this file does not run it)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set from ""
    set list [stated::default_path]
    if {[llength $argv] % 2} { flow::die "usage: stated.tcl -from TSV ?-list FILE?" }
    foreach {k v} $argv {
        switch -- $k {
            -from { set from [file normalize $v] }
            -list { set list [file normalize $v] }
            default { flow::die "usage: stated.tcl -from TSV ?-list FILE?" }
        }
    }
    if {$from eq ""} { flow::die "stated.tcl needs -from TSV (a records file of check.tcl -out)" }
    if {![file exists $from]} { flow::die "no records file $from" }
    if {![file exists $list]} { flow::die "no list of stated figures $list" }
    set pass 0
    set fail 0
    foreach l [stated::results $list [flow::read_records $from]] {
        lassign $l ok text
        if {$ok} { incr pass; puts "TEST PASS  $text" } else { incr fail; puts "TEST FAIL  $text" }
    }
    puts "$pass passed, $fail failed"
    exit [expr {$fail ? 1 : 0}]
}
