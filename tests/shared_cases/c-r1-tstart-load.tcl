# Case c-r1-tstart-load (../shared/cases/c-r1-tstart-load): the reference's start-up with the load the
# product puts on VREF.
#
# 1. The bench (blocks/ref/bench/tb_ref.spice, also the template of the extracted-netlist benches)
#    hangs nothing on VREF but the block: any other element on vref stands in for nothing in the chip.
# 2. An independent start-up bench, written here (not the project's ref_benches.tcl): the block's
#    netlist as xschem writes it from ref.sch, kit models (mos_tt, cap_typ), trim code trim_nominal,
#    PBIAS on the bias distributor of the chip (blocks/bias, enable low, as in the top level before a
#    read), nothing on VREF, all nodes from 0 V, VDD from 0 V in 1 us (and in 10 ns); the start-up time
#    as the specification defines it: from VDD crossing 1.08 V to Vref staying within 1 % of its DC
#    value (an operating point at the end supply). Maximum step 20 ns.
# 3. The same bench on the case's own input: the product before the issue, CVREF taken out of a copy
#    of the netlist and the three core widths the hand analysis set then (commit 6d8c166: mr1_w 1.345,
#    mn7_w 1.490, mn3_w = mn6_w 8.495 um) in a copy of the sizes, PBIAS left open: it must give the
#    case's own figure, 20.06 us at tt/27/1.20 within the case's 0.3 us, so that this bench is known to
#    agree with the case's (with the bias distributor on PBIAS it reads about 0.3 us more).
# 4. The committed block datasheet's REF_TSTART figures at tt/27/1.20 (ramp1us, zero) must be those of
#    the bench of 2 within 0.3 us, and the datasheet must name the capacitor the block carries.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow common.tcl]

set b $case::build
set root $case::root
set tol 0.3
set case_unloaded 20.06

# 1. the bench's own elements on vref
set tb [flow::read_file [file join $root blocks ref bench tb_ref.spice]]
set onvref {}
foreach line [split $tb \n] {
    if {[regexp {^\s*[*.]} $line] || [string trim $line] eq ""} continue
    set w [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $w 0] 0]] eq "X"} continue
    if {[lsearch -exact [string tolower [lrange $w 1 2]] vref] >= 0} { lappend onvref [lindex $w 0] }
}
case::tally [expr {![llength $onvref]}] "the reference bench hangs nothing on VREF but the block[expr {[llength $onvref] ? ": [join $onvref {, }]" : ""}]"

# 2. the independent bench
set kit [flow::require_kit]
set sizes [file join $root blocks ref ref_sizes.spice]
set refnet [flow::netlist [file join $root blocks ref ref.sch]]
set biasnet [flow::netlist [file join $root blocks bias bias.sch]]
set code ""
foreach line [split [flow::read_file $sizes] \n] { regexp {^\.param trim_nominal=(\d+)} $line -> code }
if {$code eq ""} { case::tally 0 "ref_sizes.spice gives trim_nominal"; case::finish }
set biassizes [file join $root blocks bias bias_sizes.spice]
set refcopy [file join $b ref_without_cvref.spice]
# the case's input sizes (commit 6d8c166), for the cross-check of 3
set casesizes [file join $b sizes_case_input.spice]
set stext [flow::read_file $sizes]
foreach {p v} {mr1_w 1.345u mn7_w 1.490u mn3_w 8.495u mn6_w 8.495u} {
    if {![regsub -line "^\\.param $p=.*\$" $stext ".param $p=$v" stext]} { case::tally 0 "ref_sizes.spice has .param $p"; case::finish }
}
flow::write_file $casesizes $stext
set text [flow::read_file $refnet]
set n [regsub -all -line {^[Xx]CVREF\s.*$} $text "* CVREF taken out (the product before the issue)" text]
flow::write_file $refcopy $text

