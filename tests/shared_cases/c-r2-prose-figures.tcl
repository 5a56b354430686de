#!/usr/bin/env tclsh
# after: short
# Check of case c-r2-prose-figures (../shared/cases/c-r2-prose-figures): figures stated in the text of
# the datasheets and reports, held against the run.
#
#   tclsh tests/shared_cases/c-r2-prose-figures.tcl -case DIR -build DIR -run DIR
#
# Reads this run's records (-run: build/results/short.tsv) and PEX report (build/short/lay/pex/report.txt).
# 1. The case's figures: every figure case.md gives for "this run" (written in this check once, with the
#    record that holds it) must be in case.md as written, and this run's record must agree with it within
#    1 % (the design the case measured is the one built: no figure of the design moved since).
# 2. The committed f2898b8 text (tests/fixtures/c-r2-prose-figures: the reference's notes, its layout
#    report and the datasheet that appends the notes) against this run (flow/prose.tcl): the check must
#    fail on each, and its findings must name the box TC sentence and every other sentence case.md lists.
# 3. The committed text now: blocks/ref/notes.md and blocks/ref/layout/report.md pass the check, and each
#    figure of the case is bound there to the record that holds it (a tag with that key in the notes).
# 4. Copies of the committed text with one figure changed: the box TC moved back to 25.4 ppm/C (a bound
#    figure: fails), the f2898b8 box TC sentence added again as it was (unbound: fails), one cell of the
#    report's start-up table 2 % off (fails), and the same copies unchanged (pass).

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow prose.tcl]
set root $case::root

if {$case::run eq ""} { case::tally 0 "this check reads the test command's run (-run DIR)"; case::finish }
set tsv [file join $case::run results short.tsv]
set pexrep [file join $case::run short lay pex report.txt]
foreach f [list $tsv $pexrep] {
    if {![file exists $f]} { case::tally 0 "this run's records and PEX report are there: no $f"; case::finish }
}
set md [file join $case::dir case.md]
if {![file exists $md]} { case::tally 0 "the case's case.md is there"; case::finish }
set mdtext [regsub -all {\s+} [flow::read_file $md] " "]
set recs [flow::read_records $tsv]
lassign [prose::read_pex $pexrep] pex pexbad
case::tally [expr {$pexbad eq ""}] "this run's PEX report reads ([dict size $pex] figures[expr {$pexbad ne "" ? ": $pexbad" : ""}])"

