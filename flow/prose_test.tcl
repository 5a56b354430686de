#!/usr/bin/env tclsh
# Test of the check of the figures in the documents' text (flow/prose.tcl), on documents, records and a
# PEX report written here (no bench runs): bound figures just inside and just past the tolerance on each
# side, whole-number figures, the last printed digit, a note's N-th number, the unit, a missing, doubled
# or garbled record, tag and report; unbound figures with and without the commit they belong to, the
# paper, conditions, limits and sizes; a table row and its caption; values bound to the file that sets
# them; one bad figure among good ones in a document; -update; bad input to the command (exit 2).
#
#   tclsh flow/prose_test.tcl
#
# Prints TEST PASS/FAIL lines and "N passed, N failed".

source [file join [file dirname [info script]] prose.tcl]

set dir [file join $flow::build prose_test]
file delete -force $dir
file mkdir $dir
set pass 0
set fail 0
proc t {ok what} {
    global pass fail
    if {$ok} { incr pass; puts "TEST PASS  prose check: $what" } else { incr fail; puts "TEST FAIL  prose check: $what" }
}

# records of a run (id check cond value unit limit paper result note) and a PEX report as lay::pex writes it
set recs {
    {REF_TC typ tt/-40..125/1.20 41.48 ppm/C {<= 50 ppm/C} - PASS {Vref 0.5676..0.6270 V}}
    {REF_LR pvt ss/-40/1.08..1.32 2.449 mV/V {<= 3 mV/V} - PASS {}}
    {FS_RTRIP - tt/27/1.20/res_typ/normal 1400 ohm - - - {}}
    {FS_RTRIP - tt/27/1.20/res_typ/mlow 1386 ohm - - - {}}
    {FS_RTRIP - tt/27/1.20/res_typ/mhigh 1385 ohm - - - {}}
    {REF_VREF mc mc/n=20 0.2049 % - - PASS {trimmed 0.2049 % over 20 samples}}
    {NOTNUM typ tt/27/1.20 NaN V - - FAIL {}}
    {NOTNUM typ ss/-40/1.08 Inf V - - FAIL {}}
    {LEAD typ tt/27/1.20 018 V - - PASS {}}
    {TWICE typ tt/27/1.20 1.0 V - - PASS {}}
    {TWICE typ tt/27/1.20 2.0 V - - PASS {}}
}
set pexrep [file join $dir report.txt]
flow::write_file $pexrep "PEX (klayout-pex 2.5D RC): ref_pex.spice
  REF_TC       tt/-40..125/1.20       schematic      39.51  layout      41.48 ppm/C  PASS  
  REF_TSTART   tt/27/1.20/zero        schematic      15.68  layout      16.53 us     PASS  zero
  Vref tt/27/1.20: schematic 0.61982 V, layout 0.61946 V, delta -0.364 mV (limit 2 mV)
PEX_REF pass
"
lassign [prose::read_pex $pexrep] pex pexbad
set limits [prose::limits]
set head [string trim [exec git -C $flow::root rev-parse --short=7 HEAD]]

# one document's two verdicts
proc doc {text {p ""}} {
    global recs pex pexbad limits
    if {$p eq ""} { set p [list $pex $pexbad] }
    return [prose::check_doc test.md $text $recs {*}$p $limits]
}
proc bound_ok {text {p ""}} { return [lindex [doc $text $p] 0 0] }
proc loose_ok {text} { return [lindex [doc $text] 1 0] }

