#!/usr/bin/env tclsh
# Figures in the text of the documents (README files, the blocks' about.md, the reference's notes and
# layout report, reports/main_cases.md), held against a run. A committed document states a figure of
# the design as it now is only as a figure bound to a record of the run, or in a sentence that names the
# run or commit it belongs to. Two checks per document:
#
# 1. Bound figures. A figure is bound by a tag right after it (after its unit, if it has one):
#        41.48 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout-->
#    The tag is an HTML comment, so the rendered text shows the figure alone. Its key is one of
#        ID CHECK COND          the value of the records file's record (flow::read_records)
#        ID CHECK COND #N       the N-th number of that record's note (1 = the first)
#        pex ID COND SIDE       the PEX report's figure (SIDE schematic or layout)
#        pex vref SIDE          Vref at tt/27/1.20 in the PEX report (SIDE schematic, layout or delta, mV)
#    The figure must be the run's within the tolerance of the datasheet tables (dscmp::rtol, 1 %) or
#    half a unit of its last printed digit, whichever is larger; a unit written before the tag must be
#    the record's. A key that matches no record, or two records of different value, a tag with no
#    number before it and a tag that cannot be read all fail.
#    A value the project sets rather than measures (a bench's stimulus, a tolerance, a size) is bound to
#    the file and the name that set it: 0.1 mV<!--in blocks/ref/bench/ref_benches.tcl step_band--> holds
#    when a line of that file with the word step_band has the number as a number of its own (0.1 in
#    0.1e-3 and 300 in 300n count; 130 in 1300 does not).
# 2. Unbound figures. Every other figure in the text is found and judged by its sentence: a number with
#    a unit of measure (prose::units: ppm/C, mV/V, dB, us, mV, V, %, uA, ohm, pJ, um2, ...) or a number
#    with a decimal point that is not a size (um, nm, pF, fF) must stand in a sentence that names a
#    commit this repository holds (the run or design it belongs to: git cat-file); a table row counts
#    with the paragraph just above the table (its caption). In a sentence or row that cites the paper
#    (the word "paper" or "Zhang et al.") a figure whose numbers all stand in the paper's text
#    (../shared/seeds) is the paper's and stands unbound; any other figure there is judged as above.
#    Not figures of a run, and not judged: the conditions of the specification (its
#    temperatures -40, 27, 125 C and supplies 1.08, 1.20, 1.32 V, PVT paths such as tt/27/1.20), a number
#    equal to a value the specification states in that unit (a limit of the spec tsv, or a number with
#    that unit in ../shared/spec/fuse_reader_spec.md: its conditions, limits and the paper's figures),
#    code spans and fenced code, link targets.
#    Whole numbers without a unit (counts of devices, samples, points) are not judged.
#
#   tclsh flow/prose.tcl -from TSV ?-pex REPORT? ?-update? ?FILE ...?
#
# -from    a records file (check.tcl -out; the test command's build/results/short.tsv)
# -pex     the PEX report of the same run (default: <build>/<form>/lay/pex/report.txt, form from the
#          records file's header)
# -update  write the run's figures into the bound figures (same number of decimals) instead of judging;
#          unbound figures are listed, not changed
# FILE     the documents (default: prose::documents)
# Prints TEST PASS/FAIL lines and "N passed, N failed"; exit 1 on a failure, 2 on bad input. Step 10 of
# the test command (flow/characterize.tcl -compare) runs the same checks (prose::results).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] dscompare.tcl]

namespace eval prose {
    # (prose::paper_numbers: the numbers of the paper's text, read once)
    # units of a figure a run measures (a size in um, nm, pF or fF is the schematic's and the sizes files')
    variable units {ppm/C mV/V dB us ns ms ps mV uV V % uA nA pA mA ohm kohm Mohm pJ fJ nJ uW nW mW Hz kHz MHz um2 mm2}
    variable sizes {um nm mm pF fF nF aF}
    # words after which a full stop does not end a sentence
    variable abbrev {eq eqs Eq Eqs Fig Figs al e.g i.e vs cf No Sect approx ca}
    variable commits {}
}