# ---- 1. the case's figures against this run --------------------------------------------------------------
# {the words case.md writes the figure with} {key} {case's value}
set figs {
    {{PEX_REF note: -0.364 mV}                 {pex vref delta}                          -0.364}
    {{ext 41.48 / 31.78 / 74.06}               {pex REF_TC tt/-40..125/1.20 layout}       41.48}
    {{ext 41.48 / 31.78 / 74.06}               {pex REF_TC ss/-40..125/1.08 layout}       31.78}
    {{ext 41.48 / 31.78 / 74.06}               {pex REF_TC ff/-40..125/1.32 layout}       74.06}
    {{schematic 39.51 / 30.01 / 74.45 ppm/C}   {pex REF_TC tt/-40..125/1.20 schematic}    39.51}
    {{schematic 39.51 / 30.01 / 74.45 ppm/C}   {pex REF_TC ss/-40..125/1.08 schematic}    30.01}
    {{schematic 39.51 / 30.01 / 74.45 ppm/C}   {pex REF_TC ff/-40..125/1.32 schematic}    74.45}
    {{ext tt worst 16.79 us}                   {pex REF_TSTART tt/27/1.20/dhigh layout}   16.79}
    {{ext ff/125/1.32 22.88 us}                {pex REF_TSTART ff/125/1.32/allhigh layout} 22.88}
    {{-75.99 and -73.83 dB}                    {REF_PSRR100 typ tt/27/1.08}              -75.99}
    {{-75.99 and -73.83 dB}                    {REF_PSRR100 typ tt/27/1.20}              -73.83}
    {{-47.36 and -48.74 dB}                    {REF_PSRR100 pvt ss/-40/1.08}             -47.36}
    {{-47.36 and -48.74 dB}                    {REF_PSRR100 pvt ff/125/1.08}             -48.74}
    {{REF_LR ss/-40: 2.449 mV/V}               {REF_LR pvt ss/-40/1.08..1.32}             2.449}
    {{2.449 and 2.866 mV/V}                    {REF_LR pvt ff/125/1.08..1.32}             2.866}
    {{REF_VREF mc 0.8888 % over 20 samples}    {REF_VREF mc mc/tt/27/1.20/n=20}           0.8888}
    {{2 at the range end}                      {REF_VREF mc mc/tt/27/1.20/n=20 #4}        2}
}
set bad {}
set nin 0
foreach f $figs {
    lassign $f words key want
    if {[string first $words $mdtext] < 0} { lappend bad "case.md does not say '$words'"; continue }
    incr nin
    lassign [prose::lookup $key $recs $pex $pexbad] ok v u why
    if {!$ok} { lappend bad "$key: $why"; continue }
    if {abs([prose::dbl $v] - $want) > 0.01 * abs($want) + 1e-9} { lappend bad "$key: this run [flow::fmt $v 6] $u, the case $want" }
}
case::tally [expr {![llength $bad]}] "the case's [llength $figs] figures of 'this run' ($nin found in case.md as written) agree with this run's records within 1 %[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"

# ---- 2. the committed f2898b8 text against this run -------------------------------------------------------
set fix [file join $root tests fixtures c-r2-prose-figures]
# the sentences case.md lists (a phrase of each, as the f2898b8 text writes it)
set claims {
    {box TC 25.4 / 17.3 /}
    {Vref moves by -0.370 mV}
    {up to 5.3 us slower}
    {PSRR100 -78.9 dB}
    {(-48.2 dB at ss/-40 C, -49.2 dB at ff/125 C)}
    {which sets REF_LR there (2.65 mV/V)}
    {15.9 us worst on the extracted netlist at 1.20 V}
    {(-48.2 dB at ss/-40 C) and REF_LR (2.65-2.68 mV/V}
    {0.2 % over the 10 samples}
}
foreach {name claimed} {notes_f2898b8.md 1 ref_datasheet_f2898b8.md 1 report_f2898b8.md 0} {
    set doc [file join $fix $name]
    if {![file exists $doc]} { case::tally 0 "the f2898b8 text $name is there"; continue }
    lassign [flow::exec_status tclsh [file join $root flow prose.tcl] -from $tsv -pex $pexrep $doc] code out
    set fails [regexp -all -line -inline {^TEST FAIL.*$} $out]
    set detail [file join $case::build prose [string map {/ _} $doc].prose.txt]
    set found [expr {[file exists $detail] ? [regsub -all {\s+} [flow::read_file $detail] " "] : ""}]
    case::tally [expr {$code == 1 && [llength $fails]}] "$name (commit f2898b8) against this run: the check fails (exit $code, [llength $fails] failing: [string range [lindex $fails 0] 0 220])"
    if {$claimed} {
        set missed [lmap c $claims { if {[string first $c $found] >= 0} continue; set c }]
        case::tally [expr {$found ne "" && ![llength $missed]}] "$name: the findings name the box TC sentence and the other [expr {[llength $claims] - 1}] sentences case.md lists[expr {[llength $missed] ? ": not named: [join $missed {; }]" : ""}]"
    } else {
        # the report's figures match this run, but nothing bound them: every table of figures is named
        set n [llength [regexp -all -inline {unbound: line \d+: [^\n]*} [flow::read_file $detail]]]
        case::tally [expr {$n > 0 && [string first "41.48" $found] >= 0}] "$name: its figures, bound to nothing and naming no commit, are named ($n sentences and rows, the extracted box TC 41.48 among them)"
    }
}

# ---- 3. the committed text now --------------------------------------------------------------------------
set docs {blocks/ref/notes.md blocks/ref/layout/report.md}
lassign [flow::exec_status tclsh [file join $root flow prose.tcl] -from $tsv -pex $pexrep {*}$docs] code out
set lines [regexp -all -line -inline {^TEST (?:PASS|FAIL).*$} $out]
set f [lsearch -all -inline $lines {TEST FAIL*}]
case::tally [expr {$code == 0 && [llength $lines] == 4 && ![llength $f]}] "the committed notes and layout report pass against this run (exit $code, [llength $lines] lines[expr {[llength $f] ? ": [string range [lindex $f 0] 0 300]" : ""}])"
set notes [flow::read_file [file join $root blocks ref notes.md]]
set unbound {}
foreach f $figs {
    set key [lindex $f 1]
    if {![regexp "<!--run\\s+[string map {. \\. / \\/ ( \\( ) \\) + \\+ # \\#} $key]\\s*-->" $notes]} { lappend unbound $key }
}
case::tally [expr {![llength $unbound]}] "the notes bind each figure of the case to the record that holds it ([expr {[llength $figs] - [llength $unbound]}] of [llength $figs])[expr {[llength $unbound] ? ": unbound: [join $unbound {; }]" : ""}]"

# ---- 4. copies with one figure changed ---------------------------------------------------------------------
proc copy_check {name text} {
    global root tsv pexrep
    set p [file join $case::build $name]
    flow::write_file $p $text
    lassign [flow::exec_status tclsh [file join $root flow prose.tcl] -from $tsv -pex $pexrep $p] code out
    return [list $code [string range [lindex [regexp -all -line -inline {^TEST FAIL.*$} $out] 0] 0 260]]
}
lassign [copy_check notes_same.md $notes] code msg
case::tally [expr {$code == 0}] "an unchanged copy of the notes passes (exit $code)"
set n1 [regsub {41\.48(<!--run pex REF_TC tt/-40\.\.125/1\.20 layout-->)} $notes {25.4\1} moved]
lassign [copy_check notes_boxtc.md $moved] code msg
case::tally [expr {$n1 == 1 && $code == 1 && [string match "*bound figures*" $msg]}] "the notes with the extracted box TC at tt moved back to 25.4 ppm/C: fails ($n1 changed, exit $code: $msg)"
set old "\nVref moves by -0.370 mV; box TC 25.4 / 17.3 / 85.1 ppm/C (schematic 26.1 / 16.2 / 85.7).\n"
lassign [copy_check notes_sentence.md "$notes$old"] code msg
case::tally [expr {$code == 1 && [string match "*25.4*" $msg]}] "the notes with the f2898b8 box TC sentence added again: fails (exit $code: $msg)"
set report [flow::read_file [file join $root blocks ref layout report.md]]
lassign [copy_check report_same.md $report] code msg
case::tally [expr {$code == 0}] "an unchanged copy of the layout report passes (exit $code)"
set v [lindex [prose::lookup {pex REF_TSTART ff/125/1.32/allhigh layout} $recs $pex $pexbad] 1]
set off [format %.2f [expr {$v * 1.02}]]
set n2 [regsub -all "[string map {. \\.} [format %.2f $v]](<!--run pex REF_TSTART ff/125/1\\.32/allhigh layout-->)" $report "$off\\1" moved]
lassign [copy_check report_tstart.md $moved] code msg
case::tally [expr {$n2 >= 1 && $code == 1}] "the layout report with the extracted start-up at ff/125/1.32 allhigh 2 % off ([format %.2f $v] -> $off us, $n2 changed): fails (exit $code: $msg)"

case::finish