# ---- bound figures --------------------------------------------------------------------------------------
t [bound_ok "Box TC 41.48 ppm/C<!--run REF_TC typ tt/-40..125/1.20-->."] "a figure equal to its record passes"
foreach {w ok what} {
    41.89 1 "+0.99 %" 41.90 0 "+1.01 %" 41.07 1 "-0.99 %" 41.06 0 "-1.01 %"
} {
    t [expr {[bound_ok "Box TC $w ppm/C<!--run REF_TC typ tt/-40..125/1.20-->."] == $ok}] "$w ppm/C against 41.48 ($what): [expr {$ok ? "passes" : "fails"}]"
}
# whole numbers on both sides (no integer division): 1400 against 1386 (-1.0 %) and 1385 (-1.07 %)
t [bound_ok "1400 ohm<!--run FS_RTRIP - tt/27/1.20/res_typ/mlow-->"] "1400 ohm against a record of 1386 (whole numbers, -1.00 %): passes"
t [expr {![bound_ok "1400 ohm<!--run FS_RTRIP - tt/27/1.20/res_typ/mhigh-->"]}] "1400 ohm against a record of 1385 (whole numbers, -1.07 %): fails"
t [expr {![bound_ok "1475 ohm<!--run FS_RTRIP - tt/27/1.20/res_typ/normal-->"]}] "1475 ohm against a record of 1400 (whole numbers, +5.4 %): fails"
# a record that is no finite number, and one with a leading zero (decimal, not octal)
t [expr {![bound_ok "0 V<!--run NOTNUM typ tt/27/1.20-->"]}] "a record of NaN: fails"
t [expr {![bound_ok "0 V<!--run NOTNUM typ ss/-40/1.08-->"]}] "a record of Inf: fails"
t [bound_ok "18 V<!--run LEAD typ tt/27/1.20-->"] "a record written 018 reads as 18: passes"
# the last printed digit: 0.2 holds 0.2049 (half a unit of 0.1), 0.3 does not; 0.20 does not hold it either (half of 0.01 < 2.4 %)
t [bound_ok "0.2 %<!--run REF_VREF mc mc/n=20-->"] "0.2 % against 0.2049 % (within half the last printed digit): passes"
t [expr {![bound_ok "0.3 %<!--run REF_VREF mc mc/n=20-->"]}] "0.3 % against 0.2049 %: fails"
t [bound_ok "0.20 %<!--run REF_VREF mc mc/n=20-->"] "0.20 % against 0.2049 % (0.0049 off, within half of 0.01): passes"
t [expr {![bound_ok "0.21 %<!--run REF_VREF mc mc/n=20-->"]}] "0.21 % against 0.2049 % (0.0051 off, past half of 0.01 and past 1 %): fails"
# a note's N-th number
t [bound_ok "up to 0.6270 V<!--run REF_TC typ tt/-40..125/1.20 #2-->"] "the note's second number (0.6270 V): passes"
t [expr {![bound_ok "up to 0.5676 V<!--run REF_TC typ tt/-40..125/1.20 #2-->"]}] "the note's first number where the tag names the second: fails"
t [expr {![bound_ok "0.6270 V<!--run REF_TC typ tt/-40..125/1.20 #3-->"]}] "a note with fewer numbers than the tag names: fails"
# the unit
t [expr {![bound_ok "41.48 mV<!--run REF_TC typ tt/-40..125/1.20-->"]}] "the right number in another unit (mV for ppm/C): fails"
# records missing, doubled with other values, a garbled key, a tag with no number
t [expr {![bound_ok "41.48 ppm/C<!--run REF_TC typ ff/-40..125/1.32-->"]}] "a key with no record in the run: fails"
t [expr {![bound_ok "1.0 V<!--run TWICE typ tt/27/1.20-->"]}] "a key of two records that differ: fails"
t [expr {![bound_ok "41.48 ppm/C<!--run REF_TC tt/-40..125/1.20-->"]}] "a garbled key (two words): fails"
t [expr {![bound_ok "the box TC<!--run REF_TC typ tt/-40..125/1.20-->"]}] "a tag with no number before it: fails"
# the PEX report
t [bound_ok "41.48 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout--> (schematic 39.51<!--run pex REF_TC tt/-40..125/1.20 schematic-->)"] "the PEX report's layout and schematic figures: pass"
t [expr {![bound_ok "39.51 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout-->"]}] "the schematic figure where the tag names the layout's: fails"
t [bound_ok "Vref moves by -0.364 mV<!--run pex vref delta-->"] "the PEX report's Vref delta: passes"
t [expr {![bound_ok "Vref moves by -0.370 mV<!--run pex vref delta-->"]}] "-0.370 mV against the report's -0.364 mV: fails"
t [expr {![bound_ok "16.53 us<!--run pex REF_TSTART tt/27/1.20/zero layout-->" [list {} "no PEX report /nowhere"]]}] "a figure of a PEX report that is not there: fails"
set garbled [file join $dir garbled.txt]
flow::write_file $garbled "[flow::read_file $pexrep]  REF_TC tt/-40..125/1.20 schematic\n"
t [expr {![bound_ok "41.48 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout-->" [prose::read_pex $garbled]]}] "a figure of a PEX report with a line that cannot be read: fails"
# one bad figure among good ones
set good "41.48 ppm/C<!--run REF_TC typ tt/-40..125/1.20--> and 2.449 mV/V<!--run REF_LR pvt ss/-40/1.08..1.32--> and 16.53 us<!--run pex REF_TSTART tt/27/1.20/zero layout-->"
t [bound_ok $good] "three bound figures, all the run's: pass"
foreach {from to} {41.48 26.1 2.449 2.65 16.53 15.9} {
    t [expr {![bound_ok [string map [list "$from " "$to "] $good]]}] "the same with $from moved to $to alone: fails"
}

