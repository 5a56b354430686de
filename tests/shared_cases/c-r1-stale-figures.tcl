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
#    one figure doubled (RD_EPB at tt/27/1.20/res_typ) they do not, and the failure names RD_EPB.
# 3. Input 2 in its cheap form: the case's records with the trip resistances (FS_RTRIP, ohm) of every
#    point added, from the trips the FS_RTRIP_SPREAD pvt notes give (1374.4 ohm normal at tt: the clean
#    design); the stated figures (tests/cases/stated_figures.tsv, flow/stated.tcl) pass on them. Shifted
#    as the case's copy with fs_rr_l 6.9u -> 5.7u measured (normal trips 1141.8, 1033.7 and 1263.6 ohm at
#    tt, ss and ff from case.md, margin levels scaled by 1141.8/1374.4), every stated trip level fails,
#    alone and in step 10; the stated ratios (FS_TRIP, which the shorter replica does not move) pass.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
set root $case::root

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# {exit-code output} of a tclsh script of the flow
proc run_flow {args} {
    set status [catch {exec tclsh {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $code $out]
}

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
set md [regsub -all {\s+} [read_text [file join $case::dir case.md]] " "]

# ---- 1. input 1: step 10 on the case's records -----------------------------------------------------
lassign [run_flow $characterize -from $tsv -outdir [file join $case::build input1] -compare] code out
set s [summary $out]
set stale {}
foreach {- rel ids} [regexp -all -line -inline {^TEST FAIL\s+(\S+): stale figures, IDs ([^:]*):} $out] { dict set stale $rel [split [string map {", " ,} $ids] ,] }
case::tally [expr {$code == 1 && [llength $s] && [lindex $s 1] > 0}] \
    "input 1 (REF_PSRR100 moved to -55.49 dB): step 10 fails: exit $code, [expr {[llength $s] ? "[lindex $s 0] passed, [lindex $s 1] failed" : "no summary"}]"
foreach rel {blocks/ref/datasheet.md reports/datasheet.md} {
    set ok [expr {[dict exists $stale $rel] && "REF_PSRR100" in [dict get $stale $rel]}]
    set line [lindex [regexp -all -line -inline "^TEST FAIL\\s+[string map {. \\.} $rel]: stale figures.*\$" $out] 0]
    set ok [expr {$ok && [string match "*REF_PSRR100 typ typical*run -55.49 dB*" $line]}]
    case::tally $ok "input 1: $rel names REF_PSRR100 as a stale figure (typical: run -55.49 dB)[expr {$ok ? "" : ": [expr {$line eq "" ? "no stale-figure line" : [string range $line 0 400]}]"}]"
}

# ---- 2. the compare on datasheets written from the same records, and with one figure doubled --------
set same [file join $case::build same]
lassign [run_flow $characterize -from $tsv -outdir $same] code out
case::tally [expr {$code == 0}] "datasheets written from the case's records into the build folder (exit $code)"
lassign [run_flow $characterize -from $tsv -outdir [file join $case::build again] -compare -committed $same] code out
set lines [regexp -all -line -inline {^TEST (?:PASS|FAIL)\s+\S+datasheet\.md: (?:every figure|stale figures|the text around).*$} $out]
set bad [lsearch -all -inline $lines {TEST FAIL*}]
case::tally [expr {[llength $lines] == 16 && ![llength $bad]}] \
    "the same records against themselves: every figure and text line agrees in all 8 datasheets ([llength $lines] lines, [llength $bad] failing[expr {[llength $bad] ? ": [string range [lindex $bad 0] 0 300]" : ""}])"
set doubled [file join $case::build doubled.tsv]
set n 0
set text {}
foreach l [split [read_text $tsv] \n] {
    set c [split $l \t]
    if {[lrange $c 0 2] eq {RD_EPB typ tt/27/1.20/res_typ} || [lrange $c 0 2] eq {RD_EPB pvt tt/27/1.20/res_typ}} {
        lset c 3 [expr {2 * [lindex $c 3]}]
        incr n
    }
    lappend text [join $c \t]
}
write_text $doubled [join $text \n]
lassign [run_flow $characterize -from $doubled -outdir [file join $case::build doubled] -compare -committed $same] code out
set ok [regexp -line {^TEST FAIL\s+reports/datasheet\.md: stale figures, IDs [^:]*RD_EPB[,:]} $out]
case::tally [expr {$n == 2 && $code == 1 && $ok}] "RD_EPB at tt/27/1.20/res_typ doubled ($n records): the compare fails and names RD_EPB in the summary (exit $code)"

# ---- 3. input 2: the stated trip levels -------------------------------------------------------------
# the clean trips of every point and level, from the FS_RTRIP_SPREAD pvt notes ("trip 1374.4 ohm, ...")
set trips {}
foreach l [split [read_text $tsv] \n] {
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
    set scale [expr {$stt / $sclean}]
} else {
    case::tally 0 "case.md names the shifted copy's normal trips at tt, ss and ff"
    set scale 1.0
}
# records files: the case's with FS_RTRIP of every point, clean and shifted
foreach {name how} {clean 0 shifted 1} {
    set out [string trimright [read_text $tsv] \n]
    dict for {cond r} $trips {
        set v $r
        if {$how} { set v [expr {[dict exists $shifted $cond] ? [dict get $shifted $cond] : $r * $scale}] }
        append out \n[join [list FS_RTRIP - $cond $v ohm - - info "trip resistance (c-r1-stale-figures: [expr {$how ? "the fs_rr_l 5.7u copy's, from case.md or scaled by [format %.4f $scale]" : "from the FS_RTRIP_SPREAD pvt note"}])"] \t]
    }
    write_text [file join $case::build $name.tsv] "$out\n"
}
lassign [run_flow $stated -from [file join $case::build clean.tsv]] code out
set s [summary $out]
case::tally [expr {$code == 0 && [llength $s] && [lindex $s 0] > 0 && [lindex $s 1] == 0}] \
    "input 2, clean trips (1374.4 ohm normal at tt): every stated figure holds: exit $code, [expr {[llength $s] ? "[lindex $s 0] passed, [lindex $s 1] failed" : "no summary"}][expr {$code ? ": [string range [lindex [regexp -all -line -inline {^TEST FAIL.*$} $out] 0] 0 300]" : ""}]"
set nlevels [llength [regexp -all -line -inline {^TEST \S+\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
lassign [run_flow $stated -from [file join $case::build shifted.tsv]] code out
set s [summary $out]
set rt_fail [llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_RTRIP .*\): this run \S+ ohm} $out]]
set rt_pass [llength [regexp -all -line -inline {^TEST PASS\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
set readme [regexp -line {^TEST FAIL\s+stated figure README\.md "[^"]*1\.4 kohm[^"]*" \(FS_RTRIP - tt/27/1\.20/res_typ/normal.*this run 1141\.8 ohm} $out]
case::tally [expr {$code == 1 && $nlevels > 0 && $rt_fail == $nlevels && !$rt_pass && $readme}] \
    "input 2, trips 17 % lower (1141.8 ohm normal at tt): each of the $nlevels stated trip levels fails ($rt_fail failed, $rt_pass passed; README.md's normal 1.4 kohm against 1141.8 ohm: [expr {$readme ? "fails" : "not seen failing"}]), exit $code"
set ratios_ok [expr {![llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_TRIP } $out]]}]
case::tally $ratios_ok "input 2: the stated ratios 0.667x and 1.333x (FS_TRIP), which a shorter replica does not move, still hold"
lassign [run_flow $characterize -from [file join $case::build shifted.tsv] -outdir [file join $case::build input2] -compare] code out
set rt10 [llength [regexp -all -line -inline {^TEST FAIL\s+stated figure \S+ "[^"]*" \(FS_RTRIP } $out]]
case::tally [expr {$code == 1 && $rt10 == $nlevels}] "input 2 in step 10 (characterize.tcl -compare): the $nlevels stated trip levels fail there too ($rt10), exit $code"

case::finish
