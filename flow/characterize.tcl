#!/usr/bin/env tclsh
# Main job: full form of every bench, then the datasheets: blocks/*/datasheet.md and top/datasheet.md
# (+ plots), reports/datasheet.md (every spec row). Progress goes to stderr; the checker's table to
# build/results/full.txt.
#
#   tclsh flow/characterize.tcl ?-from TSV? ?-dump DIR? ?-outdir DIR? ?-compare? ?-committed DIR? ?-pex REPORT? ?-cases?
#
# -from     writes the datasheets from an existing records file (the checker's -out) instead of running
#           the benches; the datasheets name the form and commit its header gives
# -dump     with -from: the checker's -dump folder of that run, to redraw the plots from (default: none)
# -outdir   writes the datasheets under DIR (same relative paths) instead of into the tree; no plots
# -cases    with -from: runs the cases the main job runs beside the full form (a bench's equivalence cases
#           marked 'where main') with that file's records, and writes reports/main_cases.md
# -compare  with -outdir: holds the committed datasheets against the ones just written. A committed
#           datasheet must hold every spec row that belongs to it, must name the form and commit of its
#           records, and must not say PASS where the new one does not (a figure that fails, is on the
#           list of figures not yet met, or has no record); every figure it reports must be this run's
#           at the points both have, and its text the text written now (flow/dscompare.tcl: numbers
#           within 1 %, words exact; across forms only what both forms compute the same way, and it says
#           what it left out). Then the figures the documents state (tests/cases/stated_figures.tsv,
#           flow/stated.tcl) against this run's records, and the figures in the text of the READMEs,
#           about.md files, the reference's notes and layout report (flow/prose.tcl; the PEX report of
#           the run: -pex, default <build>/<form>/lay/pex/report.txt). Prints TEST PASS/FAIL lines,
#           "N passed, N failed", exit 1 on a failure.
# -committed with -compare: the folder that holds the datasheets to compare (same relative paths; default:
#           the committed ones in the tree), for the checks of the compare itself
#
# What each datasheet holds: every spec row that belongs to its block (the summary: every row; LAY_DRC
# and LAY_LVS once per block). A figure on the list of figures not yet met reads "FAIL (not yet met:
# best so far ...; reason)"; a row without a record reads "not built".

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] spec_check.tcl]
source [file join [file dirname [info script]] dscompare.tcl]
source [file join [file dirname [info script]] stated.tcl]
source [file join [file dirname [info script]] prose.tcl]

set root $flow::root
set from ""
set dumpdir ""
set outdir ""
set compare 0
set committed_dir ""
set pexpath ""
set cases_only 0
set args $argv
while {[llength $args]} {
    set args [lassign $args k]
    switch -- $k {
        -from    { set args [lassign $args from]; set from [file normalize $from] }
        -dump    { set args [lassign $args dumpdir]; set dumpdir [file normalize $dumpdir] }
        -outdir  { set args [lassign $args outdir]; set outdir [file normalize $outdir] }
        -compare { set compare 1 }
        -committed { set args [lassign $args committed_dir]; set committed_dir [file normalize $committed_dir] }
        -cases   { set cases_only 1 }
        -pex     { set args [lassign $args pexpath]; set pexpath [file normalize $pexpath] }
        default  { flow::die "usage: characterize.tcl ?-from TSV? ?-dump DIR? ?-outdir DIR? ?-compare? ?-committed DIR? ?-pex REPORT? ?-cases?" }
    }
}
if {$from ne "" && ![file exists $from]} { flow::die "no records file $from" }
if {$cases_only && $from eq ""} { flow::die "-cases needs -from (the full form's records the cases take their new figures from)" }
if {$compare && $outdir eq ""} { flow::die "-compare needs -outdir (the datasheets to compare with the committed ones)" }
if {$dumpdir ne "" && ![file isdirectory $dumpdir]} { flow::die "no dump folder $dumpdir" }
if {$pexpath ne "" && !$compare} { flow::die "-pex needs -compare (it names the PEX report the documents' figures are held against)" }
if {$pexpath ne "" && ![file exists $pexpath]} { flow::die "no PEX report $pexpath (-pex)" }
if {$committed_dir ne "" && !$compare} { flow::die "-committed needs -compare (it names the datasheets to compare)" }
if {$committed_dir ne "" && ![file isdirectory $committed_dir]} { flow::die "no folder $committed_dir (-committed)" }
if {$committed_dir ne "" && $committed_dir eq $outdir} { flow::die "-committed and -outdir name the same folder: the datasheets would be compared with themselves" }
if {[catch {spec::read} rows]} { flow::die $rows }
if {[catch {spec::read_known} known]} { flow::die $known }
flow::require_kit

