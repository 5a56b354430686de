#!/usr/bin/env tclsh
# make gates: a test of the checker itself. For every row of the spec file (every ID and check kind:
# typ, pvt, mc, corner, block, ...) it feeds the checker's own judging code (spec::judge_records, what
# flow/check.tcl runs) a record just inside and just past each edge of the limit (relative step 1e-6,
# or one count for counted units), at the limit itself, and the figures that must never pass
# (non-finite, non-numeric, missing). The cases are derived from the spec file, so a new row gets
# its cases without new code. Then the known-failure list logic (XFAIL, XPASS, stale entries) and
# the checker's refusals (a record no row applies to, an unknown figure).
#
#   tclsh flow/gates.tcl ?-spec FILE? ?-v?
#
# Prints one line per spec row (its cases and their verdicts), "gates: N cases over M rows" and the
# test command's last line "N passed, N failed" (a row passes when every one of its cases does).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval gates {
    variable verbose 0
    # units counted in whole numbers: one count is the step past the limit
    variable counted {errors}
    # figures that must never pass a numeric row
    variable never {NaN -NaN Inf -Inf inf nan 1e400 {} stuck none fail pass missing}
    variable cases 0
    variable rows_ok 0
    variable rows_bad 0
}

# A condition string that the applies glob matches: '*' and '?' become text, a [set] its first member.
proc gates::cond_for {glob} {
    set out ""
    set i 0
    set n [string length $glob]
    while {$i < $n} {
        set ch [string index $glob $i]
        switch -- $ch {
            * { append out x }
            ? { append out x }
            \\ { incr i; append out [string index $glob $i] }
            \[ {
                set j [string first \] $glob $i]
                if {$j < 0} { error "unterminated \[ in applies glob '$glob'" }
                append out [string index $glob [expr {$i + 1}]]
                set i $j
            }
            default { append out $ch }
        }
        incr i
    }
    if {![string match $glob $out]} { error "cannot make a condition that '$glob' matches (made '$out')" }
    return $out
}

# Step past a limit: relative 1e-6, one count for counted units.
proc gates::step {limit unit} {
    variable counted
    if {$unit in $counted} { return 1 }
    set s [expr {abs($limit) * 1e-6}]
    return [expr {$s > 0 ? $s : 1e-6}]
}

# {label value want} cases for one row.
proc gates::cases_for {row} {
    variable never
    set op [dict get $row op]
    set lim [dict get $row limit]
    set unit [dict get $row unit]
    set c {}
    if {$op eq "pass"} {
        lappend c [list "pass" pass PASS]
        foreach v {fail PASS Pass {pass } {} 1 0 none missing stuck} { lappend c [list "'$v'" $v FAIL] }
        return $c
    }
    switch -- $op {
        max {
            set d [step $lim $unit]
            lappend c [list "at limit" $lim PASS] [list "inside" [expr {$lim - $d}] PASS] [list "past" [expr {$lim + $d}] FAIL]
        }
        min {
            set d [step $lim $unit]
            lappend c [list "at limit" $lim PASS] [list "inside" [expr {$lim + $d}] PASS] [list "past" [expr {$lim - $d}] FAIL]
        }
        abs {
            set d [step $lim $unit]
            lappend c [list "+at limit" $lim PASS] [list "+inside" [expr {$lim - $d}] PASS] [list "+past" [expr {$lim + $d}] FAIL]
            lappend c [list "-at limit" [expr {-$lim}] PASS] [list "-inside" [expr {-($lim - $d)}] PASS] [list "-past" [expr {-($lim + $d)}] FAIL]
        }
        range {
            lassign [split [string map {.. |} $lim] |] lo hi
            set dl [step $lo $unit]
            set dh [step $hi $unit]
            lappend c [list "low at limit" $lo PASS] [list "low inside" [expr {$lo + $dl}] PASS] [list "low past" [expr {$lo - $dl}] FAIL]
            lappend c [list "high at limit" $hi PASS] [list "high inside" [expr {$hi - $dh}] PASS] [list "high past" [expr {$hi + $dh}] FAIL]
        }
    }
    foreach v $never { lappend c [list "'$v'" $v FAIL] }
    return $c
}

# The verdict the checker gives row (id, check) for one record: the judged line of that row.
proc gates::verdict {rows row recs} {
    set id [dict get $row id]
    set chk [dict get $row check]
    set lines [spec::judge_records $rows $recs]
    set mine [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $lines $id] $chk]
    if {[llength $mine] != 1} { return "[llength $mine] lines" }
    return [lindex $mine 0 7]
}

proc gates::tally_row {label ok detail} {
    variable rows_ok
    variable rows_bad
    variable verbose
    if {$ok} {
        incr rows_ok
        puts "TEST PASS  gate $label"
    } else {
        incr rows_bad
        puts "TEST FAIL  gate $label: $detail"
    }
    if {$verbose && $ok} { puts "           $detail" }
}

