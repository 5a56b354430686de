# The committed datasheets against the ones just written from a run's records (step 10 of the test
# command: flow/characterize.tcl -compare). Every figure a datasheet reports is held against this run's
# at the points both have: the summary table (typical, worst, the point it is at, limit, paper, result),
# every measured point (ID, check, condition -> measured, limit, result, note) and the top's read energy
# by block (point -> each block's figure); and the text around the tables (about.md, the reference's
# notes and hand analysis) must be the text written now.
#
# Numbers are equal within a relative tolerance, words exactly (dscmp::same). A table line that cannot
# be read, a key twice in a table, a committed row or point this run lacks and a point of this run the
# committed datasheet lacks all fail. Where the committed datasheet is of the other form (full against a
# short run, or the other way round), only the points both forms compute the same way are compared, and
# the output says how many were not and of which kind: Monte Carlo of another size (its condition names
# its size, n=N), points of one form only (PVT points the short form does not simulate), and the
# summary's worst, at and result columns (the worst over another set of points).

if {[namespace exists ::dscmp]} { return }

namespace eval dscmp {
    # Relative tolerance of a number, with an absolute floor for figures at zero. Reruns of one commit
    # are bit-identical on this machine (every Monte Carlo has a fixed seed), and a datasheet prints
    # 4 significant digits (flow::fmt: at most 0.05 % rounding); 1 % leaves room for a rerun on another
    # build of the simulator and for an edit that moves a figure by less than that, and fails a factor
    # of 2 (100 %), a trip level moved by 17 % and a PSRR moved by 20 dB (a factor 9 in gain, -74.8 ->
    # -55.5 dB: 26 % in the printed dB) many times over. A swapped edge, sense or worst point changes
    # words (the 'at' column, the condition, PASS/FAIL, the unit), which must be equal.
    variable rtol 0.01
    variable atol 1e-9
    # the short form's PVT points {corner temp vdd} (a condition of the full form elsewhere is of one form only)
    variable short_points {{tt 27 1.20} {ss -40 1.08} {ff 125 1.32}}
}

# A cell as {template numbers}: each number (not part of a word such as a commit hash, res_typ or 1.5u)
# replaced by #.
proc dscmp::tokens {text} {
    set tpl ""
    set nums {}
    set at 0
    foreach m [regexp -all -indices -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $text] {
        lassign $m i j
        set before [expr {$i > 0 ? [string index $text [expr {$i - 1}]] : ""}]
        set after [string index $text [expr {$j + 1}]]
        if {[regexp {[A-Za-z0-9_]} $before] || [regexp {[A-Za-z_]} $after]} continue
        append tpl [string range $text $at [expr {$i - 1}]] "#"
        lappend nums [string range $text $i $j]
        set at [expr {$j + 1}]
    }
    append tpl [string range $text $at end]
    return [list $tpl $nums]
}

# Whether two cells say the same: the same words, each number within the tolerance.
proc dscmp::same {a b} {
    variable rtol
    variable atol
    if {$a eq $b} { return 1 }
    lassign [tokens $a] ta na
    lassign [tokens $b] tb nb
    if {$ta ne $tb || [llength $na] != [llength $nb]} { return 0 }
    foreach x $na y $nb {
        if {[catch {expr {abs($x - $y) <= $rtol * max(abs($x), abs($y)) + $atol}} ok] || !$ok} { return 0 }
    }
    return 1
}

# The kind of a table from its header cells: summary, points, energy, or "" (a table of the text).
proc dscmp::kind {cells} {
    if {[lindex $cells 0] eq "ID" && [lindex $cells 1] eq "check" && [string match typical* [lindex $cells 2]]} { return summary }
    if {[lrange $cells 0 2] eq {ID check condition}} { return points }
    if {[lindex $cells 0] eq "point" && [string match RD_EPB* [lindex $cells 1]]} { return energy }
    return ""
}

proc dscmp::key {kind cells header} {
    switch -- $kind {
        summary {
            set k "[lindex $cells 0] [lindex $cells 1]"
            # LAY rows: one per block, named in the 'at' column
            if {[string match LAY_* [lindex $cells 0]]} { append k " [lindex $cells [lsearch -exact $header at]]" }
            return $k
        }
        points { return [join [lrange $cells 0 2] " "] }
        energy { return [lindex $cells 0] }
    }
}

# The stamp line of a datasheet (form, commit and records it was written from): the commit, date and
# file masked, since a rerun names its own.
proc dscmp::mask_stamp {l} {
    regsub {of commit \S+ \(records of [^,]+, [^)]+\)} $l {of commit C (records of D, F)} l
    return $l
}

