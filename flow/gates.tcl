#!/usr/bin/env tclsh
# make gates: a test of the checker itself. For every row of the spec file (every ID and check kind:
# typ, pvt, mc, corner, block, ...) it feeds the checker's own judging code (spec::judge_records, what
# flow/check.tcl runs) a record just inside and just past each edge of the limit (relative step 1e-6,
# or one count for counted units), at the limit itself, and the figures that must never pass
# (non-finite, non-numeric, missing); at each of those points spec::margin (what orders a row's
# figures from best to worst) must agree in sign with the verdict. The cases are derived from the spec
# file, so a new row gets its cases without new code. Then the known-failure list logic (XFAIL, XPASS,
# stale entries) and the checker's refusals (a record no row applies to, an unknown figure). Then the
# worst figure of each row (spec::worst, the datasheets' worst column and the test command's list of
# unmet figures): sets of unequal figures derived from the row's operator and limit, each in every
# order, must give the one nearest to or farthest past the limit (for a range, either edge), and a
# figure that is missing or not a number is always the worst. Then the figures a bench reduces from
# several measurements (FS_MARGIN, FS_RTRIP_SPREAD, REF_TC mc-all, ...), on unequal inputs in every
# order. Last, the planted test bugs of tests/cases/worst/*.patch: each applied to a copy of flow/ in
# the build folder, whose gates (run with -plants 0) must fail.
#
#   tclsh flow/gates.tcl ?-spec FILE? ?-v 1? ?-plants 0?
#
# Prints one line per spec row (its cases and their verdicts), one per row for its worst figure, one
# per other check, "gates: N cases over M checks" and the test command's last line "N passed,
# N failed" (a row passes when every one of its cases does).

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
            # the margin that picks a row's worst figure, at the same point
            incr cases
            set mb [margin_bad $row $label $value]
            if {$mb ne ""} { lappend bad $mb }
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
    worst_rows $rows
    bench_figures $rows
    stated_edges
}

# spec::margin (what spec::worst orders a row's figures by) at one case of cases_for: its sign agrees
# with spec::judge (a figure that passes has a margin >= 0, one that fails < 0), a figure at the limit
# has margin 0 and one inside it (or the word pass) a margin > 0. "" when it does, else the fault.
proc gates::margin_bad {row label value} {
    set op [dict get $row op]
    set lim [dict get $row limit]
    set j [spec::judge $op $lim $value]
    if {[catch {spec::margin $op $lim $value} m]} { return "$label: spec::margin stops: $m" }
    if {![string is double -strict $m]} { return "$label ([flow::fmt $value 10]): margin '$m' is not a number" }
    set what "$label ([flow::fmt $value 10]): judged $j, margin [flow::fmt $m 6]"
    if {($j eq "PASS") != ($m >= 0)} { return "$what: the sign of the margin disagrees with the verdict" }
    if {[string match "*at limit" $label] && $m != 0} { return "$what: want margin 0 at the limit" }
    if {$j eq "PASS" && ![string match "*at limit" $label] && !($m > 0)} { return "$what: want a margin > 0 inside the limit" }
    return ""
}

# Every order of a list.
proc gates::orders {xs} {
    if {[llength $xs] <= 1} { return [list $xs] }
    set out {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        foreach rest [orders [lreplace $xs $i $i]] { lappend out [concat [list [lindex $xs $i]] $rest] }
    }
    return $out
}

