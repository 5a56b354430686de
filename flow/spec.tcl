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

# How far a figure is inside its limit (negative: outside), in units of the limit's own scale, so
# that figures of one row compare: the smallest margin is the worst figure of the row. A range counts
# its nearer edge (the low side is never hidden behind the largest value); a pass row is 1 or -1; a
# figure that is not a finite number is -Inf.
proc spec::margin {op limit value} {
    if {$op eq "pass"} { return [expr {$value eq "pass" ? 1.0 : -1.0}] }
    if {![finite $value]} { return -Inf }
    switch -- $op {
        max   { return [expr {$limit - $value}] }
        min   { return [expr {$value - $limit}] }
        abs   { return [expr {$limit - abs($value)}] }
        range {
            lassign [split [string map {.. |} $limit] |] lo hi
            return [expr {min($value - $lo, $hi - $value)}]
        }
    }
    error "spec: unknown operator '$op'"
}

# The worst of a row's figures: the judged line {id check cond value unit ...} with the smallest margin
# to the row's limit (spec::margin: for max the largest, for min the smallest, for abs the largest |v|,
# for a range the one nearest to either edge or farthest past one). A line with no measurement
# (spec::unmeasured: missing, none, not built) is the worst at once; a non-numeric or non-finite
# figure has margin -Inf. Of equal margins the first line is kept. row "": no spec row to hold the
# figures against (a planted fault's line): each counts as failing and the first is kept. Returns the
# line, or "" for no lines. The one place that picks a row's worst figure: the datasheets' worst column
# (flow/characterize.tcl) and the test command's list of unmet figures (flow/test.tcl) both call it,
# and make gates holds it against every row of the spec file.
proc spec::worst {row lines} {
    set found 0
    set best ""
    set bm Inf
    foreach l $lines {
        set v [lindex $l 3]
        if {[unmeasured $v]} { return $l }
        set m [expr {$row eq "" ? -1.0 : [margin [dict get $row op] [dict get $row limit] $v]}]
        if {!$found || $m < $bm} { set found 1; set best $l; set bm $m }
    }
    return $best
}

# The row {id check} of a list of spec rows, or "".
proc spec::row_of {rows id chk} {
    foreach s $rows { if {[dict get $s id] eq $id && [dict get $s check] eq $chk} { return $s } }
    return ""
}

# The list of figures not yet met (tests/cases/known_failures.tsv): rows
# {id check condition-glob best reach reason}.
#   best   the best figure measured so far and where ("<figure> at <condition> (<run>)"), or, for a row,
#          block or planted fault that has no record yet, text starting "not built"
#   reach  "-" while design work goes on; for a row that analysis and three recorded design attempts
#          show out of reach, the file (repository path) that holds them: printed apart as unmet
#   reason why the figure is not met, naming the issue that works on it by its title
# Planted faults are entries too: id FAULT, check the fault's kind, condition the block.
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
        if {[llength $f] != 6} {
            error "[file tail $path]:$n: want 6 tab-separated fields (id check condition-glob best reach reason): $line"
        }
        foreach i {0 1 2 3 4 5} name {id check condition best reach reason} {
            if {[string trim [lindex $f $i]] eq ""} { error "[file tail $path]:$n: the $name field is empty: $line" }
        }
        lappend out $f
    }
    return $out
}

proc spec::known_reason {k} { return [lindex $k 5] }
proc spec::known_best {k} { return [lindex $k 3] }
# an entry for something that has no record yet ("not built ...")
proc spec::known_unbuilt {k} { return [string match -nocase "not built*" [lindex $k 3]] }
# an entry marked out of reach: its file, else ""
proc spec::known_reach {k} { return [expr {[lindex $k 4] eq "-" ? "" : [lindex $k 4]}] }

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

# A judged line with no measurement: a row no record reached, a block with no layout, a fault not planted.
proc spec::unmeasured {value} { return [expr {$value in {missing none {not built}}}] }

# Hold judged lines against the known list. Returns a dict:
#   lines    one {line verdict reason} per judged line; verdict PASS, FAIL, XFAIL (failing and listed),
#            XPASS (listed but passing: the list is out of date, which fails the run) or info
#   unused   the entries that matched no line (each fails the run: a stale entry hides nothing today,
#            but would hide a new failure tomorrow)
#   used     dict entry index -> number of lines it covered
#   misfit   {entry-index text}: an entry "not built" that covers a measured figure (the list must give
#            its best figure now), or an entry with a best figure that covers a row with no record (the
#            record was lost); each fails the run
proc spec::apply_known {lines known} {
    set out {}
    set used {}
    set misfit {}
    foreach l $lines {
        lassign $l id chk cond value unit lim paper res note
        if {$res eq "info"} { lappend out [list $l info ""]; continue }
        set i [known_index $known $id $chk $cond]
        if {$i < 0} { lappend out [list $l $res ""]; continue }
        dict incr used $i
        set k [lindex $known $i]
        if {[known_unbuilt $k] && ![unmeasured $value]} {
            lappend misfit [list $i "entry [join [lrange $k 0 2] { }] says '[known_best $k]', but the run measured $id $chk at $cond = $value: give its best figure"]
        } elseif {![known_unbuilt $k] && [unmeasured $value]} {
            lappend misfit [list $i "entry [join [lrange $k 0 2] { }] gives a best figure, but the run has no record of $id $chk ($value at $cond): a record was lost"]
        }
        lappend out [list $l [expr {$res eq "PASS" ? "XPASS" : "XFAIL"}] [known_reason $k]]
    }
    set unused {}
    set i 0
    foreach k $known {
        if {![dict exists $used $i]} { lappend unused $k }
        incr i
    }
    return [dict create lines $out unused $unused used $used misfit $misfit]
}

