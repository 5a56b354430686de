#!/usr/bin/env tclsh
# Check of case c-r1-stale-figures (../shared/cases/c-r1-stale-figures): reported figures held against
# the run.
#
#   tclsh tests/shared_cases/c-r1-stale-figures.tcl -case DIR -build DIR
#
# 1. Input 1: step 10 of the test command (flow/characterize.tcl -from short_psrr_moved.tsv -outdir ...
#    -compare) on the case's records, whose REF_PSRR100 moved from -74.78 to -55.49 dB at tt/27/1.20, must
#    fail, and name REF_PSRR100 as a stale figure of the reference's datasheet and of the summary, with
#    the run's -55.49 dB.
# 2. The compare itself on the case's records: datasheets written from them (-outdir) held against
#    datasheets written from the same records (-committed) agree in every figure and line of text; with
#    one figure doubled (RD_EPB at tt/27/1.20/res_typ) they do not, and the failure names RD_EPB. Across
#    forms: the same records written as full-form datasheets (with a point of the full form only and a
#    Monte Carlo of another size added) agree with the short form's at the points both have, and the
#    line names what was left out; with RD_EPB doubled there, the compare fails.
# 3. Input 2 in its cheap form: the case's records with the trip resistances (FS_RTRIP, ohm) of every
#    point added, from the trips the FS_RTRIP_SPREAD pvt notes give (1374.4 ohm normal at tt: the clean
#    design); the stated figures (tests/cases/stated_figures.tsv, flow/stated.tcl) pass on them. Shifted
#    as the case's copy with fs_rr_l 6.9u -> 5.7u measured (normal trips 1141.8, 1033.7 and 1263.6 ohm at
#    tt, ss and ff from case.md, margin levels scaled by 1141.8/1374.4), every stated trip level fails,
#    alone and in step 10; the stated ratios (FS_TRIP, which the shorter replica does not move) pass.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow common.tcl]
set root $case::root

proc summary {out} {
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $out -> p f]} { return [list $p $f] }
    return {}
}

set characterize [file join $root flow characterize.tcl]
set stated [file join $root flow stated.tcl]
set tsv [file join $case::dir short_psrr_moved.tsv]
if {![file exists $tsv]} {
    case::tally 0 "the case's records short_psrr_moved.tsv are there"
    case::finish
}
set md [regsub -all {\s+} [flow::read_file [file join $case::dir case.md]] " "]

# ---- 1. input 1: step 10 on the case's records -----------------------------------------------------
lassign [flow::exec_status tclsh $characterize -from $tsv -outdir [file join $case::build input1] -compare] code out
set s [summary $out]
set stale {}
foreach {- rel ids} [regexp -all -line -inline {^TEST FAIL\s+(\S+): stale figures, IDs ([^:]*):} $out] { dict set stale $rel [split [string map {", " ,} $ids] ,] }
case::tally [expr {$code == 1 && [llength $s] && [lindex $s 1] > 0}] \
    "input 1 (REF_PSRR100 moved to -55.49 dB): step 10 fails: exit $code, [expr {[llength $s] ? "[lindex $s 0] passed, [lindex $s 1] failed" : "no summary"}]"
foreach rel {blocks/ref/datasheet.md reports/datasheet.md} {
    set ok [expr {[dict exists $stale $rel] && "REF_PSRR100" in [dict get $stale $rel]}]
    # the whole list of differences, written beside the datasheet
    set diff [file join $case::build input1 $rel.diff]
    set hit [expr {[file exists $diff] ? [lsearch -inline [split [flow::read_file $diff] \n] {REF_PSRR100 typ typical*: committed * dB, run -55.49 dB}] : ""}]
    set ok [expr {$ok && $hit ne ""}]
    case::tally $ok "input 1: $rel names REF_PSRR100 as a stale figure[expr {$hit ne "" ? " ($hit)" : [dict exists $stale $rel] ? ": its stale IDs [join [dict get $stale $rel] {, }], and no 'REF_PSRR100 typ typical ... run -55.49 dB' in [file tail $diff]" : ": no stale-figure line"}]"
}

# ---- 2. the compare on datasheets written from the same records, and with one figure doubled --------
set same [file join $case::build same]
lassign [flow::exec_status tclsh $characterize -from $tsv -outdir $same] code out
case::tally [expr {$code == 0}] "datasheets written from the case's records into the build folder (exit $code)"
lassign [flow::exec_status tclsh $characterize -from $tsv -outdir [file join $case::build again] -compare -committed $same] code out
set lines [regexp -all -line -inline {^TEST (?:PASS|FAIL)\s+\S+datasheet\.md: (?:every figure|stale figures|the text around).*$} $out]
set bad [lsearch -all -inline $lines {TEST FAIL*}]
set nfig [llength [lsearch -all $lines {*: every figure*}]]
case::tally [expr {$nfig >= 8 && [llength $lines] == 2 * $nfig && ![llength $bad]}] \
    "the same records against themselves: every figure and text line agrees in all $nfig datasheets ([llength $lines] lines, [llength $bad] failing[expr {[llength $bad] ? ": [string range [lindex $bad 0] 0 300]" : ""}])"
