# The specification's rules, in one place: read spec/fuse_reader_spec.tsv, judge a figure against a
# row, judge a run's records against every row (rows with no record are failures too), and hold the
# result against the list of figures not yet met (tests/cases/known_failures.tsv).
# Used by the checker (flow/check.tcl), its own test (flow/gates.tcl), the test command, the layout
# flow and the datasheet writer. Procs raise Tcl errors; the scripts turn them into flow::die.

if {[namespace exists ::spec] && [info procs ::spec::judge] ne ""} { return }

namespace eval spec {
    variable ops {max min range abs pass}
}

proc spec::default_path {} {
    return [file join $flow::root spec fuse_reader_spec.tsv]
}

# Rows of the spec file: a list of dicts {id check applies op limit unit paper param}.
# Malformed rows stop the run: a checker that reads a limit wrong passes what it should fail. The
# limits are the specification's, frozen: there is no revision column.
proc spec::read {{path ""}} {
    variable ops
    if {$path eq ""} { set path [default_path] }
    if {![file exists $path]} { error "no spec file $path" }
    set rows {}
    set seen {}
    set n 0
    foreach line [split [flow::read_file $path] \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 8} {
            error "[file tail $path]:$n has [llength $f] tab-separated fields, not 8 (id check applies op limit unit paper parameter; limits are frozen, so there is no revision column): $line"
        }
        lassign $f id chk applies op limit unit paper param
        if {$op ni $ops} { error "[file tail $path]:$n ($id $chk): unknown operator '$op' (one of: $ops)" }
        if {[dict exists $seen $id/$chk]} { error "[file tail $path]:$n: row $id $chk appears twice" }
        dict set seen $id/$chk 1
        switch -- $op {
            pass {
                if {$limit ne "pass"} { error "[file tail $path]:$n ($id $chk): a pass row has limit 'pass', not '$limit'" }
            }
            range {
                if {![regexp {^([-+0-9.eE]+)\.\.([-+0-9.eE]+)$} $limit -> lo hi] || ![finite $lo] || ![finite $hi] || $lo >= $hi} {
                    error "[file tail $path]:$n ($id $chk): range limit '$limit' is not lo..hi with lo < hi"
                }
            }
            default {
                if {![finite $limit]} { error "[file tail $path]:$n ($id $chk): limit '$limit' is not a finite number" }
                if {$op eq "abs" && $limit < 0} { error "[file tail $path]:$n ($id $chk): an abs limit must not be negative" }
            }
        }
        lappend rows [dict create id $id check $chk applies $applies op $op limit $limit unit $unit \
                          paper $paper param $param]
    }
    if {![llength $rows]} { error "$path holds no spec rows" }
    return $rows
}

# A finite number (Tcl reads "Inf", "-Inf" and "NaN" as doubles; none of them is a measurement).
proc spec::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {$v == $v && abs($v) < 1e300}} ok]} { return 0 }
    return $ok
}

# -> PASS or FAIL. A missing, non-numeric or non-finite figure never passes a numeric row; a pass row
# passes only on the exact word "pass".
proc spec::judge {op limit value} {
    if {$op eq "pass"} { return [expr {$value eq "pass" ? "PASS" : "FAIL"}] }
    if {![finite $value]} { return FAIL }
    switch -- $op {
        max   { return [expr {$value <= $limit ? "PASS" : "FAIL"}] }
        min   { return [expr {$value >= $limit ? "PASS" : "FAIL"}] }
        abs   { return [expr {abs($value) <= $limit ? "PASS" : "FAIL"}] }
        range {
            lassign [split [string map {.. |} $limit] |] lo hi
            return [expr {$value >= $lo && $value <= $hi ? "PASS" : "FAIL"}]
        }
    }
    error "spec: unknown operator '$op'"
}

proc spec::limit_text {op limit unit} {
    switch -- $op {
        max { return "<= $limit $unit" }
        min { return ">= $limit $unit" }
        abs { return "+-$limit $unit" }
        range { return "$limit $unit" }
        pass { return "pass" }
    }
}