# ---- unbound figures ------------------------------------------------------------------------------------
t [expr {![loose_ok "Vref moves by -0.370 mV; box TC 25.4 / 17.3 / 85.1 ppm/C."]}] "a figure bound to nothing, in a sentence naming no commit: fails"
t [expr {![loose_ok "The schematic reads (schematic 26.1 / 16.2 / 85.7) here."]}] "numbers with a decimal point and no unit, naming no commit: fail"
t [loose_ok "In the run of $head, box TC 25.4 ppm/C."] "the same figure in a sentence naming a commit this repository holds: passes"
t [expr {![loose_ok "In the run of abcdef1, box TC 25.4 ppm/C."]}] "a sentence naming a hash that is no commit here: fails"
t [loose_ok "The paper gives 0.037 mV/V at 1.5-2.5 V and 18.6096 ppm/C."] "the paper's figures, the sentence citing the paper: pass"
t [expr {![loose_ok "The paper's scheme, here at 26.13 ppm/C."]}] "a figure the paper does not state, in a sentence citing the paper: fails"
t [expr {![loose_ok "The paper's scheme.\n\n| change | figure |\n|---|---|\n| MN8 | 3.61 mV/V |\n"]}] "a table row under a caption citing the paper, with a figure the paper does not state: fails"
t [loose_ok "At 1.08 V and -40 C, ss/-40/1.08..1.32, supply 1.08..1.32 V, the limit 20 us and 3 mV/V."] "conditions and limits of the specification alone: pass"
t [loose_ok "MS2 0.6/2 and W 0.3 um, CC 45 x 45 um, 3 pF."] "sizes (W/L, um, pF): pass"
t [expr {![loose_ok "Start-up takes 15.9 us at 1.20 V."]}] "a figure beside a condition: fails"
t [expr {![loose_ok "Good sentence at 1.08 V. Start-up takes 15.9 us. Run of $head gave 3.0 us."]}] "one sentence with an unbound figure among others that hold: fails"
t [loose_ok "Measured at commit $head:\n\n| case | time |\n|---|---|\n| zero | 15.9 us |\n"] "a table whose caption names the commit: passes"
t [expr {![loose_ok "Measured:\n\n| case | time |\n|---|---|\n| zero | 15.9 us |\n"]}] "a table whose caption names no commit: fails"
t [loose_ok "Eq. (3) holds at 1.08 V. The figure is `15.9 us` in code, and \[a link\](x/1.5us.md)."] "numbers in code spans and link targets: pass"
t [loose_ok "Box TC 41.48 ppm/C<!--run REF_TC typ tt/-40..125/1.20-->."] "a bound figure is not also an unbound one: passes"
t [bound_ok "Write it as `26.1 ppm/C<!--run NO SUCH KEY-->` in the text."] "a tag in a code span is an example, not a tag: passes"

# ---- values set in a file -------------------------------------------------------------------------------
set bench [file join $dir bench.tcl]
flow::write_file $bench "set slot 300n\nset width 1300\n"
flow::write_file $bench "set slot 300n   ;# one slot\nset width 1300\nset gap 400e-9\n"
t [lindex [doc "Each slot is 300 ns<!--in $bench slot-->."] 0 0] "a value bound to the file and name that set it (300 in 300n on the line of slot): passes"
t [expr {![lindex [doc "Each slot is 400 ns<!--in $bench slot-->."] 0 0]}] "a value the named line does not hold (400 is on another line of the file): fails"
t [expr {![lindex [doc "Each slot is 300 ns<!--in $bench slot-->. Width 130 ns<!--in $bench width-->."] 0 0]}] "130 where the line has 1300 (part of a longer number), beside a value that holds: fails"
t [expr {![lindex [doc "Each slot is 300 ns<!--in $bench-->."] 0 0]}] "an 'in' tag without the name that sets the value: fails"
t [expr {![lindex [doc "Each slot is 300 ns<!--in $bench nosuchname-->."] 0 0]}] "an 'in' tag with a name the file does not have: fails"
t [expr {![lindex [doc "Each slot is 300 ns<!--in no/such/file.tcl slot-->."] 0 0]}] "a value bound to a file that is not there: fails"

# ---- -update writes the run's figures -------------------------------------------------------------------
set upd [file join $dir upd.md]
flow::write_file $upd "Box TC 26.10 ppm/C<!--run REF_TC typ tt/-40..125/1.20--> and Vref -0.370 mV<!--run pex vref delta-->.\n"
set rec [file join $dir recs.tsv]
flow::write_file $rec "# records: form short, commit $head, 2026-12-18\n[join [lmap r $recs { join $r \t }] \n]\n"
lassign [flow::exec_status tclsh [file join $flow::root flow prose.tcl] -from $rec -pex $pexrep -update $upd] code out
set text [flow::read_file $upd]
t [expr {$code == 0 && [string match "*41.48 ppm/C<!--run*-0.364 mV<!--run*" $text]}] "-update writes the run's figures at the written decimals (exit $code: [string trim $text])"
lassign [flow::exec_status tclsh [file join $flow::root flow prose.tcl] -from $rec -pex $pexrep $upd] code out
t [expr {$code == 0 && [regexp -line {^2 passed, 0 failed$} $out]}] "the updated document passes the check (exit $code)"

# ---- bad input: the command stops with exit 2 before reading a document ----------------------------------
foreach {args want what} [list {} {needs -from} "no -from" \
                              [list -from [file join $dir none.tsv]] {no records file} "a records file that is not there" \
                              [list -from $rec no/such/doc.md] {no document} "a document that is not there" \
                              [list -from $rec -bogus] {unknown option} "an unknown option"] {
    lassign [flow::exec_status tclsh [file join $flow::root flow prose.tcl] {*}$args] code out
    t [expr {$code == 2 && [string match "*$want*" $out]}] "$what: stops with exit 2 ($code: [string range [string trim $out] 0 120])"
}

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