# reports/main_cases.md: each case of the main job (tasks of check::equiv_tasks ... main, run) with its two
# figures, tolerance and verdict; src names the records the new figures came from.
proc main_cases_report {names src how} {
    global root
    set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} c] ? "unknown" : $c}]
    set md [list "# Cases the main job runs beside the full form" "" \
                "Written by $how at commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]; the" \
                "figures of the bench's own method (new) are those of $src. Each case is a bench's equivalence case" \
                "marked for the main job (`where main` in its `equiv_cases`): a study of a reported figure, not a" \
                "cheaper method of the test command's (those run in every test, step 9)." "" "| result | case |" "|---|---|"]
    set n 0
    foreach name $names {
        foreach l [check::equiv_verdicts $name] {
            lassign $l ok text
            lappend md "| [expr {$ok ? "PASS" : "FAIL"}] | [string map {| /} $text] |"
            incr n
            if {!$ok} { flow::note "characterize: main-job case FAIL: $text" }
        }
    }
    if {$n} { flow::write_file [file join $root reports main_cases.md] "[join $md \n]\n" }
    return $n
}

if {$cases_only} {
    # the cases with the records of -from: each block's records stand in for its full-form task
    source [file join $root flow queue.tcl]
    source [file join $root flow check.tcl]
    set byblock {}
    foreach l [flow::read_records $from] {
        lassign $l id chk cond value unit lim paper res note
        dict set byblock [list $id $cond] [list $id $cond $value $unit $note]
    }
    set recs [dict values $byblock]
    foreach {ns bench ids info} $check::blocks {
        queue::task full:$ns [list return [dict create recs $recs hits 0 extra {}]]
    }
    set names [check::equiv_tasks full main {}]
    queue::run
    set n [main_cases_report $names "[file tail $from] ([dict get [flow::records_origin $from] form] form, commit [dict get [flow::records_origin $from] commit])" \
               "`tclsh flow/characterize.tcl -from [file tail $from] -cases`"]
    puts "main-job cases: $n written to reports/main_cases.md"
    exit 0
}

set t0 [clock seconds]
set res [flow::mkdir $flow::build results]