# Sets of unequal figures of one row for spec::worst, the worst first: {label worst other ?other?}.
# Derived from the row's operator and limit: for max the larger, for min the smaller, for abs the larger
# |v| (either sign), for a range the one nearer to an edge or farther past one (near the low edge
# against one farther from the high edge and the other way round), inside the limit and past it, at a
# step of 1e-6 of the limit and at 10 %; then a figure with no measurement or not a number, always the
# worst.
proc gates::worst_sets {row} {
    set op [dict get $row op]
    set lim [dict get $row limit]
    set unit [dict get $row unit]
    set sets {}
    switch -- $op {
        pass {
            lappend sets [list "fail vs pass" fail pass] [list "missing vs pass" missing pass] \
                [list "PASS (not the word) vs pass" PASS pass] [list "missing, fail, pass" missing fail pass]
            return $sets
        }
        max - min {
            # s: the direction past the limit
            set s [expr {$op eq "max" ? 1 : -1}]
            set d [step $lim $unit]
            foreach {sc del} [list step $d "10 %" [expr {max(10 * $d, 0.1 * abs($lim))}]] {
                set p1 [expr {$lim + $s * $del}]
                set p2 [expr {$lim + 2 * $s * $del}]
                set i1 [expr {$lim - $s * $del}]
                set i2 [expr {$lim - 2 * $s * $del}]
                lappend sets [list "$sc: both inside" $i1 $i2] [list "$sc: one past" $p1 $i1] \
                    [list "$sc: both past" $p2 $p1] [list "$sc: past, inside, farther inside" $p1 $i1 $i2]
            }
            set good $i1
            set past $p1
        }
        abs {
            set d [step $lim $unit]
            foreach {sc del} [list step $d "10 %" [expr {max(10 * $d, 0.1 * $lim)}]] {
                set p1 [expr {$lim + $del}]
                set p2 [expr {$lim + 2 * $del}]
                set i1 [expr {$lim - $del}]
                set i2 [expr {$lim - 2 * $del}]
                if {$i2 > 0} {
                    lappend sets [list "$sc: both inside, the negative larger" [expr {-$i1}] $i2] \
                        [list "$sc: both inside, the positive larger" $i1 [expr {-$i2}]] \
                        [list "$sc: past, inside, farther inside" [expr {-$p1}] $i1 [expr {-$i2}]]
                }
                lappend sets [list "$sc: negative past, positive inside" [expr {-$p1}] $i1] \
                    [list "$sc: positive past, negative inside" $p1 [expr {-$i1}]] \
                    [list "$sc: both past" [expr {-$p2}] $p1]
            }
            set good [expr {-$lim + $d}]
            set past [expr {-$p1}]
        }
        range {
            lassign [split [string map {.. |} $lim] |] lo hi
            set w [expr {$hi - $lo}]
            set dl [step $lo $unit]
            set dh [step $hi $unit]
            set x [list apply {{a f w} { expr {$a + $f * $w} }}]
            lappend sets \
                [list "inside: near lo vs farther from hi" [{*}$x $lo 0.1 $w] [{*}$x $hi -0.3 $w]] \
                [list "inside: near hi vs farther from lo" [{*}$x $hi -0.1 $w] [{*}$x $lo 0.3 $w]] \
                [list "past lo vs inside, farther from hi" [{*}$x $lo -0.1 $w] [{*}$x $hi -0.3 $w]] \
                [list "past hi vs inside, farther from lo" [{*}$x $hi 0.1 $w] [{*}$x $lo 0.3 $w]] \
                [list "just past lo vs just inside hi" [expr {$lo - $dl}] [expr {$hi - $dh}]] \
                [list "just past hi vs just inside lo" [expr {$hi + $dh}] [expr {$lo + $dl}]] \
                [list "farther past lo vs past hi" [{*}$x $lo -0.2 $w] [{*}$x $hi 0.1 $w]] \
                [list "farther past hi vs past lo" [{*}$x $hi 0.2 $w] [{*}$x $lo -0.1 $w]] \
                [list "past lo, near hi, middle" [{*}$x $lo -0.1 $w] [{*}$x $hi -0.1 $w] [{*}$x $lo 0.5 $w]]
            set good [{*}$x $lo 0.5 $w]
            set past [expr {$lo - $dl}]
        }
    }
    lappend sets [list "missing vs inside" missing $good] [list "missing vs past" missing $past] \
        [list "not built vs past" "not built" $past] [list "none vs inside" none $good] \
        [list "NaN vs inside" NaN $good] [list "-Inf vs past" -Inf $past] [list "Inf vs inside" Inf $good] \
        [list "non-numeric vs past" fail $past]
    return $sets
}

# The judged lines of one row for records {id cond value unit note}.
proc gates::row_lines {rows row recs} {
    set out {}
    foreach l [spec::judge_records $rows $recs] {
        if {[lindex $l 0] eq [dict get $row id] && [lindex $l 1] eq [dict get $row check]} { lappend out $l }
    }
    return $out
}