proc gates::run {specpath} {
    variable cases
    if {[catch {spec::read $specpath} rows]} { flow::die $rows }
    foreach row $rows {
        set id [dict get $row id]
        set chk [dict get $row check]
        set unit [dict get $row unit]
        if {[catch {cond_for [dict get $row applies]} cond]} { tally_row "$id $chk" 0 $cond; continue }
        set bad {}
        set seen {}
        foreach c [cases_for $row] {
            lassign $c label value want
            incr cases
            if {[catch {verdict $rows $row [list [list $id $cond $value $unit gate]]} got]} { set got "error: $got" }
            lappend seen "$label=$got"
            if {$got ne $want} { lappend bad "$label ([flow::fmt $value 10]): want $want, got $got" }
        }
        # no record at all: the row must fail as missing
        incr cases
        if {[catch {verdict $rows $row {}} got]} { set got "error: $got" }
        lappend seen "missing=$got"
        if {$got ne "FAIL"} { lappend bad "no record: want FAIL, got $got" }
        set lim [spec::limit_text [dict get $row op] [dict get $row limit] $unit]
        tally_row "$id $chk ($lim at $cond): [llength $seen] cases" [expr {![llength $bad]}] \
            [expr {[llength $bad] ? [join $bad {; }] : [join $seen {, }]}]
    }
    known_cases $rows
    refusals $rows
}

# The known-failure list: a listed failing figure is XFAIL, a listed passing one XPASS (fails the run),
# an entry that covers nothing is reported unused (fails the run).
proc gates::known_cases {rows} {
    variable cases
    set row [lindex $rows 0]
    set id [dict get $row id]
    set chk [dict get $row check]
    set cond [cond_for [dict get $row applies]]
    set lim [dict get $row limit]
    set op [dict get $row op]
    lassign [lindex [lsearch -all -inline -index 2 [cases_for $row] PASS] 0] - good
    lassign [lindex [lsearch -all -inline -index 2 [cases_for $row] FAIL] 0] - bad
    set known [list [list $id $chk * "1 at x (gate)" - "gate test entry"] [list NO_SUCH_ROW typ * "not built" - "stale entry"]]
    set unit [dict get $row unit]
    set bad_lines [spec::judge_records $rows [list [list $id $cond $bad $unit gate]] [list $id]]
    set good_lines [spec::judge_records $rows [list [list $id $cond $good $unit gate]] [list $id]]
    set rb [spec::apply_known $bad_lines $known]
    set rg [spec::apply_known $good_lines $known]
    set vb [lsearch -all -inline -index 1 [dict get $rb lines] XFAIL]
    set vg [lsearch -all -inline -index 1 [dict get $rg lines] XPASS]
    incr cases 3
    tally_row "known list: a listed failing figure is XFAIL" [expr {[llength $vb] >= 1}] "verdicts [lmap l [dict get $rb lines] {lindex $l 1}]"
    tally_row "known list: a listed passing figure is XPASS" [expr {[llength $vg] >= 1}] "verdicts [lmap l [dict get $rg lines] {lindex $l 1}]"
    tally_row "known list: an entry that matches nothing is reported" \
        [expr {[lsearch -index 0 [dict get $rb unused] NO_SUCH_ROW] >= 0}] "unused [dict get $rb unused]"
    # an entry "not built" over a measured figure, and an entry with a best figure over a row with no
    # record, are misfits (each fails the run)
    set unbuilt [list [list $id $chk * "not built" - "gate test entry"]]
    set r1 [spec::apply_known $bad_lines $unbuilt]
    set missing_lines [spec::judge_records $rows {} [list $id]]
    set r2 [spec::apply_known $missing_lines $known]
    set r3 [spec::apply_known $missing_lines $unbuilt]
    incr cases 3
    tally_row "known list: an entry 'not built' over a measured figure is a misfit" [expr {[llength [dict get $r1 misfit]] == 1}] "misfit [dict get $r1 misfit]"
    tally_row "known list: an entry with a best figure over a row with no record is a misfit" [expr {[llength [dict get $r2 misfit]] == 1}] "misfit [dict get $r2 misfit]"
    tally_row "known list: an entry 'not built' over a row with no record is XFAIL, no misfit" \
        [expr {![llength [dict get $r3 misfit]] && [lindex [dict get $r3 lines] 0 1] eq "XFAIL"}] "lines [dict get $r3 lines] misfit [dict get $r3 misfit]"
    completeness $rows
}