# A datasheet read: dict form (short, full or "" from its stamp), text (lines outside the figure tables,
# the stamp masked), tables (kind -> dict header, rows key -> cells, order), problems (lines that cannot
# be read, keys twice, a table kind twice).
proc dscmp::parse {path} {
    set d [dict create form "" text {} tables {} problems {}]
    if {![file exists $path]} { dict lappend d problems "no file $path"; return $d }
    set lines [split [flow::read_file $path] \n]
    set n [llength $lines]
    set i 0
    while {$i < $n} {
        set l [lindex $lines $i]
        incr i
        if {[regexp {^Written by `make characterize`} $l]} {
            if {[regexp {from the \*\*(short|full) form\*\*} $l -> f]} { dict set d form $f }
            dict lappend d text [mask_stamp $l]
            continue
        }
        if {[string index $l 0] ne "|"} { dict lappend d text $l; continue }
        # a table: its header, then the separator, then rows up to the first line that is not a table line
        set header [lmap c [lrange [split $l |] 1 end-1] { string trim $c }]
        set kind [kind $header]
        if {$kind eq ""} {
            dict lappend d text $l
            while {$i < $n && [string index [lindex $lines $i] 0] eq "|"} { dict lappend d text [lindex $lines $i]; incr i }
            continue
        }
        if {[dict exists $d tables $kind]} { dict lappend d problems "line $i: a second $kind table" }
        set t [dict create header $header rows {} order {}]
        if {![regexp {^\|(\s*:?-+:?\s*\|)+\s*$} [lindex $lines $i]]} {
            dict lappend d problems "line [expr {$i + 1}]: no separator line under the $kind table's header: [lindex $lines $i]"
        } else {
            incr i
        }
        while {$i < $n && [string index [lindex $lines $i] 0] eq "|"} {
            set r [lindex $lines $i]
            incr i
            if {[string index [string trimright $r] end] ne "|"} {
                dict lappend d problems "line $i: a table line that does not end with '|': $r"
                continue
            }
            set cells [lmap c [lrange [split $r |] 1 end-1] { string trim $c }]
            if {[llength $cells] != [llength $header]} {
                dict lappend d problems "line $i: [llength $cells] cells where the $kind table has [llength $header]: $r"
                continue
            }
            set k [key $kind $cells $header]
            if {[dict exists $t rows $k]} {
                dict lappend d problems "line $i: '$k' a second time in the $kind table"
                continue
            }
            dict set t rows $k $cells
            dict lappend t order $k
        }
        dict set d tables $kind $t
    }
    return $d
}

# Whether a condition is a PVT point the short form does not simulate (corner/temp/vdd, either of temp and
# vdd a sweep from..to): such a point of the full form has nothing to be held against in a short run.
proc dscmp::full_only {cond} {
    variable short_points
    set f [split $cond /]
    if {[llength $f] < 3} { return 0 }
    lassign $f c t v
    if {$c ni {tt ss ff sf fs}} { return 0 }
    foreach p $short_points {
        lassign $p pc pt pv
        if {$c eq $pc && ($t eq $pt || [string match *..* $t]) && ($v eq $pv || [string match *..* $v])} { return 0 }
    }
    return 1
}

# The condition of a key of a table kind ("" where it has none)
proc dscmp::key_cond {kind k} {
    switch -- $kind {
        points { return [lindex $k 2] }
        energy { return $k }
    }
    return ""
}

# Why a key of one side only is not compared where the forms differ ("" where it must be compared)
proc dscmp::other_form_reason {kind k} {
    set cond [key_cond $kind $k]
    if {[string match */n=* $cond]} { return "Monte Carlo points of another size" }
    if {[full_only $cond]} { return "points of the full form only" }
    return ""
}