# spec::worst, which picks a row's worst figure for the datasheets and the list of unmet figures, on
# every row: each set of worst_sets in every order must give its worst figure.
proc gates::worst_rows {rows} {
    variable cases
    foreach row $rows {
        set id [dict get $row id]
        set chk [dict get $row check]
        set unit [dict get $row unit]
        set cond [cond_for [dict get $row applies]]
        set bad {}
        set n 0
        foreach set [worst_sets $row] {
            set vals [lrange $set 1 end]
            set idx {}
            for {set i 0} {$i < [llength $vals]} {incr i} { lappend idx $i }
            foreach order [orders $idx] {
                incr n
                incr cases
                set recs [lmap i $order { list $id $cond [lindex $vals $i] $unit v$i }]
                if {[catch {spec::worst $row [row_lines $rows $row $recs]} w]} { lappend bad "[lindex $set 0]: spec::worst stops: $w"; continue }
                if {[lindex $w 8] ne "v0"} {
                    lappend bad "[lindex $set 0] (given [join [lmap i $order {flow::fmt [lindex $vals $i] 10}] {, }]): want [flow::fmt [lindex $vals 0] 10], got [expr {$w eq "" ? "nothing" : [flow::fmt [lindex $w 3] 10]}]"
                }
            }
        }
        set lim [spec::limit_text [dict get $row op] [dict get $row limit] $unit]
        tally_row "worst of $id $chk ($lim): $n orders of unequal figures" [expr {![llength $bad]}] \
            [expr {[llength $bad] ? [join $bad {; }] : "[llength [worst_sets $row]] sets, each in every order"}]
    }
    # no figure, one figure
    incr cases 2
    set row [lindex $rows 0]
    set one [row_lines $rows $row [list [list [dict get $row id] [cond_for [dict get $row applies]] missing [dict get $row unit] v0]]]
    tally_row "worst of no figures is none, of one figure that figure" \
        [expr {[spec::worst $row {}] eq "" && [spec::worst $row $one] eq [lindex $one 0]}] "one: [spec::worst $row $one]"
}