# Judge a run's records {id cond value unit note} against the spec rows. only: the IDs the run was
# asked for (empty: all). info: IDs of supporting figures with no row (reported, not judged).
# Returns judged lines {id check cond value unit limit paper result note}, result PASS, FAIL or info.
# A spec row (id, check) that no record reaches gives a line with cond "-", value "missing", FAIL.
# A record whose ID has rows but none that applies, whose unit is not its row's, or whose ID is neither
# a row nor a known supporting figure, is an error: the bench or the spec is wrong.
proc spec::judge_records {rows recs {only {}} {info {}}} {
    set ids {}
    foreach s $rows { dict set ids [dict get $s id] 1 }
    set lines {}
    set reached {}
    foreach r $recs {
        if {[llength $r] != 5} { error "malformed record (want id cond value unit note): $r" }
        lassign $r id cond value unit note
        if {[llength $only] && $id ni $only} continue
        if {![dict exists $ids $id]} {
            if {$id ni $info} { error "a bench reported '$id' at $cond, which is neither a spec row nor a known supporting figure" }
            lappend lines [list $id - $cond $value $unit - - info $note]
            continue
        }
        set judged 0
        foreach s $rows {
            if {[dict get $s id] ne $id || ![string match [dict get $s applies] $cond]} continue
            # a figure in another unit than its row's is off by the ratio of the units: refuse it
            if {[dict get $s op] ne "pass" && $unit ne [dict get $s unit]} {
                error "a bench reported $id at $cond in '$unit', but the spec row $id [dict get $s check] is in '[dict get $s unit]'"
            }
            set res [judge [dict get $s op] [dict get $s limit] $value]
            incr judged
            dict set reached $id/[dict get $s check] 1
            lappend lines [list $id [dict get $s check] $cond $value $unit \
                               [limit_text [dict get $s op] [dict get $s limit] [dict get $s unit]] \
                               [dict get $s paper] $res $note]
        }
        if {!$judged} { error "measured $id at $cond, but no spec row of $id applies to that condition: the spec or the bench is wrong" }
    }
    foreach s $rows {
        set id [dict get $s id]
        set chk [dict get $s check]
        if {([llength $only] && $id ni $only) || [dict exists $reached $id/$chk]} continue
        lappend lines [list $id $chk - missing [dict get $s unit] \
                           [limit_text [dict get $s op] [dict get $s limit] [dict get $s unit]] \
                           [dict get $s paper] FAIL "no record: nothing in this run measured $id $chk ([dict get $s param])"]
    }
    return $lines
}

# The list of figures not yet met: rows {id check condition-glob reason}.
proc spec::known_path {} {
    return [file join $flow::root tests cases known_failures.tsv]
}

proc spec::read_known {{path ""}} {
    if {$path eq ""} { set path [known_path] }
    if {![file exists $path]} { error "no known-failure list $path" }
    set out {}
    set n 0
    foreach line [split [flow::read_file $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 4 || [string trim [lindex $f 3]] eq ""} {
            error "[file tail $path]:$n: want 4 tab-separated fields (id check condition-glob reason), the reason not empty: $line"
        }
        lappend out $f
    }
    return $out
}

# Which entry of the known list covers a judged line: its index, or -1.
proc spec::known_index {known id chk cond} {
    set i 0
    foreach k $known {
        lassign $k kid kchk kcond
        if {$kid eq $id && $kchk eq $chk && [string match $kcond $cond]} { return $i }
        incr i
    }
    return -1
}

# Hold judged lines against the known list. Returns a dict:
#   lines   one {line verdict reason} per judged line; verdict PASS, FAIL, XFAIL (failing and listed),
#           XPASS (listed but passing: the list is out of date, which fails the run) or info
#   unused  the entries that matched no line (each fails the run: a stale entry hides nothing today,
#           but would hide a new failure tomorrow)
#   used    dict entry index -> number of lines it covered
proc spec::apply_known {lines known} {
    set out {}
    set used {}
    foreach l $lines {
        lassign $l id chk cond value unit lim paper res note
        if {$res eq "info"} { lappend out [list $l info ""]; continue }
        set i [known_index $known $id $chk $cond]
        if {$i < 0} { lappend out [list $l $res ""]; continue }
        dict incr used $i
        set why [lindex $known $i 3]
        lappend out [list $l [expr {$res eq "PASS" ? "XPASS" : "XFAIL"}] $why]
    }
    set unused {}
    set i 0
    foreach k $known {
        if {![dict exists $used $i]} { lappend unused $k }
        incr i
    }
    return [dict create lines $out unused $unused used $used]
}