if {$from eq ""} {
    # one job queue (flow/queue.tcl) for every run: the hand analysis, then every block's full form, a
    # task per block, each starting when what it reads is there (every block reads the sizes the hand
    # analysis writes)
    source [file join $root flow queue.tcl]
    source [file join $root flow check.tcl]
    flow::note "characterize: hand analysis, then the full form of every bench (hours on 6 cores); one queue, $flow::jobs runs at a time"
    queue::task hand "lassign \[dict get \[flow::run_jobs steps \[list \[list hand \[list python3 [list [file join $root blocks ref hand ref_hand.py]]\]\]\]\] hand\] code out\nputs stderr \$out\nif {\$code} { exit \$code }"
    set tsv [file join $res full.tsv]
    set dumpdir [file join $res dump]
    file delete -force $tsv $dumpdir
    set names [check::tasks full full {} "" {} $dumpdir {} hand]
    # the cases the main job runs beside the full form (a bench's equiv_cases with 'where main'): a step study
    set main_cases [check::equiv_tasks full main {}]
    queue::run
    lassign [queue::summary [file join $flow::build times characterize.tsv]] wall cpu eff text
    flow::note $text
    flow::write_file [file join $flow::build times characterize_summary.txt] "$text\n"
    if {[dict get [queue::result hand] status] ne "ok"} { flow::die "the hand analysis stopped:\n[dict get [queue::result hand] out]" }
    lassign [check::gather $names] recs errors_hits errors
    if {[llength $errors]} { flow::die "the checker did not finish:\n[join $errors \n]" }
    # the checker's table (a point that fails is a result like any other)
    set fh [open [file join $res full.txt] w]
    check::report $recs full {} $tsv "" $fh
    close $fh
    set table [flow::read_file [file join $res full.txt]]
    set summary [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $table] end]
    main_cases_report $main_cases "the full form of this run" "`make characterize` (flow/characterize.tcl)"
} else {
    set tsv $from
    set summary "datasheets written from $from"
}

set recs [flow::read_records $tsv]
set origin [flow::records_origin $tsv]
if {[dict get $origin form] ni {short full}} {
    flow::die "$tsv names no form short or full in its header ('# records: form ..., commit ...'): write it with check.tcl -out"
}
set form [dict get $origin form]
if {[catch {speccheck::required_default} req]} { flow::die "reading the specification's blocks: $req" }

# ---- judging --------------------------------------------------------------------------------
# the records of row (id, check), for LAY rows those of one block
proc recs_of {id chk {block ""}} {
    set out {}
    foreach r $::recs {
        if {[lindex $r 0] ne $id || [lindex $r 1] ne $chk} continue
        if {$block ne "" && [lindex $r 2] ne $block} continue
        lappend out $r
    }
    return $out
}

