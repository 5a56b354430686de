#!/usr/bin/env tclsh
# Main job: full form of every bench, then the datasheets: blocks/*/datasheet.md and top/datasheet.md
# (+ plots), reports/datasheet.md (every spec row). Progress goes to stderr; the checker's table to
# build/results/full.txt.
#
#   tclsh flow/characterize.tcl ?-from TSV?
#
# -from writes the datasheets from an existing records file (the checker's -out) instead of running the
# benches, for example after one bench was re-run; the datasheets then name that file.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]

set root $flow::root
set from ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-from"} {
    set from [file normalize [lindex $argv 1]]
    if {![file exists $from]} { flow::die "no records file $from" }
} elseif {[llength $argv]} {
    flow::die "usage: characterize.tcl ?-from TSV?"
}
flow::require_kit
set t0 [clock seconds]
set res [flow::mkdir $flow::build results]

if {$from eq ""} {
    flow::note "characterize: hand analysis"
    exec python3 [file join $root blocks ref hand ref_hand.py] >@ stderr 2>@ stderr

    flow::note "characterize: full form of every bench (this takes over an hour on 6 cores)"
    set tsv [file join $res full.tsv]
    # the checker exits 1 when a point fails: its table is the result either way
    catch {exec tclsh [file join $root flow check.tcl] -form full -out $tsv -dump [file join $res dump] 2>@ stderr} table
    regsub {\nchild process exited abnormally$} $table {} table
    flow::write_file [file join $res full.txt] "$table\n"
    if {![file exists $tsv]} { flow::die "the checker did not finish; see above" }
    set summary [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $table] end]
} else {
    set tsv $from
    set summary "datasheets written from $from"
}

# ---- records -------------------------------------------------------------------------------
set recs {}
foreach line [split [string trim [flow::read_file $tsv]] \n] {
    lappend recs [split $line \t]
}

# worst record per (id, check): largest value for max-type rows, largest |value| for abs
proc worst_of {recs id chk} {
    set best ""
    foreach r $recs {
        lassign $r rid rchk cond value unit lim paper res note
        if {$rid ne $id || $rchk ne $chk} continue
        if {![string is double -strict $value]} {
            # pass/fail rows: the first failing point, else the first point
            if {$res eq "FAIL" || $best eq ""} { set best $r }
            if {$res eq "FAIL"} { return $best }
            continue
        }
        if {$best eq "" || [string match FAIL $res] && ![string match FAIL [lindex $best 7]]} { set best $r; continue }
        if {[string match FAIL [lindex $best 7]] && ![string match FAIL $res]} continue
        set bv [lindex $best 3]
        set worse [expr {[string match *>=* $lim] ? $value < $bv : [string match +-* $lim] ? abs($value) > abs($bv) : $value > $bv}]
        if {$worse} { set best $r }
    }
    return $best
}