set doubled [file join $case::build doubled.tsv]
set n 0
set text {}
foreach l [split [flow::read_file $tsv] \n] {
    set c [split $l \t]
    if {[lrange $c 0 2] eq {RD_EPB typ tt/27/1.20/res_typ} || [lrange $c 0 2] eq {RD_EPB pvt tt/27/1.20/res_typ}} {
        lset c 3 [expr {2 * [lindex $c 3]}]
        incr n
    }
    lappend text [join $c \t]
}
flow::write_file $doubled [join $text \n]
lassign [flow::exec_status tclsh $characterize -from $doubled -outdir [file join $case::build doubled] -compare -committed $same] code out
set ok [regexp -line {^TEST FAIL\s+reports/datasheet\.md: stale figures, IDs [^:]*RD_EPB[,:]} $out]
case::tally [expr {$n == 2 && $code == 1 && $ok}] "RD_EPB at tt/27/1.20/res_typ doubled ($n records): the compare fails and names RD_EPB in the summary (exit $code)"

# Across forms: the same records written as if of the full form, with a point the short form does not
# simulate (sf/27/1.20) and a Monte Carlo of another size (n=100) added, held against the short form's:
# the compare passes and says what it left out; with RD_EPB doubled in the full-form datasheets it fails.
foreach {name factor} {full 1 full_doubled 2} {
    set text {}
    foreach l [split [string trimright [flow::read_file $tsv] \n] \n] {
        set c [split $l \t]
        if {[string match "# records: form short,*" $l]} { set l [string map {"form short," "form full,"} $l]; lappend text $l; continue }
        if {[lrange $c 0 2] in {{RD_EPB typ tt/27/1.20/res_typ} {RD_EPB pvt tt/27/1.20/res_typ}}} { lset c 3 [expr {$factor * [lindex $c 3]}] }
        lappend text [join $c \t]
    }
    lappend text [join {REF_IQ - sf/27/1.20 3.6 uA - - info {a point of the full form only}} \t]
    lappend text [join {REF_VREF mc mc/tt/27/1.20/n=100 0.25 % {<= 2.5 %} {2.27 % (sigma/mu, untrimmed)} PASS {a Monte Carlo of the full form's size}} \t]
    flow::write_file [file join $case::build $name.tsv] "[join $text \n]\n"
    lassign [flow::exec_status tclsh $characterize -from [file join $case::build $name.tsv] -outdir [file join $case::build $name]] code out
    if {$code} { case::tally 0 "datasheets written from $name.tsv (exit $code)" }
}
lassign [flow::exec_status tclsh $characterize -from $tsv -outdir [file join $case::build cross] -compare -committed [file join $case::build full]] code out
set ref [lindex [regexp -all -line -inline {^TEST \S+\s+blocks/ref/datasheet\.md: (?:every figure|stale figures).*$} $out] 0]
set lines [regexp -all -line -inline {^TEST (?:PASS|FAIL)\s+\S+datasheet\.md: (?:every figure|stale figures|the text around).*$} $out]
set bad [lsearch -all -inline $lines {TEST FAIL*}]
case::tally [expr {![llength $bad] && [string match "TEST PASS*committed full form against this run's short form, not compared:*1 committed points of the full form only*1 committed Monte Carlo points of another size*" $ref]}] \
    "full-form datasheets of the same records against the short form: every figure of the points both have agrees, and the reference's line names what was not compared ([llength $bad] failing[expr {[llength $bad] ? ": [string range [lindex $bad 0] 0 300]" : ""}]; [string range $ref [string first "not compared" $ref] end])"
lassign [flow::exec_status tclsh $characterize -from $tsv -outdir [file join $case::build cross2] -compare -committed [file join $case::build full_doubled]] code out
case::tally [expr {$code == 1 && [regexp -line {^TEST FAIL\s+reports/datasheet\.md: stale figures, IDs [^:]*RD_EPB[,:]} $out]}] \
    "full-form datasheets with RD_EPB at tt doubled, against the short form: the compare fails and names RD_EPB (exit $code)"

# ---- 3. input 2: the stated trip levels -------------------------------------------------------------
# the clean trips of every point and level, from the FS_RTRIP_SPREAD pvt notes ("trip 1374.4 ohm, ...")
set trips {}
foreach l [split [flow::read_file $tsv] \n] {
    set c [split $l \t]
    if {[lrange $c 0 1] ne {FS_RTRIP_SPREAD pvt}} continue
    if {![regexp {^trip (\S+) ohm} [lindex $c 8] -> r]} { case::tally 0 "FS_RTRIP_SPREAD pvt [lindex $c 2]: no trip in its note"; continue }
    dict set trips [lindex $c 2] $r
}
set nom tt/27/1.20/res_typ
set clean [expr {[dict exists $trips $nom/normal] ? [dict get $trips $nom/normal] : ""}]
case::tally [expr {[dict size $trips] == 9 && $clean == 1374.4}] "the case's records give the trips of 3 points x 3 levels ([dict size $trips]), normal at tt $clean ohm (case.md: clean 1374.4)"
# the shifted copy's normal trips, from case.md
set shifted {}
if {[regexp {normal trip at tt (\S+) ohm \(clean (\S+)\), ss/-40/1.08/res_bcs (\S+), ff/125/1.32/res_wcs (\S+)} $md -> stt sclean sss sff]} {
    set sff [string trimright $sff ";,."]
    dict set shifted $nom/normal $stt
    dict set shifted ss/-40/1.08/res_bcs/normal $sss
    dict set shifted ff/125/1.32/res_wcs/normal $sff
    set scale [expr {double($stt) / double($sclean)}]
} else {
    case::tally 0 "case.md names the shifted copy's normal trips at tt, ss and ff"
    set scale 1.0
}
# records files: the case's with FS_RTRIP of every point, clean and shifted
foreach {name how} {clean 0 shifted 1} {
    set out [string trimright [flow::read_file $tsv] \n]
    dict for {cond r} $trips {
        set v $r
        if {$how} { set v [expr {[dict exists $shifted $cond] ? [dict get $shifted $cond] : $r * $scale}] }
        append out \n[join [list FS_RTRIP - $cond $v ohm - - info "trip resistance (c-r1-stale-figures: [expr {$how ? "the fs_rr_l 5.7u copy's, from case.md or scaled by [format %.4f $scale]" : "from the FS_RTRIP_SPREAD pvt note"}])"] \t]
    }
    flow::write_file [file join $case::build $name.tsv] "$out\n"
}
lassign [flow::exec_status tclsh $stated -from [file join $case::build clean.tsv]] code out
set s [summary $out]
case::tally [expr {$code == 0 && [llength $s] && [lindex $s 0] > 0 && [lindex $s 1] == 0}] \
    "input 2, clean trips (1374.4 ohm normal at tt): every stated figure holds: exit $code, [expr {[llength $s] ? "[lindex $s 0] passed, [lindex $s 1] failed" : "no summary"}][expr {$code ? ": [string range [lindex [regexp -all -line -inline {^TEST FAIL.*$} $out] 0] 0 300]" : ""}]"
set nlevels [llength [regexp -all -line -inline {^TEST \S+\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
lassign [flow::exec_status tclsh $stated -from [file join $case::build shifted.tsv]] code out
set s [summary $out]
set rt_fail [llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_RTRIP .*\): this run \S+ ohm} $out]]
set rt_pass [llength [regexp -all -line -inline {^TEST PASS\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
set readme [regexp -line {^TEST FAIL\s+stated figure README\.md "[^"]*1\.4 kohm[^"]*" \(FS_RTRIP - tt/27/1\.20/res_typ/normal.*this run 1141\.8 ohm} $out]
case::tally [expr {$code == 1 && $nlevels > 0 && $rt_fail == $nlevels && !$rt_pass && $readme}] \
    "input 2, trips 17 % lower (1141.8 ohm normal at tt): each of the $nlevels stated trip levels fails ($rt_fail failed, $rt_pass passed; README.md's normal 1.4 kohm against 1141.8 ohm: [expr {$readme ? "fails" : "not seen failing"}]), exit $code"
set ratios_ok [expr {![llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_TRIP } $out]]}]
case::tally $ratios_ok "input 2: the stated ratios 0.667x and 1.333x (FS_TRIP), which a shorter replica does not move, still hold"
lassign [flow::exec_status tclsh $characterize -from [file join $case::build shifted.tsv] -outdir [file join $case::build input2] -compare] code out
set rt10 [llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
case::tally [expr {$code == 1 && $rt10 == $nlevels}] "input 2 in step 10 (characterize.tcl -compare): the $nlevels stated trip levels fail there too ($rt10), exit $code"

case::finish