# Hold the committed datasheet (old, dscmp::parse) against the one written now (new). cross: the forms
# differ. Returns dict ok, text (the TEST line's words after the datasheet's name), ids (IDs that differ)
# and diffs (every difference, for a reader of the whole list).
proc dscmp::figures {old new} {
    variable rtol
    set cross [expr {[dict get $old form] ne "" && [dict get $new form] ne "" && [dict get $old form] ne [dict get $new form]}]
    set diffs {}
    set missing {}
    set extra {}
    set ids {}
    set counts {}
    set skipped {}
    foreach p [dict get $old problems] { lappend diffs "committed datasheet: $p" }
    foreach p [dict get $new problems] { lappend diffs "datasheet written now: $p" }
    dict for {kind t} [dict get $new tables] {
        if {![dict exists $old tables $kind]} {
            lappend diffs "the committed datasheet has no $kind table"
            continue
        }
        set o [dict get $old tables $kind]
        if {[dict get $o header] ne [dict get $t header]} {
            lappend diffs "$kind table header: committed '[join [dict get $o header] { | }]', now '[join [dict get $t header] { | }]'"
            continue
        }
        set header [dict get $t header]
        # the columns compared: all but the key's; across forms the summary's typical, limit, paper and link
        set cols {}
        for {set c 0} {$c < [llength $header]} {incr c} {
            set name [lindex $header $c]
            if {$kind eq "summary" && $name in {ID check}} continue
            if {$kind eq "points" && $name in {ID check condition}} continue
            if {$kind eq "energy" && $name eq "point"} continue
            if {$cross && $kind eq "summary" && $name in {worst at result}} {
                # (counted once per row below)
                continue
            }
            lappend cols $c
        }
        set n 0
        foreach k [dict get $o order] {
            if {![dict exists $t rows $k]} {
                set why [expr {$cross ? [other_form_reason $kind $k] : ""}]
                if {$why ne ""} { dict incr skipped "committed $why"; continue }
                lappend missing "$k ($kind)"
                lappend ids [lindex $k 0]
                continue
            }
            incr n
            if {$cross && $kind eq "summary"} { dict incr skipped "summary rows' worst, at and result (the worst over the other form's points)" }
            set a [dict get $o rows $k]
            set b [dict get $t rows $k]
            foreach c $cols {
                if {[same [lindex $a $c] [lindex $b $c]]} continue
                lappend diffs "$k [lindex $header $c]: committed [lindex $a $c], run [lindex $b $c]"
                lappend ids [expr {$kind eq "energy" ? "RD_EPB (energy by block)" : [lindex $k 0]}]
            }
        }
        foreach k [dict get $t order] {
            if {[dict exists $o rows $k]} continue
            set why [expr {$cross ? [other_form_reason $kind $k] : ""}]
            if {$why ne ""} { dict incr skipped "this run's $why"; continue }
            lappend extra "$k ($kind)"
            lappend ids [lindex $k 0]
        }
        dict set counts $kind $n
    }
    dict for {kind t} [dict get $old tables] {
        if {![dict exists $new tables $kind]} { lappend diffs "a $kind table the datasheet written now does not have" }
    }
    set ids [lsort -unique $ids]
    set ok [expr {![llength $diffs] && ![llength $missing] && ![llength $extra]}]
    set what [join [lmap {k v} $counts { set x "$v [dict get {summary {summary rows} points points energy {energy rows}} $k]" }] {, }]
    set text ""
    if {$ok} {
        append text "every figure as this run's: $what compared (numbers within [flow::fmt [expr {100 * $rtol}]] %, words exact)"
    } else {
        set parts {}
        if {[llength $diffs]} { lappend parts "[llength $diffs] differ from this run or cannot be read ([join [lrange $diffs 0 3] {; }][expr {[llength $diffs] > 4 ? "; ..." : ""}])" }
        if {[llength $missing]} { lappend parts "[llength $missing] committed rows or points this run does not have ([join [lrange $missing 0 3] {; }][expr {[llength $missing] > 4 ? "; ..." : ""}])" }
        if {[llength $extra]} { lappend parts "[llength $extra] points of this run the committed datasheet does not have ([join [lrange $extra 0 3] {; }][expr {[llength $extra] > 4 ? "; ..." : ""}])" }
        append text "stale figures, IDs [join $ids {, }]: [join $parts {; }] ($what compared, numbers within [flow::fmt [expr {100 * $rtol}]] %, words exact)"
    }
    if {$cross} {
        append text "; committed [dict get $old form] form against this run's [dict get $new form] form, not compared: [join [lmap {k v} $skipped { set x "$v $k" }] {, }]"
        if {![dict size $skipped]} { append text "nothing" }
    }
    return [dict create ok $ok text $text ids $ids diffs [concat $diffs [lmap m $missing { set x "committed only: $m" }] [lmap m $extra { set x "this run only: $m" }]]]
}

# The text around the tables (about.md, the reference's notes and hand analysis, the stamp with commit and
# date masked): the committed datasheet's must be the text written now. Across forms the stamp lines (which
# name the form and its Monte Carlo sizes) are left out, and the output says so.
proc dscmp::text {old new} {
    set cross [expr {[dict get $old form] ne "" && [dict get $new form] ne "" && [dict get $old form] ne [dict get $new form]}]
    set a [dict get $old text]
    set b [dict get $new text]
    if {$cross} {
        set a [lsearch -all -inline -not $a {Written by `make characterize`*}]
        set b [lsearch -all -inline -not $b {Written by `make characterize`*}]
    }
    # trailing blanks and blank lines at the end do not count
    set a [lmap l $a { string trimright $l }]
    set b [lmap l $b { string trimright $l }]
    while {[llength $a] && [lindex $a end] eq ""} { set a [lrange $a 0 end-1] }
    while {[llength $b] && [lindex $b end] eq ""} { set b [lrange $b 0 end-1] }
    set note [expr {$cross ? " (the stamp lines, which name the other form, left out)" : ""}]
    if {$a eq $b} { return [list 1 "the text around the tables is the text written now ([llength $b] lines)$note"] }
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set ca [string range [lindex $a $i] 0 100]
    set cb [string range [lindex $b $i] 0 100]
    return [list 0 "the text around the tables is not the text written now (about.md, notes, hand analysis or the stamp's form and sizes): [llength $a] committed lines, [llength $b] now, first difference at text line [expr {$i + 1}]: committed '$ca', now '$cb'$note"]
}