# typical: tt at 27 C and 1.20 V (with res_typ where the condition names the resistor corner), or the tt
# sweep that holds the other one there
proc typ_of {recs id chk} {
    foreach pat {tt/27/1.20 tt/27/1.20/res_typ tt/27/1.20/res_typ/* tt/-40..125/1.20 tt/27/1.08..1.32 tt/27/*} {
        foreach r $recs {
            if {[lindex $r 0] eq $id && [lindex $r 1] eq $chk && [string match $pat [lindex $r 2]]} { return $r }
        }
    }
    return ""
}

if {[catch {spec::read} rows]} { flow::die $rows }
set spec [lmap s $rows { dict values $s }]
if {[catch {spec::read_known} known]} { flow::die $known }

# result column: a failing figure on the known-failure list says so, with the list's reason
proc result_text {r} {
    set res [lindex $r 7]
    set k [spec::known_index $::known [lindex $r 0] [lindex $r 1] [lindex $r 2]]
    if {$res eq "FAIL" && $k >= 0} { return "FAIL (not yet met: [lindex $::known $k 3])" }
    return $res
}

# ---- plots -----------------------------------------------------------------------------------
set py [file join $flow::build venv bin python]
# matplotlib's font cache and settings under the build folder, not in HOME
if {![info exists ::env(MPLCONFIGDIR)]} { set ::env(MPLCONFIGDIR) [file join $flow::build cache matplotlib] }
if {[file exists $py]} {
    flow::note "characterize: plots"
    exec $py [file join $root flow plot_ref.py] [file join $res dump ref] [file join $root blocks ref plots] >@ stderr 2>@ stderr
    if {[file exists [file join $res dump fsense trips.tsv]]} {
        exec $py [file join $root flow plot_fsense.py] [file join $res dump fsense] [file join $root blocks fsense plots] >@ stderr 2>@ stderr
    }
} else {
    flow::note "characterize: no $flow::build/venv (make setup): plots not redrawn"
}

# ---- block datasheets ------------------------------------------------------------------------
proc matches {id globs} {
    foreach g $globs { if {[string match $g $id]} { return 1 } }
    return 0
}

# Summary against the spec (typical and worst per row), then every measured point, for the IDs of a block.
# Supporting figures (no spec row) are listed with the points.
proc block_tables {spec recs globs} {
    set md {}
    lappend md "## Summary against the specification" ""
    lappend md "| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |" "|---|---|---|---|---|---|---|---|"
    foreach s $spec {
        lassign $s id chk applies op limit unit paper param rev
        if {![matches $id $globs]} continue
        set w [worst_of $recs $id $chk]
        if {$w eq ""} continue
        set t [typ_of $recs $id $chk]
        set tv [expr {$t eq "" ? "-" : "[flow::fmt [lindex $t 3]] [lindex $t 4]"}]
        lappend md "| $id | $chk | $tv | [flow::fmt [lindex $w 3]] [lindex $w 4] | [lindex $w 2] | [lindex $w 5] | $paper | [result_text $w] |"
    }
    lappend md "" "## Every measured point" "" "| ID | check | condition | measured | limit | result | note |" "|---|---|---|---|---|---|---|"
    foreach r $recs {
        lassign $r id chk cond value unit lim paper res note
        if {![matches $id $globs]} continue
        lappend md "| $id | $chk | $cond | [flow::fmt $value] $unit | $lim | [result_text $r] | $note |"
    }
    return $md
}

proc stamp {} {
    set s "Generated by \`make characterize\` (flow/characterize.tcl) on [clock format [clock seconds] -format {%Y-%m-%d}] from the full form"
    if {$::from ne ""} { append s " (records file [file tail $::from]: see the closing note of the run that made it)" }
    return $s
}

# blocks/ref/datasheet.md
set sizes [flow::read_file [file join $root blocks ref ref_sizes.spice]]
set hand {}
foreach l [split $sizes \n] { if {[string match {\* *} $l] && ![string match *predicted_vref=* $l]} { lappend hand [string range $l 2 end] } }
set md {}
lappend md "# Reference (blocks/ref): datasheet" ""
lappend md "Resistorless all-MOS voltage reference after seed 000 (Zhang et al.), sg13_lv devices, VDD 1.08..1.32 V, -40..125 C."
lappend md "[stamp]: 5 MOS corners x 3 temperatures x 3 supplies, Monte Carlo of 100 (global + mismatch, seed 12). Paper figures (0.18 um, 1.5-2.5 V, -20..110 C) are comparisons only." ""
lappend md "Pins: VDD, VSS, VREF (output, no load but a gate), PBIAS (gate of the PMOS mirror, for the bias distributor), TRIM4..0 (trim code, VDD logic levels; the nominal code is trim_nominal in ref_sizes.spice). Schematic ref.sch, symbol ref.sym, sizes ref_sizes.spice (written by hand/ref_hand.py)." ""
lappend md {*}[block_tables $spec $recs {REF_* LAY_* PEX_REF}]
lappend md "" {Layout, DRC, LVS and extraction: [layout/report.md](layout/report.md) (area, analog practice, schematic against extracted figures).}
lappend md "" "## Plots" "" {![Vref over temperature, every corner at 1.20 V](plots/vref_vs_temp.png)} "" {![Vref Monte Carlo histogram](plots/vref_mc.png)} ""
lappend md "## Hand analysis (eqs. 3, 5, 11, 12) against simulation" "" "From ref_sizes.spice (written by hand/ref_hand.py):" "" "\`\`\`" {*}$hand "\`\`\`" ""
lappend md [flow::read_file [file join $root blocks ref notes.md]]
flow::write_file [file join $root blocks ref datasheet.md] "[join $md \n]\n"

# the full form's per-point mismatch MC size, from the bench
proc fsense_mm_n {} {
    if {![namespace exists ::fsense]} { uplevel #0 [list source [file join $::root blocks fsense bench fsense_benches.tcl]] }
    return [fsense::mc_count full mm]
}

# blocks/fsense/datasheet.md and blocks/bias/datasheet.md: the text that says what each block is
# lives in its about.md; the figures come from this run
foreach {dir globs plots} {
    blocks/fsense {FS_*} {{trip resistance over temperature, every MOS corner, 1.20 V, res_typ} plots/trip_vs_temp.png {normal trip, Monte Carlo} plots/trip_mc.png}
    blocks/bias   {SUB_IQ BIAS_*} {}
    blocks/latch  {LATCH_*} {}
    top           {TOP_* RD_* SUB_IQ} {}
} {
    set md [list [flow::read_file [file join $root $dir about.md]] ""]
    lappend md "[stamp]: 5 MOS corners x 3 temperatures x 3 supplies[expr {$dir eq "blocks/fsense" ? " (x 3 resistor corners for the trip), Monte Carlo of 100 (global + mismatch, seed 20) and a mismatch-only Monte Carlo of [fsense_mm_n] at every trip point" : $dir eq "top" ? " x 3 resistor corners" : ""}]." ""
    lappend md {*}[block_tables $spec $recs $globs]
    if {[llength $plots]} {
        lappend md "" "## Plots" ""
        foreach {alt png} $plots { lappend md "!\[$alt\]($png)" "" }
    }
    flow::write_file [file join $root $dir datasheet.md] "[join $md \n]\n"
}

# ---- reports/datasheet.md: every row of the specification -------------------------------------
set md {}
lappend md "# Fuse read path: datasheet summary" ""
lappend md "[stamp]. Every row of spec/fuse_reader_spec.tsv; typical at tt/27 C, worst over the full form. A row no bench measures yet shows \"missing\"; figures on tests/cases/known_failures.tsv say \"not yet met\" with the reason." ""
lappend md "| ID | check | typical | worst | at | limit | paper | result | block datasheet |" "|---|---|---|---|---|---|---|---|---|"
foreach s $spec {
    lassign $s id chk applies op limit unit paper param rev
    set w [worst_of $recs $id $chk]
    set link -
    foreach {glob dir} {REF_* blocks/ref SUB_IQ top LATCH_* blocks/latch FS_* blocks/fsense RD_* top TOP_* top LAY_* blocks/ref PEX_* blocks/ref} {
        if {[string match $glob $id] && [file exists [file join $root $dir datasheet.md]]} {
            set link "\[[file tail $dir]\](../$dir/datasheet.md)"
            break
        }
    }
    if {$w eq ""} {
        lappend md "| $id | $chk | - | - | - | $limit $unit | $paper | not judged in this records file | - |"
        continue
    }
    set t [typ_of $recs $id $chk]
    set tv [expr {$t eq "" ? "-" : "[flow::fmt [lindex $t 3]] [lindex $t 4]"}]
    lappend md "| $id | $chk | $tv | [flow::fmt [lindex $w 3]] [lindex $w 4] | [lindex $w 2] | [lindex $w 5] | $paper | [result_text $w] | $link |"
}
lappend md "" "Limit revisions (the one allowed, at the first milestone):" ""
foreach s $spec { if {[lindex $s 8] ne ""} { lappend md "- [lindex $s 0] ([lindex $s 1]): [lindex $s 8]" } }
flow::write_file [file join $root reports datasheet.md] "[join $md \n]\n"

flow::note "characterize: done in [expr {[clock seconds] - $t0}] s; wrote the block datasheets and reports/datasheet.md"
puts $summary