# Every row, block and planted fault of the specification needs a record or an entry (spec::verdict):
# the verdict fails when one has neither, and passes once an entry covers it.
proc gates::completeness {rows} {
    variable cases
    set req [dict create blocks {b1 b2} faults {{k1 b1 "fault one"}}]
    # a record of every row that passes, LAY rows for both blocks, the fault caught
    set recs {}
    foreach r $rows {
        set good [lindex [lsearch -all -inline -index 2 [cases_for $r] PASS] 0 1]
        set cond [cond_for [dict get $r applies]]
        if {[string match LAY_* [dict get $r id]]} {
            foreach b {b1 b2} { lappend recs [list [dict get $r id] $b $good [dict get $r unit] gate] }
        } else {
            lappend recs [list [dict get $r id] $cond $good [dict get $r unit] gate]
        }
    }
    set lines [spec::judge_records $rows $recs]
    set fault [spec::fault_line k1 b1 1 gate]
    set full [spec::verdict $rows [concat $lines [list $fault]] $req {}]
    incr cases 7
    tally_row "list: every row, block and fault with a passing record: no failure" [expr {![llength [dict get $full failures]]}] "failures [dict get $full failures]"
    # one row's records gone
    set r0 [lindex $rows 0]
    set less [lmap l $lines { if {[lrange $l 0 1] eq [list [dict get $r0 id] [dict get $r0 check]]} continue; set l }]
    set v [spec::verdict $rows [concat $less [list $fault]] $req {}]
    tally_row "list: a row with neither a record nor an entry fails" [expr {[llength [dict get $v failures]] == 1}] "failures [dict get $v failures]"
    set v [spec::verdict $rows [concat $less [list $fault]] $req [list [list [dict get $r0 id] [dict get $r0 check] * "not built" - gate]]]
    tally_row "list: a row with no record and an entry 'not built' passes as XFAIL" [expr {![llength [dict get $v failures]]}] "failures [dict get $v failures]"
    # a block's LAY records gone
    set less [lmap l $lines { if {[lindex $l 2] eq "b2"} continue; set l }]
    set v [spec::verdict $rows [concat $less [list $fault]] $req {}]
    tally_row "list: a block of the specification with no LAY record and no entry fails" [expr {[llength [dict get $v failures]] == 2}] "failures [dict get $v failures]"
    # the planted fault gone, then missed
    set v [spec::verdict $rows $lines $req {}]
    tally_row "list: a planted fault with no record and no entry fails" [expr {[llength [dict get $v failures]] == 1}] "failures [dict get $v failures]"
    set v [spec::verdict $rows [concat $lines [list [spec::fault_line k1 b1 0 gate]]] $req {}]
    tally_row "list: a planted fault that was missed fails" [expr {[llength [dict get $v failures]] >= 1}] "failures [dict get $v failures]"
    # an out-of-reach entry whose file lacks the analysis and three attempts fails
    set v [spec::verdict $rows [concat $lines [list $fault]] $req [list [list [dict get $r0 id] [dict get $r0 check] * "1 at x (gate)" tests/cases/no_such_notes.md gate]]]
    tally_row "list: an entry marked out of reach without its analysis and three attempts fails" \
        [expr {[lsearch -glob [dict get $v failures] "*out of reach*"] >= 0}] "failures [dict get $v failures]"
}

# What the checker must refuse rather than pass over.
proc gates::refusals {rows} {
    variable cases
    set row [lindex $rows 0]
    set id [dict get $row id]
    incr cases 3
    set e1 [catch {spec::judge_records $rows [list [list NO_SUCH_FIGURE tt/27/1.20 1 V gate]]} m1]
    tally_row "a figure that is neither a spec row nor a supporting figure stops the checker" $e1 $m1
    # a condition no row of the ID applies to: every row of REF_HAND (say) has a narrow glob; use
    # a row whose globs all exclude a made-up condition
    set narrow ""
    foreach r $rows {
        set rid [dict get $r id]
        set all_narrow 1
        foreach r2 $rows { if {[dict get $r2 id] eq $rid && [string match [dict get $r2 applies] "zz/none"]} { set all_narrow 0 } }
        if {$all_narrow} { set narrow $rid; break }
    }
    if {$narrow eq ""} {
        tally_row "a record at a condition no row applies to stops the checker" 0 "every ID has a row that applies everywhere"
    } else {
        set e2 [catch {spec::judge_records $rows [list [list $narrow zz/none 1 x gate]]} m2]
        tally_row "a record at a condition no row applies to stops the checker ($narrow at zz/none)" $e2 $m2
    }
    # a figure in another unit than its row's: the first numeric row, its figure in "x<unit>"
    incr cases
    set num [lsearch -inline -not -regexp [lmap r $rows {expr {[dict get $r op] eq "pass" ? "" : $r}}] {^$}]
    set e4 [catch {spec::judge_records $rows [list [list [dict get $num id] [cond_for [dict get $num applies]] 1 "x[dict get $num unit]" gate]]} m4]
    tally_row "a figure in another unit than its row's stops the checker ([dict get $num id] in 'x[dict get $num unit]')" $e4 $m4
    set l3 [spec::judge_records $rows [list [list INFO_FIG tt/27/1.20 1 V gate]] {} {INFO_FIG}]
    tally_row "a supporting figure is reported as info, never judged" \
        [expr {[lindex [lsearch -inline -index 0 $l3 INFO_FIG] 7] eq "info"}] "lines [llength $l3]"
}

set specpath ""
foreach {k v} $argv {
    switch -- $k {
        -spec { set specpath $v }
        -v { set gates::verbose 1 }
        default { flow::die "usage: gates.tcl ?-spec FILE? ?-v 1?" }
    }
}
gates::run $specpath
puts "gates: $gates::cases cases over [expr {$gates::rows_ok + $gates::rows_bad}] checks"
puts "$gates::rows_ok passed, $gates::rows_bad failed"
exit [expr {$gates::rows_bad ? 1 : 0}]