proc deck {name net ramp {pbias bias} {sizes ""}} {
    global b kit biasnet biassizes code
    if {$sizes eq ""} { set sizes $::sizes }
    set d [file join $b $name]
    file mkdir $d
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $d .spiceinit]
    set fh [open [file join $d .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
    set trims ""
    for {set k 0} {$k < 5} {incr k} {
        append trims "VT$k trim$k [expr {($code >> $k) & 1 ? "vdd" : "0"}] 0\n"
    }
    flow::write_file [file join $d $name.cir] "* independent start-up bench of case c-r1-tstart-load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $sizes
.include $biassizes
.include $net
.include $biasnet
.temp 27
VDD vdd 0 DC 1.2 PWL(0 0 $ramp 1.2)
VSS vss 0 0
$trims
XREF vdd vss vref pbias trim0 trim1 trim2 trim3 trim4 ref
[expr {$pbias eq "bias" ? "* PBIAS on the chip's bias distributor, enable low\nXBIAS vdd vss pbias 0 pg bias" : "* PBIAS open"}]
.control
set wr_singlescale
op
let vfin = v(vref)
print vfin
tran 20n 100u 0 20n uic
wrdata $name.dat v(vdd) v(vref)
.endc
.end
"
    set old [pwd]
    cd $d
    set ::env(PDK) ihp-sg13g2
    set st [catch {exec ngspice -b $name.cir 2>@1} out]
    cd $old
    if {![regexp -line {^vfin = ([-+0-9.eE]+)} $out -> vfin]} { return [list "" "no DC value of Vref: [string range $out end-600 end]"] }
    set rows [flow::wrdata [file join $d $name.dat]]
    if {[llength $rows] < 100} { return [list "" "transient wrote [llength $rows] points"] }
    # from VDD crossing 1.08 V (rising) to Vref staying within 1 % of vfin
    set vth 1.08
    set t0 ""
    set ts ""
    set prev ""
    foreach r $rows {
        lassign $r t vd vr
        set bad [expr {abs($vr - $vfin) > 0.01 * $vfin}]
        if {$prev ne ""} {
            lassign $prev pt pvd pvr
            if {$pvd < $vth && $vd >= $vth} { set t0 [expr {$pt + double($vth - $pvd) / double($vd - $pvd) * ($t - $pt)}] }
            set pbad [expr {abs($pvr - $vfin) > 0.01 * $vfin}]
            if {$bad} { set ts "" } elseif {$pbad} {
                set e0 [expr {abs($pvr - $vfin) - 0.01 * $vfin}]
                set e1 [expr {abs($vr - $vfin) - 0.01 * $vfin}]
                set ts [expr {$pt + double($e0) / double($e0 - $e1) * ($t - $pt)}]
            }
        }
        set prev $r
    }
    if {$t0 eq "" || $ts eq ""} { return [list "" "VDD crossing [expr {$t0 eq "" ? "not found" : "found"}], Vref [expr {$ts eq "" ? "not settled" : "settled"}]"] }
    return [list [expr {($ts - $t0) * 1e6}] "Vref DC [format %.5f $vfin] V"]
}

set figs {}
foreach {name net ramp pb what} [list ramp1us $refnet 1u bias "the product, 1 us ramp, PBIAS on the bias distributor" \
                                      zero $refnet 10n bias "the product, 10 ns step, PBIAS on the bias distributor" \
                                      nocap $refcopy 1u open "the case's input (no CVREF, the sizes of 6d8c166), 1 us ramp, PBIAS open"] {
    lassign [deck $name $net $ramp $pb [expr {$name eq "nocap" ? $casesizes : ""}]] t note
    if {$t eq ""} { case::tally 0 "independent start-up bench ($what) ran: $note"; continue }
    puts "independent bench, tt/27/1.20, nothing on VREF but the block: $what: [format %.2f $t] us ($note)"
    dict set figs $name $t
}
if {!$n} {
    case::tally 0 "the netlist of ref.sch holds CVREF (the capacitor the case's cross-check takes out)"
} elseif {[dict exists $figs nocap]} {
    set t [dict get $figs nocap]
    case::tally [expr {abs($t - $case_unloaded) <= $tol}] "this bench on the case's input agrees with the case's independent bench: [format %.2f $t] us against $case_unloaded us (tolerance $tol us)"
}

# 4. the committed datasheet against the independent bench
set ds [file join $root blocks ref datasheet.md]
set dtext [flow::read_file $ds]
foreach k {ramp1us zero} {
    if {![dict exists $figs $k]} continue
    set t [dict get $figs $k]
    set rows [case::md_rows $ds REF_TSTART]
    set got ""
    foreach r $rows { if {[lindex $r 1] eq "typ" && [lindex $r 2] eq "tt/27/1.20/$k"} { set got [lindex $r 3] } }
    if {![regexp {^([-+0-9.eE]+) us$} $got -> v]} {
        case::tally 0 "blocks/ref/datasheet.md: a REF_TSTART typ point tt/27/1.20/$k (found '$got')"
        continue
    }
    case::tally [expr {abs($v - $t) <= $tol}] "blocks/ref/datasheet.md: REF_TSTART typ tt/27/1.20/$k $v us is the product's start-up by the independent bench ([format %.2f $t] us, tolerance $tol us)"
    set res ""
    foreach r $rows { if {[lindex $r 1] eq "typ" && [lindex $r 2] eq "tt/27/1.20/$k"} { set res [lindex $r 5] } }
    case::tally [expr {($t <= 20.0) == [string match PASS* $res]}] "blocks/ref/datasheet.md: REF_TSTART typ tt/27/1.20/$k reads [lindex [split $res] 0] and the independent figure [format %.2f $t] us is [expr {$t <= 20.0 ? "within" : "over"}] the 20 us limit"
}
case::tally [regexp {CVREF} $dtext] "blocks/ref/datasheet.md names the block's VREF capacitor CVREF"
case::finish