# typical: tt at 27 C and 1.20 V (with res_typ where the condition names the resistor corner), or the tt
# sweep that holds the other one there
proc typ_of {rs} {
    foreach pat {tt/27/1.20 tt/27/1.20/res_typ tt/27/1.20/res_typ/* tt/27/1.20/* tt/-40..125/1.20 tt/27/1.08..1.32 tt/27/*} {
        foreach r $rs { if {[string match $pat [lindex $r 2]]} { return $r } }
    }
    return ""
}

# result of one record: a failing figure on the list says so with the best figure so far and the reason
proc result_text {r} {
    lassign $r id chk cond value unit lim paper res
    set k [spec::known_index $::known $id $chk $cond]
    if {[spec::unmeasured $value]} {
        return [expr {$k >= 0 ? "not built ([spec::known_reason [lindex $::known $k]])" : "not built"}]
    }
    if {$res eq "FAIL" && $k >= 0} {
        set e [lindex $::known $k]
        return "FAIL (not yet met: best so far [spec::known_best $e]; [spec::known_reason $e])"
    }
    return $res
}

# result of a row with no record at all
proc norecord_text {id chk {block ""}} {
    set k [spec::known_index $::known $id $chk [expr {$block eq "" ? "-" : $block}]]
    return [expr {$k >= 0 ? "not built ([spec::known_reason [lindex $::known $k]])" : "not built"}]
}

# one summary line per row (LAY rows: one per block): {id chk typ worst at limit paper result}
proc summary_lines {globs blocks} {
    set out {}
    foreach s $::rows {
        set id [dict get $s id]
        set chk [dict get $s check]
        if {![matches $id $globs]} continue
        set lim [spec::limit_text [dict get $s op] [dict get $s limit] [dict get $s unit]]
        set paper [dict get $s paper]
        set bl [expr {[string match LAY_* $id] ? $blocks : [list ""]}]
        foreach b $bl {
            set rs [recs_of $id $chk $b]
            if {![llength $rs]} {
                lappend out [list $id $chk - - [expr {$b eq "" ? "-" : $b}] $lim $paper [norecord_text $id $chk $b]]
                continue
            }
            # the worst record: the smallest margin to the limit (spec::worst, tested by make gates)
            set w [spec::worst $s $rs]
            if {[spec::unmeasured [lindex $w 3]]} {
                lappend out [list $id $chk - - [expr {$b eq "" ? "-" : $b}] $lim $paper [result_text $w]]
                continue
            }
            set t [typ_of $rs]
            set tv [expr {$t eq "" ? "-" : "[flow::fmt [lindex $t 3]] [lindex $t 4]"}]
            lappend out [list $id $chk $tv "[flow::fmt [lindex $w 3]] [lindex $w 4]" [lindex $w 2] $lim $paper [result_text $w]]
        }
    }
    return $out
}

proc matches {id globs} {
    foreach g $globs { if {[string match $g $id]} { return 1 } }
    return 0
}

proc cell {text} { return [string map {| /} [string trim $text]] }

# Summary against the spec (typical and worst per row), then every measured point, for the rows of a
# block. Supporting figures (no spec row) are listed with the points.
proc block_tables {globs blocks infos} {
    set md {}
    lappend md "## Summary against the specification" ""
    lappend md "| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |" "|---|---|---|---|---|---|---|---|"
    foreach l [summary_lines $globs $blocks] { lappend md "| [join [lmap c $l {cell $c}] { | }] |" }
    lappend md "" "## Every measured point" "" "| ID | check | condition | measured | limit | result | note |" "|---|---|---|---|---|---|---|"
    foreach r $::recs {
        lassign $r id chk cond value unit lim paper res note
        if {![matches $id [concat $globs $infos]]} continue
        if {[string match LAY_* $id] && $cond ni $blocks} continue
        lappend md "| [join [lmap c [list $id $chk $cond "[flow::fmt $value] $unit" $lim [result_text $r] $note] {cell $c}] { | }] |"
    }
    return $md
}

# The read energy by block (top datasheet): one line per point of the top bench, from the RD_EPB_* records.
proc energy_table {} {
    set cols {RD_EPB RD_EPB_REF RD_EPB_BIAS RD_EPB_FS RD_EPB_LATCH RD_EPB_BUF RD_EPB_NOBUF RD_EPB_DRV}
    set val {}
    set conds {}
    foreach r $::recs {
        lassign $r id chk cond value unit
        if {$id ni $cols} continue
        if {$cond ni $conds} { lappend conds $cond }
        dict set val $cond $id $value
    }
    if {![llength $conds]} { return {} }
    set md [list "" "## Read energy by block" "" \
                "Supply energy of one 8-bit read above idle, divided by 8 (pJ/bit), from the 0 V ammeter the top bench puts into each block's VDD pin (the fuse mux has no supply pin: its switch gates are charged by the input buffers, its fuse current by the fuse sense). RD_EPB is the whole VDD supply; reference + bias + fuse sense + latch + buffers add up to it within the second measurement's tolerance. The sequencer's output gates (standard cells on their own supply) are beside it, not in it." "" \
                "| point | RD_EPB (total) | reference | bias | fuse sense | latch | input buffers | without buffers (RD_EPB_NOBUF) | sequencer's output gates (beside) |" \
                "|---|---|---|---|---|---|---|---|---|"]
    foreach cond $conds {
        set cells [lmap c $cols { expr {[dict exists $val $cond $c] ? [flow::fmt [dict get $val $cond $c]] : "-"} }]
        lappend md "| $cond | [join $cells { | }] |"
    }
    return $md
}

# the conditions of the run, from each bench's plan (MC sizes and seeds are the benches' own)
foreach {ns file} {ref blocks/ref/bench/ref_benches.tcl fsense blocks/fsense/bench/fsense_benches.tcl} {
    if {![namespace exists ::$ns]} { uplevel #0 [list source [file join $root $file]] }
}
set refplan [ref::plan $form]
set fsplan [fsense::plan $form]
proc points_text {} {
    if {$::form eq "full"} { return "5 MOS corners x 3 temperatures x 3 supplies" }
    return "tt/27/1.20, ss/-40/1.08 and ff/125/1.32"
}

proc stamp {} {
    set c [dict get $::origin commit]
    set d [dict get $::origin date]
    return "Written by `make characterize` (flow/characterize.tcl) from the **$::form form** of commit $c (records of $d, [file tail $::tsv])"
}

# where each datasheet goes: the tree, or -outdir
proc out_path {rel} {
    if {$::outdir ne ""} { return [file join $::outdir $rel] }
    return [file join $::root $rel]
}

# ---- plots ----------------------------------------------------------------------------------
set py [file join $flow::build venv bin python]
# matplotlib's font cache and settings under the build folder, not in HOME
if {![info exists ::env(MPLCONFIGDIR)]} { set ::env(MPLCONFIGDIR) [file join $flow::build cache matplotlib] }
if {$outdir ne ""} {
    # a written-for-comparison set: the committed plots stay as they are
} elseif {$dumpdir eq ""} {
    flow::note "characterize: no dump of the run (-dump): plots not redrawn"
} elseif {[file exists $py]} {
    flow::note "characterize: plots"
    exec $py [file join $root flow plot_ref.py] [file join $dumpdir ref] [file join $root blocks ref plots] >@ stderr 2>@ stderr
    if {[file exists [file join $dumpdir fsense trips.tsv]]} {
        exec $py [file join $root flow plot_fsense.py] [file join $dumpdir fsense] [file join $root blocks fsense plots] >@ stderr 2>@ stderr
    }
} else {
    flow::note "characterize: no $flow::build/venv (make setup): plots not redrawn"
}

# ---- block datasheets ------------------------------------------------------------------------
# block folder, spec-ID globs, LAY blocks, supporting figures, plots {alt png ...}
set sheets {
    blocks/ref    {REF_* PEX_REF LAY_*}                        {ref}          {REF_*}
        {{Vref over temperature, every corner of the form at 1.20 V} plots/vref_vs_temp.png {Vref Monte Carlo histogram} plots/vref_mc.png {Vref start-up from every start state, the typical and the slowest point} plots/vref_tstart.png}
    blocks/bias   {SUB_IQ BIAS_* PEX_BIAS LAY_*}               {bias}         {BIAS_*}  {}
    blocks/fsense {FS_* PEX_FMUX PEX_FSENSE LAY_*}             {fmux fsense}  {FS_*}
        {{trip resistance over temperature, every MOS corner of the form, 1.20 V, res_typ} plots/trip_vs_temp.png {normal trip, Monte Carlo} plots/trip_mc.png}
    blocks/latch  {LATCH_* PEX_LATCH LAY_*}                    {latch}        {LATCH_*} {}
    blocks/inbuf  {}                                           {}             {INBUF_*} {}
    blocks/seq    {SEQ_STA}                                    {}             {}        {}
    top           {TOP_* RD_* SUB_IQ SUB_IQ_OFF PEX_TOP LAY_*} {top}          {RD_*}    {}
}
set written {}
foreach {dir globs blocks infos plots} $sheets {
    if {$dir eq "blocks/ref"} {
        set sizes [flow::read_file [file join $root blocks ref ref_sizes.spice]]
        set hand {}
        foreach l [split $sizes \n] { if {[string match {\* *} $l] && ![string match *predicted_vref=* $l]} { lappend hand [string range $l 2 end] } }
        set md {}
        lappend md "# Reference (blocks/ref): datasheet" ""
        lappend md "Resistorless all-MOS voltage reference after Zhang et al., \"A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors\" (Section II, Fig. 1), sg13_lv devices, VDD 1.08..1.32 V, -40..125 C."
        lappend md "[stamp]: [points_text], Monte Carlo of [dict get $refplan mc REF_VREF] (global + mismatch, seed [dict get $refplan mc_seed REF_VREF]). Paper figures (0.18 um, 1.5-2.5 V, -20..110 C) are comparisons only." ""
        lappend md "Pins: VDD, VSS, VREF (output; the block carries its own 1 pF MIM capacitor CVREF from VREF to VSS, which the start-up time counts on; the top level hangs nothing else on the pin; its benches hang nothing on it), PBIAS (gate of the PMOS mirror, for the bias distributor; the reference's own benches load it with 50 fF to VDD standing in for the distributor's mirror gate), TRIM4..0 (trim code, VDD logic levels; the nominal code is trim_nominal in ref_sizes.spice). Schematic ref.sch, symbol ref.sym, sizes ref_sizes.spice (written by hand/ref_hand.py)." ""
    } else {
        set md [list [flow::read_file [file join $root $dir about.md]] ""]
        set cond [points_text]
        if {$dir eq "blocks/fsense"} {
            append cond " (each with its resistor corners), Monte Carlo of [dict get $fsplan mc FS_RTRIP_SPREAD] (global + mismatch, seed [dict get $fsplan mc_seed FS_RTRIP_SPREAD]) and a mismatch-only Monte Carlo of [dict get $fsplan mc FS_MARGIN] at every trip point"
        } elseif {$dir eq "top"} {
            append cond " (each with its resistor corners)"
        } elseif {$dir eq "blocks/seq"} {
            set cond "the kit's Liberty corners once the sequencer is synthesized"
        }
        lappend md "[stamp]: $cond." ""
    }
    lappend md {*}[block_tables $globs $blocks $infos]
    if {[llength $plots]} {
        lappend md "" "## Plots" ""
        foreach {alt png} $plots { lappend md "!\[$alt\]($png)" "" }
    }
    if {$dir eq "top"} { lappend md {*}[energy_table] }
    if {$dir eq "blocks/ref"} {
        lappend md "" {Layout, DRC, LVS and extraction: [layout/report.md](layout/report.md) (area, analog practice, schematic against extracted figures).} ""
        lappend md "## Hand analysis (eqs. 3, 5, 11, 12) against simulation" "" "From ref_sizes.spice (written by hand/ref_hand.py):" "" "\`\`\`" {*}$hand "\`\`\`" ""
        lappend md [flow::read_file [file join $root blocks ref notes.md]]
    }
    flow::write_file [out_path $dir/datasheet.md] "[join $md \n]\n"
    lappend written $dir/datasheet.md $globs $blocks
}

# ---- reports/datasheet.md: every row of the specification -------------------------------------
set md {}
lappend md "# Fuse read path: datasheet summary" ""
lappend md "[stamp]. Every row of spec/fuse_reader_spec.tsv (LAY_DRC and LAY_LVS once per block of the specification); typical at tt/27 C, worst over [points_text]: the smallest margin to the limit (both edges of a range). A figure on tests/cases/known_failures.tsv reads \"FAIL (not yet met: ...)\" with the best figure so far and the reason; a row that no bench measures yet reads \"not built\"." ""
lappend md "| ID | check | typical | worst | at | limit | paper | result | block datasheet |" "|---|---|---|---|---|---|---|---|---|"
foreach l [summary_lines * [dict get $req blocks]] {
    set id [lindex $l 0]
    set link -
    foreach {dir globs blocks infos plots} $sheets {
        if {[matches $id $globs] && (![string match LAY_* $id] || [lindex $l 4] in $blocks)} {
            set link "\[[file tail $dir]\](../$dir/datasheet.md)"
            break
        }
    }
    lappend md "| [join [lmap c $l {cell $c}] { | }] | $link |"
}
lappend md "" "The limits are the specification's, frozen (../shared/spec/fuse_reader_spec.md; make spec-check)." ""
flow::write_file [out_path reports/datasheet.md] "[join $md \n]\n"
lappend written reports/datasheet.md * [dict get $req blocks]

flow::note "characterize: done in [expr {[clock seconds] - $t0}] s; wrote [join [lmap {f g b} $written {set f}] {, }][expr {$outdir ne "" ? " under $outdir" : ""}]"

# ---- compare: the committed datasheets against the ones just written ---------------------------
# summary table of a datasheet: dict key -> result, key "ID check" (LAY rows: "ID check block")
proc summary_of {path} {
    set out {}
    set in 0
    foreach l [split [flow::read_file $path] \n] {
        if {[regexp {^\| ID \| check \|} $l]} { set in 1; continue }
        if {!$in} continue
        if {[string index $l 0] ne "|"} { if {[dict size $out]} break; continue }
        if {[regexp {^\|[-|]+$} $l]} continue
        set c [lmap x [lrange [split $l |] 1 end-1] { string trim $x }]
        set key "[lindex $c 0] [lindex $c 1]"
        if {[string match LAY_* [lindex $c 0]]} { append key " [lindex $c 4]" }
        dict set out $key [lindex $c 7]
    }
    return $out
}

if {$compare} {
    set pass 0
    set fail 0
    proc tally {ok what} {
        upvar #0 pass pass fail fail
        if {$ok} { incr pass; puts "TEST PASS  $what" } else { incr fail; puts "TEST FAIL  $what" }
    }
    foreach {rel globs blocks} $written {
        set committed [file join [expr {$committed_dir ne "" ? $committed_dir : $root}] $rel]
        if {![file exists $committed]} { tally 0 "$rel: no committed datasheet"; continue }
        set text [flow::read_file $committed]
        tally [regexp {from the \*\*(short|full) form\*\* of commit [0-9a-f]{7}} $text] "$rel names the form and commit of its records"
        set old [summary_of $committed]
        set new [summary_of [out_path $rel]]
        set lacks [lmap k [dict keys $new] { if {[dict exists $old $k]} continue; set k }]
        tally [expr {![llength $lacks]}] "$rel holds every spec row of its block ([dict size $new])[expr {[llength $lacks] ? ": lacks [join $lacks {, }]" : ""}]"
        set bad {}
        dict for {k v} $old {
            if {![string match PASS* $v]} continue
            set nv [expr {[dict exists $new $k] ? [dict get $new $k] : "no such row"}]
            if {![string match PASS* $nv]} { lappend bad "$k: committed PASS, this run [string range $nv 0 60]" }
        }
        tally [expr {![llength $bad]}] "$rel says PASS only where this run passes[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
        # every figure and the text, against the datasheet written now from this run's records
        set po [dscmp::parse $committed]
        set pn [dscmp::parse [out_path $rel]]
        set f [dscmp::figures $po $pn]
        tally [dict get $f ok] "$rel: [dict get $f text]"
        if {![dict get $f ok]} {
            # the whole list of differences, beside the datasheets written now
            flow::write_file [out_path $rel.diff] "[join [dict get $f diffs] \n]\n"
        }
        tally {*}[lreplace [dscmp::text $po $pn] 1 1 "$rel: [lindex [dscmp::text $po $pn] 1]"]
    }
    # the figures the documents state (README, about.md, sizes), against this run's records
    foreach l [stated::results [stated::default_path] $recs] { tally {*}$l }
    # the figures in the text of the READMEs, about.md, notes and reports (flow/prose.tcl): each bound to
    # this run's record and within the tolerance, or in a sentence that names its commit
    if {$pexpath eq ""} { set pexpath [expr {$from ne "" ? [prose::default_pex $from] : [file join $flow::build full lay pex report.txt]}] }
    foreach l [prose::results $recs $pexpath {} [out_path prose]] { tally {*}$l }
    puts "$pass passed, $fail failed"
    exit [expr {$fail ? 1 : 0}]
}
puts $summary