# A planted fault's judged line: FAULT <kind> <block>, value caught or missed.
proc spec::fault_line {kind block caught note} {
    return [list FAULT $kind $block [expr {$caught ? "caught" : "missed"}] "" caught - [expr {$caught ? "PASS" : "FAIL"}] $note]
}

# Everything the specification asks to be there, made explicit in a run's judged lines: every spec row
# (judge_records gives a "missing" line where no record reached it), each block of the specification
# with a LAY_DRC and a LAY_LVS line, each planted fault with a FAULT line. What is absent is added as a
# failing line with no measurement, so that only an entry of the known list can cover it.
#   lines  judged lines {id check cond value unit limit paper result note}
#   req    dict blocks {b ...} faults {{kind block text} ...} (speccheck::required)
proc spec::complete {rows lines req} {
    set have {}
    foreach l $lines { dict set have [lindex $l 0]/[lindex $l 1] 1; dict set have [lindex $l 0]/[lindex $l 1]/[lindex $l 2] 1 }
    foreach s $rows {
        set id [dict get $s id]
        set chk [dict get $s check]
        if {[dict exists $have $id/$chk]} continue
        lappend lines [list $id $chk - missing [dict get $s unit] [limit_text [dict get $s op] [dict get $s limit] [dict get $s unit]] \
                           [dict get $s paper] FAIL "no record: nothing in this run measured $id $chk"]
    }
    foreach b [dict get $req blocks] {
        foreach {id chk} {LAY_DRC block LAY_LVS block} {
            if {[dict exists $have $id/$chk/$b]} continue
            lappend lines [list $id $chk $b missing "" - - FAIL "no $id record of block $b"]
        }
    }
    foreach f [dict get $req faults] {
        lassign $f kind b text
        if {[dict exists $have FAULT/$kind/$b]} continue
        lappend lines [list FAULT $kind $b "not built" "" caught - FAIL "planted fault '$text' of block $b: no FAULT record (no fault file says '# planted: $kind $b', or its run did not finish)"]
    }
    return $lines
}

# The whole verdict on a run: complete the lines, hold them against the list, check each entry's
# out-of-reach file. Returns the apply_known dict plus
#   problems  one text per faulty entry: one that matches nothing, a misfit, one marked out of reach
#             without its analysis and three attempts
#   failures  one text per failing item: a FAIL or XPASS line, and every problem
proc spec::verdict {rows lines req known} {
    set held [apply_known [complete $rows $lines $req] $known]
    set problems {}
    foreach k [dict get $held unused] {
        lappend problems "known-failure entry [join [lrange $k 0 2] { }] matches no figure of the run: remove it or correct it"
    }
    foreach m [dict get $held misfit] { lappend problems [lindex $m 1] }
    foreach k $known {
        set f [known_reach $k]
        if {$f eq ""} continue
        set why [reach_problem $f]
        if {$why ne ""} { lappend problems "entry [join [lrange $k 0 2] { }] is marked out of reach, but $why" }
    }
    set failures {}
    foreach h [dict get $held lines] {
        lassign $h l v
        if {$v in {FAIL XPASS}} { lappend failures "$v [join [lrange $l 0 3] { }]" }
    }
    dict set held problems $problems
    dict set held failures [concat $failures $problems]
    return $held
}

# An out-of-reach file must hold the analysis and three recorded design attempts: a heading that says
# "Analysis" and three headings that say "Attempt". "" when it does.
proc spec::reach_problem {path} {
    set p [file join $flow::root $path]
    if {![file exists $p]} { return "its file $path does not exist" }
    set text [flow::read_file $p]
    set na [llength [regexp -all -line -inline -nocase {^#+ .*\mAnalysis\M} $text]]
    set nt [llength [regexp -all -line -inline -nocase {^#+ .*\mAttempt\M} $text]]
    if {!$na || $nt < 3} { return "$path holds [expr {$na ? "an" : "no"}] analysis heading and $nt attempt heading(s) (want an analysis and three attempts)" }
    return ""
}