# The figures a bench reduces from several measurements to one (the worst, least or largest of them),
# each on unequal inputs in every order: where a spec row judges the figure, the bench's pick must be
# the one spec::worst picks on that row.
proc gates::bench_figures {rows} {
    variable cases
    foreach f {blocks/ref/bench/ref_benches.tcl blocks/fsense/bench/fsense_benches.tcl
               blocks/latch/bench/latch_benches.tcl blocks/inbuf/bench/inbuf_benches.tcl} {
        if {[catch {uplevel #0 [list source [file join $flow::root $f]]} err]} {
            incr cases
            tally_row "bench figures: $f is sourced" 0 $err
            return
        }
    }
    # the figure spec::worst picks of row (id, check) among values
    set pick {{rows id chk vals} {
        set row [spec::row_of $rows $id $chk]
        set cond [gates::cond_for [dict get $row applies]]
        set recs [lmap v $vals { list $id $cond $v [dict get $row unit] "" }]
        return [lindex [spec::worst $row [gates::row_lines $rows $row $recs]] 3]
    }}
    # FS_MARGIN of a point: the least of its levels' margins
    set bad {}
    set n 0
    foreach vals {{4.847 5.957 5.945} {2.9 3.1} {6.70 11.99 5.94 9.95}} {
        foreach o [orders $vals] {
            incr n
            set want [apply $pick $rows FS_MARGIN pvt $o]
            set got [fsense::margin_figure $o]
            if {$got != $want} { lappend bad "given $o: want $want (spec::worst on FS_MARGIN pvt), got $got" }
        }
    }
    incr cases $n
    tally_row "bench figure FS_MARGIN (fsense::margin_figure) is the level margin spec::worst picks: $n orders" [expr {![llength $bad]}] [join $bad {; }]
    # FS_RTRIP_SPREAD pvt: of trip -3 sigma and trip +3 sigma, the one nearer an edge of the row's range
    set bad {}
    set n 0
    foreach pair {{0.95 1.1} {0.85 1.05} {0.65 1.2} {0.9 1.35} {0.75 1.28} {0.72 1.25}} {
        foreach o [orders $pair] {
            incr n
            set want [apply $pick $rows FS_RTRIP_SPREAD pvt $o]
            set got [fsense::spread_figure {*}$o]
            if {$got != $want} { lappend bad "given $o: want $want (spec::worst on FS_RTRIP_SPREAD pvt), got $got" }
        }
    }
    incr cases $n
    tally_row "bench figure FS_RTRIP_SPREAD pvt (fsense::spread_figure) is the edge spec::worst picks: $n orders" [expr {![llength $bad]}] [join $bad {; }]
    # REF_TC mc-all: the sample with the largest box TC
    set bad {}
    set n 0
    foreach vals {{40.2 117.0 63.5} {52.3 48.1} {99.0 101.0 12.5 30.0}} {
        foreach o [orders $vals] {
            incr n
            set want [apply $pick $rows REF_TC mc-all $o]
            set i [ref::worst_sample $o]
            if {[lindex $o $i] != $want} { lappend bad "given $o: want $want (spec::worst on REF_TC mc-all), got sample $i ([lindex $o $i])" }
        }
    }
    incr cases $n
    tally_row "bench figure REF_TC mc-all (ref::worst_sample) is the sample spec::worst picks: $n orders" [expr {![llength $bad]}] [join $bad {; }]
    # figures with no row of their own or a spread: the largest (a time, a current, an energy, a
    # deviation) or {largest least}
    set bad {}
    set n 0
    foreach vals {{0.9512 0.9587 0.9549} {0.95 0.96}} {
        foreach o [orders $vals] {
            incr n
            lassign [ref::extremes $o] mx mn
            if {$mx != [lindex $vals 1] || $mn != [lindex $vals 0]} { lappend bad "ref::extremes $o: want {[lindex $vals 1] [lindex $vals 0]}, got {$mx $mn}" }
        }
    }
    foreach {name vals want} {
        latch::slowest {1.2e-9 3.4e-9 2.1e-9} 3.4e-9
        fsense::largest {2.71 3.05 2.98} 3.05
    } {
        foreach o [orders $vals] {
            incr n
            set got [$name $o]
            if {$got != $want} { lappend bad "$name $o: want $want, got $got" }
        }
    }
    foreach o [orders {3.2 5.1}] {
        incr n
        set got [inbuf::idd_figure {*}$o]
        if {$got != 5.1} { lappend bad "inbuf::idd_figure $o: want 5.1, got $got" }
    }
    # INBUF_TPD / INBUF_SLEW: two buffers' lines in both orders
    set la {IBTPD a 1.0e-10 3.0e-10 2.0e-11 5.0e-11}
    set lb {IBTPD b 2.0e-10 1.0e-10 6.0e-11 1.0e-11}
    foreach o [list [list $la $lb] [list $lb $la]] {
        incr n
        set m [regexp -all -inline -line {^IBTPD (\S+) (\S+) (\S+) (\S+) (\S+)$} [join $o \n]]
        lassign [inbuf::slowest $m] worst wat wslew nogo
        if {$worst != 3.0e-10 || $wat ne "a fall" || $wslew != 6.0e-11 || [llength $nogo]} {
            lappend bad "inbuf::slowest on [join [lmap l $o {lindex $l 1}] ,]: want 3e-10 at 'a fall', slew 6e-11; got $worst at '$wat', slew $wslew, not seen {$nogo}"
        }
    }
    # REF_STEP dev: the largest deviation from the value before the step, either sign first
    foreach o {{0.005 -0.008} {-0.008 0.005}} {
        incr n
        set rs [list {0.0 0 1.0} {0.5 0 1.0} [list 1.1 0 [expr {1.0 + [lindex $o 0]}]] [list 1.2 0 [expr {1.0 + [lindex $o 1]}]] {1.5 0 1.0} {2.0 0 1.0}]
        set dev [lindex [ref::step_measure $rs 1.0] 0]
        if {abs($dev - 0.008) > 1e-12} { lappend bad "ref::step_measure with deviations $o: want 0.008, got $dev" }
    }
    incr cases $n
    tally_row "bench figures with no row of their own (ref::extremes, latch::slowest, fsense::largest, inbuf::idd_figure, inbuf::slowest, ref::step_measure) pick the largest: $n orders" \
        [expr {![llength $bad]}] [join $bad {; }]
    # FS_TRIP: a margin level's trip over the normal trip, on trips as ngspice echoes them (a whole number
    # of ohms has no decimal point), each way round
    set bad {}
    set n 0
    foreach {tl tn want} {2100 1400 1.5 1400 2100 0.666667 933 1400 0.666429 1400 933 1.500536 2100.0 1400 1.5 1400 2100.0 0.666667} {
        incr n
        set got [fsense::trip_ratio $tl $tn]
        if {abs($got - $want) > 1e-6 * $want} { lappend bad "fsense::trip_ratio $tl $tn: want $want, got $got" }
    }
    incr cases $n
    tally_row "bench ratio FS_TRIP (fsense::trip_ratio) on whole-number and decimal trips, each way round: $n cases" \
        [expr {![llength $bad]}] [join $bad {; }]
}

# The stated-figure check (flow/stated.tcl: a figure a document states, against the run's record) on one
# line of the list (a normal trip level stated at 1400 ohm, tolerance 5 %): records just inside and just
# past the tolerance on each side, written as whole numbers and with a decimal point, and records that
# are not numbers or not there.
proc gates::stated_edges {} {
    variable cases
    source [file join $flow::root flow stated.tcl]
    # (a document of the gate's own, so a copy of flow/ without the repository's documents runs it too)
    set doc [file join $flow::build gates stated_doc.md]
    flow::write_file $doc "The trip levels normal 1.4 kohm.\n"
    set list [file join $flow::build gates stated_list.tsv]
    flow::write_file $list "$doc\ttrip levels normal 1.4 kohm\tFS_RTRIP\t-\ttt/27/1.20/res_typ/normal\t1400\tohm\t0.05\tgate case\n"
    set bad {}
    set seen {}
    foreach {got want} {1470 1 1471 0 1330 1 1329 0 1475 0 1340 1 1400 1 1470.0 1 1471.0 0 1330.0 1 1329.0 0
                        1475.0 0 1340.0 1 1.475e3 0 1.34e3 1 NaN 0 Inf 0 {} 0 fail 0} {
        incr cases
        set recs [list [list FS_RTRIP - tt/27/1.20/res_typ/normal $got ohm - - - gate]]
        set r [stated::results $list $recs]
        set ok [expr {[llength $r] == 1 ? [lindex $r 0 0] : "[llength $r] verdicts"}]
        lappend seen "$got=[expr {$ok eq 1 ? "PASS" : "FAIL"}]"
        if {$ok ne $want} { lappend bad "record '$got' against 1400 ohm +-5 %: want [expr {$want ? "PASS" : "FAIL"}], got [expr {$ok eq 0 ? "FAIL" : $ok}] ([lindex $r 0 1])" }
    }
    incr cases
    set r [stated::results $list {}]
    if {[llength $r] != 1 || [lindex $r 0 0]} { lappend bad "no record: want FAIL, got [lindex $r 0 0]" }
    tally_row "stated figures (flow/stated.tcl) on 1400 ohm +-5 %: just inside and past each side, whole numbers and decimals, non-numbers, no record ([llength $seen] records and none)" \
        [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : [join $seen {, }]}]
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

# The planted test bugs of tests/cases/worst/*.patch: a copy of flow/, spec/ and the bench scripts in
# the build folder, each patch applied to it (patch, no fuzz: a patch that no longer applies fails),
# and the copy's own gates run (without this step) must fail: end with its summary and at least one
# failed check. The unpatched copy first: it must pass, so that a failure of a patched copy is the
# patch's.
# Run a copy's gates.tcl: {exit-code output}.
proc gates::run_copy {dst} {
    return [flow::exec_status tclsh [file join $dst flow gates.tcl] -plants 0]
}

proc gates::plants {} {
    variable cases
    set patches [lsort [glob -nocomplain -directory [file join $flow::root tests cases worst] *.patch]]
    incr cases
    if {![llength $patches]} { tally_row "planted test bugs: tests/cases/worst holds a patch" 0 "none found"; return }
    set base [file join $flow::build gates plants_[pid]]
    set dst [file join $base copy]
    flow::copy_checker $dst
    lassign [run_copy $dst] code out
    set ok [regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]
    tally_row "planted test bugs: the unpatched copy of flow/ passes its gates" [expr {$code == 0 && $ok && $nf == 0}] \
        "exit $code, [expr {$ok ? "$np passed, $nf failed" : "no summary"}][expr {$code ? ": [string range $out end-400 end]" : ""}]"
    foreach p $patches {
        incr cases
        set name [file tail $p]
        set first [lindex [split [flow::read_file $p] \n] 0]
        if {![string match "# deliberate test bug: *" $first]} {
            tally_row "planted test bug $name" 0 "its first line is not '# deliberate test bug: ...'"
            continue
        }
        flow::copy_checker $dst
        set status [catch {exec patch -f -s -F 0 -p1 --no-backup-if-mismatch --reject-file=- -d $dst -i $p 2>@1} msg]
        if {$status} { tally_row "planted test bug $name" 0 "the patch does not apply to a copy of the tree: $msg"; continue }
        lassign [run_copy $dst] code out
        set ok [regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]
        set fails [lmap {- f} [regexp -all -line -inline {^TEST FAIL\s+gate ([^:]*)} $out] { set f }]
        tally_row "planted test bug $name: the patched copy's gates fail" [expr {$code != 0 && $ok && $nf > 0}] \
            "exit $code, [expr {$ok ? "$np passed, $nf failed[expr {[llength $fails] ? " ([join $fails {; }])" : ""}]" : "no summary: [string range $out end-400 end]"}]"
    }
    file delete -force $base
}

set specpath ""
set plants 1
foreach {k v} $argv {
    switch -- $k {
        -spec { set specpath $v }
        -v { set gates::verbose 1 }
        -plants { set plants $v }
        default { flow::die "usage: gates.tcl ?-spec FILE? ?-v 1? ?-plants 0?" }
    }
}
gates::run $specpath
if {$plants} { gates::plants }
puts "gates: $gates::cases cases over [expr {$gates::rows_ok + $gates::rows_bad}] checks"
puts "$gates::rows_ok passed, $gates::rows_bad failed"
exit [expr {$gates::rows_bad ? 1 : 0}]