# The documents whose text is held: every committed Markdown file but those a command writes from the
# records (the datasheets and reports/datasheet.md, held by step 10's compare).
proc prose::documents {} {
    set root $flow::root
    set out {}
    foreach pat {README.md */README.md */*/README.md */*/*/README.md */about.md */*/about.md blocks/ref/notes.md blocks/ref/layout/report.md reports/*.md} {
        foreach f [glob -nocomplain -directory $root $pat] {
            set rel [string range $f [expr {[string length $root] + 1}] end]
            if {[string match */datasheet.md $rel] || [string match datasheet.md $rel]} continue
            if {[string match build/* $rel] || [string match tests/* $rel]} continue
            lappend out $rel
        }
    }
    return [lsort -unique $out]
}

# A number as a double, read as decimal ("018" is 18, not an octal number; Tcl's expr would refuse it):
# "" where it is not a finite number (NaN, Inf, text).
proc prose::dbl {x} {
    if {[scan [string trim $x] %f%s v rest] != 1} { return "" }
    # (Inf, and 1e400 read as Inf, are no figure either)
    if {![spec::finite $v]} { return "" }
    return $v
}

# ---- the run's figures ----------------------------------------------------------------------------------

# The PEX report (lay::pex): dict "ID COND side" -> {value unit}, "vref side" -> {value unit}; {} and a
# problem where it cannot be read.
proc prose::read_pex {path} {
    if {$path eq "" || ![file exists $path]} { return [list {} "no PEX report [expr {$path eq "" ? "(none given)" : $path}]"] }
    set d {}
    set bad {}
    foreach l [split [flow::read_file $path] \n] {
        if {[regexp {^PEX \(} $l] || [regexp {^PEX_REF (pass|fail)$} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\s+(\S+)\s+(\S+)\s+schematic\s+(\S+)\s+layout\s+(\S+)\s+(\S+)\s+(PASS|FAIL)} $l -> id cond sv lv unit -]} {
            dict set d "$id $cond schematic" [list $sv $unit]
            dict set d "$id $cond layout" [list $lv $unit]
            continue
        }
        if {[regexp {^\s+Vref tt/27/1.20: schematic (\S+) V, layout (\S+) V, delta (\S+) mV} $l -> sv lv dv]} {
            dict set d "vref schematic" [list $sv V]
            dict set d "vref layout" [list $lv V]
            dict set d "vref delta" [list $dv mV]
            continue
        }
        lappend bad "a line of the PEX report that cannot be read: $l"
    }
    if {![dict size $d]} { lappend bad "the PEX report $path holds no figure" }
    return [list $d [join $bad "; "]]
}

# The numbers of a text in order (as dscmp::tokens finds them: not part of a word), each {number unit}
# with the word after it.
proc prose::note_numbers {text} {
    # (a range's two dots separate two numbers: 0.6244..0.6270)
    set text [string map {.. "  "} $text]
    set out {}
    foreach m [regexp -all -indices -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $text] {
        lassign $m i j
        set before [expr {$i > 0 ? [string index $text [expr {$i - 1}]] : ""}]
        set after [string index $text [expr {$j + 1}]]
        if {[regexp {[A-Za-z0-9_.]} $before] || [regexp {[A-Za-z_]} $after]} continue
        set unit ""
        regexp {^\s?([A-Za-z%][A-Za-z%/]*)} [string range $text [expr {$j + 1}] end] -> unit
        lappend out [list [string range $text $i $j] $unit]
    }
    return $out
}

# The run's figure for a tag's key: {ok value unit why}.
proc prose::lookup {key recs pex pexbad} {
    set k [regexp -all -inline {\S+} $key]
    if {[lindex $k 0] eq "pex"} {
        set pk [join [lrange $k 1 end] " "]
        # (a report with a line that cannot be read is not read at all: a figure of it is never a pass)
        if {$pexbad ne ""} { return [list 0 "" "" $pexbad] }
        if {![dict exists $pex $pk]} { return [list 0 "" "" "the PEX report has no figure '$pk'"] }
        lassign [dict get $pex $pk] v u
        return [list 1 $v $u ""]
    }
    set nth ""
    if {[llength $k] == 4 && [regexp {^#([1-9][0-9]*)$} [lindex $k 3] -> nth]} {
        set k [lrange $k 0 2]
    }
    if {[llength $k] != 3} { return [list 0 "" "" "a key that is not 'ID CHECK COND', 'ID CHECK COND #N', 'pex ID COND SIDE' or 'pex vref SIDE': '$key'"] }
    set hits [lmap r $recs { if {[lrange $r 0 2] ne $k} continue; set r }]
    if {![llength $hits]} { return [list 0 "" "" "no record [join $k { }] in this run"] }
    set vals [lsort -unique [lmap r $hits { if {$nth eq ""} { lindex $r 3 } else { lindex $r end } }]]
    if {[llength $vals] != 1} { return [list 0 "" "" "[llength $hits] records [join $k { }] that differ"] }
    set r [lindex $hits 0]
    if {$nth eq ""} { return [list 1 [lindex $r 3] [lindex $r 4] ""] }
    set nums [note_numbers [lindex $r end]]
    if {$nth > [llength $nums]} { return [list 0 "" "" "the note of [join $k { }] has [llength $nums] numbers, not $nth ('[lindex $r end]')"] }
    lassign [lindex $nums [expr {$nth - 1}]] v u
    return [list 1 $v $u ""]
}

# ---- reading a document ---------------------------------------------------------------------------------

# Blank out (keep the length and line breaks of) fenced code, code spans, link targets and HTML comments
# that are not tags; tags stay.
proc prose::mask {text} {
    set out $text
    foreach re {{```.*?```} {`[^`\n]*`} {\]\([^)\n]*\)} {<!--(?!run |in ).*?-->}} {
        foreach m [regexp -all -indices -inline $re $out] {
            lassign $m i j
            set s [string range $out $i $j]
            set out [string replace $out $i $j [regsub -all {[^\n]} $s " "]]
        }
    }
    return $out
}

# The document cut into units: dicts {line text caption} where text is a sentence of a paragraph or list
# item, a heading, or a table row (caption: the paragraph above the table). Line numbers are 1-based.
proc prose::units {text} {
    variable abbrev
    set lines [split $text \n]
    # blocks: {kind first-line text}
    set blocks {}
    set cur {}
    set curline 0
    set kind ""
    set n 0
    foreach l $lines {
        incr n
        set t [string trim $l]
        set k para
        if {$t eq ""} { set k blank } elseif {[string index $t 0] eq "|"} { set k row } elseif {[regexp {^#} $t]} { set k head } elseif {[regexp {^([-*+]|\d+\.)\s} $t]} { set k item }
        if {$k eq "para" && $kind in {para item} && $cur ne ""} {
            append cur " " $t
            continue
        }
        if {$cur ne ""} { lappend blocks [list $kind $curline $cur]; set cur "" }
        if {$k eq "blank"} { set kind blank; lappend blocks [list blank $n ""]; continue }
        set kind $k
        set curline $n
        set cur $t
        if {$k in {row head}} { lappend blocks [list $kind $curline $cur]; set cur ""; set kind [expr {$k eq "row" ? "row" : "head"}] }
    }
    if {$cur ne ""} { lappend blocks [list $kind $curline $cur] }
    set out {}
    set caption ""
    set prev ""
    foreach b $blocks {
        lassign $b k line t
        if {$k eq "row"} {
            if {[regexp {^\|[\s:|-]+\|?$} $t]} continue
            lappend out [dict create line $line text $t caption $caption]
            set prev row
            continue
        }
        if {$k eq "blank"} { if {$prev ne "row"} { set prev blank }; continue }
        if {$k eq "para" || $k eq "item"} { set caption $t } else { set caption "" }
        set prev $k
        if {$k eq "head"} { lappend out [dict create line $line text $t caption ""]; continue }
        # sentences: a full stop, ! or ? and blanks before a capital, a parenthesis or a quote, unless the
        # word before is an abbreviation
        set start 0
        foreach m [regexp -all -indices -inline {[.!?]\s+(?=[A-Z(\["*_])} $t] {
            lassign $m i j
            set word ""
            regexp {([A-Za-z.]+)$} [string range $t $start [expr {$i - 1}]] -> word
            if {$word in $abbrev} continue
            lappend out [dict create line $line text [string range $t $start $i] caption ""]
            set start [expr {$j + 1}]
        }
        lappend out [dict create line $line text [string range $t $start end] caption ""]
    }
    return $out
}

# The values the specification states, {number unit} (abs): each end of every limit of the spec tsv, and
# every number with a unit in the specification's text (../shared/spec/fuse_reader_spec.md: its
# conditions, limits and the paper's figures). A missing specification is an error (the check cannot run).
proc prose::limits {} {
    set out {}
    foreach r [spec::read] {
        set lim [dict get $r limit]
        set u [lindex [dict get $r unit] 0]
        foreach x [split [string map {.. |} $lim] |] {
            if {[string is double -strict $x]} { lappend out [list [expr {abs([dbl $x])}] $u] }
        }
    }
    set md [file normalize [file join $flow::root .. shared spec fuse_reader_spec.md]]
    if {![file exists $md]} { error "no specification $md (the project runs beside shared/)" }
    foreach f [unit_tokens [flow::read_file $md]] {
        lassign $f - - text u
        foreach x [regexp -all -inline {\d+(?:\.\d+)?} [string range $text 0 end-[string length $u]]] {
            lappend out [list [dbl $x] $u]
        }
    }
    return [lsort -unique $out]
}

# Numbers with a unit of measure in a text (a list or range of numbers with one unit is one token): a list
# of {start end text unit}.
proc prose::unit_tokens {text} {
    variable units
    set num {[-+]?\d+(?:\.\d+)?}
    set join {\s*(?:\.\.|-|/|,|->|to|and)\s*}
    set ure [join [lmap u [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $units] { regsub -all {[/%]} $u {\\&} }] |]
    set out {}
    foreach m [regexp -all -indices -inline "(?:\\+-|\u00b1)?${num}(?:${join}${num})*\\s?(?:$ure)(?!\[\\w/\])" $text] {
        lassign $m i j
        if {$i > 0 && [regexp {[\w.]} [string index $text [expr {$i - 1}]]]} continue
        set f [string trim [string range $text $i $j]]
        regexp {([A-Za-z%][A-Za-z%/0-9]*)$} $f -> u
        lappend out [list $i $j $f $u]
    }
    return $out
}

# Whether a word is a commit this repository holds (cached).
proc prose::is_commit {hash} {
    variable commits
    if {[dict exists $commits $hash]} { return [dict get $commits $hash] }
    if {[catch {exec git -C $flow::root cat-file -t $hash 2>@1} t]} {
        if {[regexp {not a git repository|couldn't execute|no such file} $t]} { error "cannot tell whether '$hash' is a commit: $t" }
        set ok 0
    } else {
        set ok [expr {[string trim $t] eq "commit"}]
    }
    dict set commits $hash $ok
    return $ok
}

# Whether a text names the run it belongs to: a commit this repository holds.
proc prose::marked {text} {
    foreach h [regexp -all -inline {\m[0-9a-f]{7,40}\M} $text] {
        # (a word of letters alone is a word; one of digits alone counts only where git knows it)
        if {![regexp {[0-9]} $h]} continue
        if {[is_commit $h]} { return 1 }
    }
    return 0
}

# Whether a text cites the paper (its figures may then stand unbound, if the paper has them).
proc prose::cites_paper {text} { return [regexp -nocase {\mpaper\M|Zhang et al} $text] }

# Every number of the paper's text (../shared/seeds: Zhang et al., the document whose file name starts
# with zhang-), as abs doubles; a missing paper is an error (the check cannot run).
proc prose::paper_numbers {} {
    variable paper
    if {[info exists paper]} { return $paper }
    set f [lindex [lsort [glob -nocomplain -directory [file normalize [file join $flow::root .. shared seeds]] zhang-*.txt]] 0]
    if {$f eq ""} { error "no text of the paper (Zhang et al.) in ../shared/seeds" }
    set paper [lsort -unique -real [lmap x [regexp -all -inline {\d+(?:\.\d+)?} [flow::read_file $f]] { dbl $x }]]
    return $paper
}

# The figures of a text that the paper does not state: a figure stays when one of its numbers is not a
# number of the paper's text.
proc prose::not_paper {figs} {
    set nums [paper_numbers]
    return [lmap f $figs {
        set all 1
        foreach x [regexp -all -inline {\d+(?:\.\d+)?} $f] { if {[lsearch -exact -sorted -real $nums [dbl $x]] < 0} { set all 0 } }
        if {$all} continue
        set f
    }]
}

# Whether a number is one of the specification's supplies (the full form's VDD points, flow::conditions).
proc prose::supply {x} {
    variable supplies
    if {![info exists supplies]} { set supplies [lsort -unique -real [lmap p [flow::conditions full] { lindex $p 2 }]] }
    set v [dbl $x]
    return [expr {$v ne "" && [lsearch -exact -real $supplies $v] >= 0}]
}

# The figures of a sentence (tags removed first) that are neither conditions nor values the specification
# states: a list of texts.
proc prose::figures {text limits} {
    variable sizes
    # PVT paths (tt/27/1.20, ss/-40..125/1.08/res_bcs, mc/n=20) are conditions, not figures
    regsub -all {\m(?:tt|ss|ff|sf|fs|mc)(?:/[^\s,;:)|]+)+} $text " " text
    set out {}
    set taken {}
    # numbers with a unit of measure
    foreach tok [unit_tokens $text] {
        lassign $tok i j f u
        set nums [regexp -all -inline {\d+(?:\.\d+)?} [string range $f 0 end-[string length $u]]]
        set rest {}
        foreach x $nums {
            if {$u eq "V" && [supply $x]} continue
            if {[lsearch -exact $limits [list [dbl $x] $u]] >= 0} continue
            lappend rest $x
        }
        lappend taken [list $i $j]
        if {[llength $rest]} { lappend out $f }
    }
    # other numbers with a decimal point (not a size, a condition's supply, a version or part of a word)
    set sre [join $sizes |]
    foreach m [regexp -all -indices -inline {[-+]?\d+\.\d+} $text] {
        lassign $m i j
        set inside 0
        foreach t $taken { if {$i >= [lindex $t 0] && $j <= [lindex $t 1]} { set inside 1 } }
        if {$inside} continue
        set before [expr {$i > 0 ? [string index $text [expr {$i - 1}]] : ""}]
        set after [string range $text [expr {$j + 1}] end]
        # (W/L and other ratios written with a slash, 0.6/2, are sizes; the second end of a range 0.25..0.70
        # is a number of its own)
        set range [expr {$i > 1 && [string range $text [expr {$i - 2}] [expr {$i - 1}]] eq ".."}]
        if {(!$range && [regexp {[\w./]} $before]) || [regexp {^(?:[\w]|\.\d|/\d)} $after]} continue
        if {[regexp "^\\s?(?:$sre)\\M" $after]} continue
        set x [string trimleft [string range $text $i $j] +-]
        if {[supply $x]} continue
        lappend out [string range $text $i $j]
    }
    return $out
}

# ---- the checks ------------------------------------------------------------------------------------------

# The bound figures of a text: a list of dicts {line figure key start end number decimals unit}
# (start/end: the number's index range in the text) and a list of problems (tags that cannot be read).
proc prose::tags {text} {
    set out {}
    set bad {}
    foreach {whole kind key} [regexp -all -indices -inline {<!--(run|in)\s+([^>]*?)\s*-->} $text] {
        lassign $whole i j
        set kind [string range $text {*}$kind]
        set k [string trim [string range $text {*}$key]]
        set line [expr {[regexp -all \n [string range $text 0 $i]] + 1}]
        set before [string range $text [expr {max(0, $i - 60)}] [expr {$i - 1}]]
        set bstart [expr {max(0, $i - 60)}]
        if {![regexp -indices {([-+]?\d+(?:\.\d+)?)(\s?[A-Za-z%][A-Za-z%/0-9]*)?$} $before -> nm um]} {
            lappend bad "line $line: a tag with no number right before it (<!--$kind $k-->)"
            continue
        }
        set number [string range $before {*}$nm]
        set unit [expr {[lindex $um 0] >= 0 ? [string trim [string range $before {*}$um]] : ""}]
        set dec [expr {[regexp {\.(\d+)$} $number -> d] ? [string length $d] : 0}]
        lappend out [dict create line $line kind $kind key $k start [expr {$bstart + [lindex $nm 0]}] end [expr {$bstart + [lindex $nm 1]}] \
                         number $number decimals $dec unit $unit]
    }
    return [list $out $bad]
}

# A value a document states as set in a file (<!--in FILE NAME-->: a bench's stimulus, a size, a
# tolerance): "" where a line of FILE (relative to the repository, or ../shared/...) that holds the word
# NAME (the variable, parameter or key that sets it) also holds the number as a number of its own (not
# part of a longer number; an exponent or a SPICE scale letter may follow: 0.1 in 0.1e-3, 300 in 300n),
# else why not.
proc prose::given {number key} {
    set path [lindex $key 0]
    set name [lindex $key 1]
    if {[llength $key] != 2} { return "an 'in' tag names FILE and the NAME that sets the value on its line, not '$key'" }
    set f [file normalize [file join $flow::root $path]]
    if {![file exists $f]} { return "no file $path" }
    set x [string trimleft $number +-]
    set lines [lsearch -all -inline -regexp [split [flow::read_file $f] \n] "(^|\[^\\w\])[regsub -all {[][\\.*+?^${}()|]} $name {\\&}](\[^\\w\]|$)"]
    if {![llength $lines]} { return "$path has no line with $name" }
    foreach text $lines {
        set at 0
        while {[set i [string first $x $text $at]] >= 0} {
            set j [expr {$i + [string length $x] - 1}]
            set at [expr {$i + 1}]
            set before [expr {$i > 0 ? [string index $text [expr {$i - 1}]] : ""}]
            set after [string range $text [expr {$j + 1}] [expr {$j + 2}]]
            if {[regexp {[\w.]} $before]} continue
            if {[regexp {^(?:\d|\.\d)} $after]} continue
            return ""
        }
    }
    return "no line of $path with $name holds the number $x"
}

# Judge one document: two verdicts {ok text} (bound figures, unbound figures), and the full lists written
# to detail (a file) when given.
proc prose::check_doc {rel text recs pex pexbad limits {detail ""}} {
    variable ::dscmp::rtol
    # (a tag in a code span or fenced code is an example, not a tag: tags are read from the masked text)
    set masked [mask $text]
    lassign [tags $masked] tags bad
    set nbound [llength $tags]
    set diffs $bad
    foreach t $tags {
        dict with t {
            if {$kind eq "in"} {
                set why [given $number $key]
                if {$why ne ""} { lappend diffs "line $line: $number $unit <!--in $key-->: $why" }
                continue
            }
            lassign [lookup $key $recs $pex $pexbad] ok v u why
            if {!$ok} { lappend diffs "line $line: $number $unit <!--run $key-->: $why"; continue }
            if {[dbl $v] eq ""} { lappend diffs "line $line: $number $unit <!--run $key-->: this run gives '$v', not a number"; continue }
            # (a note's number followed by no unit of its own, the first end of a range 17..46 ps, is not
            # held to a unit)
            if {$unit ne "" && $u ne "" && $unit ne $u && $unit ne [lindex $u 0]} {
                lappend diffs "line $line: $number $unit <!--run $key-->: written in '$unit', the run's figure is in '$u'"
                continue
            }
            set n [dbl $number]
            set r [dbl $v]
            set tol [expr {max($rtol * max(abs($n), abs($r)), 0.5 * pow(10, -$decimals)) + 1e-12}]
            if {abs($n - $r) > $tol} {
                lappend diffs "line $line: $number $unit <!--run $key-->: this run [flow::fmt $v 6] $u"
            }
        }
    }
    set r1 [expr {![llength $diffs]}]
    set t1 "prose $rel: [expr {$r1 ? "every bound figure is this run's ($nbound figures; within [flow::fmt [expr {100 * $rtol}]] % or half the last printed digit)" : "[llength $diffs] of $nbound bound figures are not this run's or cannot be read ([join [lrange $diffs 0 2] {; }][expr {[llength $diffs] > 3 ? "; ..." : ""}])"}]"
    # unbound figures
        # remove the bound numbers themselves: blank each tag's number in the masked text (by position)
    set m2 $masked
    foreach t [lsort -decreasing -integer -index 0 [lmap t $tags { list [dict get $t start] [dict get $t end] }]] {
        lassign $t i j
        set m2 [string replace $m2 $i $j [string repeat " " [expr {$j - $i + 1}]]]
    }
    regsub -all {<!--(run|in)\s+[^>]*?-->} $m2 "" m2
    set loose {}
    set short {}
    set nunits 0
    foreach u [units $m2] {
        incr nunits
        set figs [figures [dict get $u text] $limits]
        if {![llength $figs]} continue
        if {[marked [dict get $u text]] || [marked [dict get $u caption]]} continue
        # a sentence (or table row) citing the paper: the paper's own figures stand unbound
        if {[cites_paper [dict get $u text]]} { set figs [not_paper $figs] }
        if {![llength $figs]} continue
        set s [regsub -all {\s+} [dict get $u text] " "]
        # (the whole sentence goes to the detail file, its start to the TEST line)
        lappend loose "line [dict get $u line]: [join $figs {, }] in \"$s\""
        lappend short "line [dict get $u line]: [join $figs {, }] in \"[string range $s 0 159][expr {[string length $s] > 160 ? "..." : ""}]\""
    }
    set r2 [expr {![llength $loose]}]
    set t2 "prose $rel: [expr {$r2 ? "every figure of a run it states is bound or names its commit ($nunits sentences and table rows read)" : "[llength $loose] sentences state figures bound to no record and naming no commit ([join [lrange $short 0 2] {; }][expr {[llength $loose] > 3 ? "; ..." : ""}])"}]"
    if {$detail ne "" && (!$r1 || !$r2)} {
        flow::write_file $detail "[join [concat [lmap d $diffs {string cat "bound: " $d}] [lmap d $loose {string cat "unbound: " $d}]] \n]\n"
        append t1 [expr {$r1 ? "" : " (all in $detail)"}]
        append t2 [expr {$r2 ? "" : " (all in $detail)"}]
    }
    return [list [list $r1 $t1] [list $r2 $t2]]
}

# The PEX report of a records file's run (its form from the header): <build>/<form>/lay/pex/report.txt
proc prose::default_pex {tsv} {
    set form [dict get [flow::records_origin $tsv] form]
    if {$form eq ""} { set form short }
    return [file join $flow::build $form lay pex report.txt]
}

# The verdicts {ok text} of the documents (paths relative to root, or absolute) against a run: recs
# (flow::read_records) and the PEX report at pexpath. detaildir: where the full lists go ("" none).
proc prose::results {recs pexpath {docs {}} {detaildir ""}} {
    if {![llength $docs]} { set docs [documents] }
    lassign [read_pex $pexpath] pex pexbad
    set limits [limits]
    set out {}
    foreach rel $docs {
        set path [expr {[file pathtype $rel] eq "absolute" ? $rel : [file join $flow::root $rel]}]
        if {![file exists $path]} { lappend out [list 0 "prose $rel: no such document"]; continue }
        set detail [expr {$detaildir ne "" ? [file join $detaildir [string map {/ _} $rel].prose.txt] : ""}]
        if {[catch {check_doc $rel [flow::read_file $path] $recs $pex $pexbad $limits $detail} v]} {
            lappend out [list 0 "prose $rel: the check could not run: $v"]
            continue
        }
        lappend out {*}$v
    }
    return $out
}

# Write the run's figures into the bound figures of the documents (same decimals); returns lines of what
# changed and what could not be bound.
proc prose::update {recs pexpath {docs {}}} {
    if {![llength $docs]} { set docs [documents] }
    lassign [read_pex $pexpath] pex pexbad
    set log {}
    foreach rel $docs {
        set path [file join $flow::root $rel]
        set text [flow::read_file $path]
        lassign [tags [mask $text]] tags bad
        foreach b $bad { lappend log "$rel $b" }
        set n 0
        foreach t [lsort -decreasing -integer -command {apply {{a b} {expr {[dict get $a start] - [dict get $b start]}}}} $tags] {
            dict with t {
                if {$kind ne "run"} continue
                lassign [lookup $key $recs $pex $pexbad] ok v u why
                if {!$ok || ![string is double -strict $v]} { lappend log "$rel line $line: <!--run $key--> not written: $why"; continue }
                set new [format "%.${decimals}f" $v]
                if {[string index $number 0] eq "+" && $v >= 0} { set new "+$new" }
                if {$new ne $number} {
                    set text [string replace $text $start $end $new]
                    lappend log "$rel line $line: $number -> $new ($key)"
                    incr n
                }
            }
        }
        if {$n} { flow::write_file $path $text }
        lappend log "$rel: [llength [lsearch -all -index 1 [lmap t $tags { list x [dict get $t kind] }] run]] figures bound to the run, $n written with a new value"
    }
    return $log
}

# (a library for flow/characterize.tcl and the cases' checks: sourcing this file does not run it)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: prose.tcl -from TSV ?-pex REPORT? ?-update? ?FILE ...?"
    set from ""
    set pexpath ""
    set update 0
    set docs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -glob -- $a {
            -from { set from [file normalize [lindex $argv [incr i]]] }
            -pex { set pexpath [file normalize [lindex $argv [incr i]]] }
            -update { set update 1 }
            -* { flow::die "unknown option '$a'; $usage" }
            default { lappend docs $a }
        }
    }
    if {$from eq ""} { flow::die "prose.tcl needs -from TSV (a records file of check.tcl -out); $usage" }
    if {![file exists $from]} { flow::die "no records file $from" }
    if {$pexpath eq ""} { set pexpath [prose::default_pex $from] }
    foreach d $docs {
        set p [expr {[file pathtype $d] eq "absolute" ? $d : [file join $flow::root $d]}]
        if {![file exists $p]} { flow::die "no document $d" }
    }
    set recs [flow::read_records $from]
    if {$update} {
        foreach l [prose::update $recs $pexpath $docs] { puts $l }
        exit 0
    }
    set pass 0
    set fail 0
    foreach l [prose::results $recs $pexpath $docs [file join $flow::build prose]] {
        lassign $l ok text
        if {$ok} { incr pass; puts "TEST PASS  $text" } else { incr fail; puts "TEST FAIL  $text" }
    }
    puts "$pass passed, $fail failed"
    exit [expr {$fail ? 1 : 0}]
}
