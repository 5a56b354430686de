# Case c-r1-hand-sizes (../shared/cases/c-r1-hand-sizes): do the equations fix the reference's sizes?
# after: hand
#
# Reads what step 4 of this run made (-run DIR: DIR/hand/ref_sizes_computed.spice, the text the hand
# analysis computed from the kit models and its design choices) and holds against it:
# 1. blocks/ref/ref_sizes.spice as committed: it must be that text (the hand check);
# 2. copies of ref_sizes.spice with one size each moved by one 5 nm grid step (every .param of a
#    width, length or capacitor side, and every count): ref_hand.py --compare must call each stale,
#    so that no size can be typed into the file;
# 3. the source of the analysis: no typed as-built K(MR1) or K(MN7) (the constants of the issue);
#    the refined solve starts at the closed-form widths of eqs. 5 and 12 and settles; W(MR1) as built
#    is its output, W(MN7) the best width of the TC search in simulation about its output;
# 4. REF_HAND vref in the committed reference datasheet is eq. 11's prediction (VTH0 of the
#    computed text) against the simulated Vref it names, and reads no PASS while that is more than
#    5 % off (then the list of unmet figures holds it).

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow common.tcl]

set root $case::root
set hand [file join $root blocks ref hand ref_hand.py]
set committed [file join $root blocks ref ref_sizes.spice]
if {$case::run eq ""} { puts stderr "case: -run DIR (the test command's build folder) is needed"; exit 2 }
set computed [file join $case::run hand ref_sizes_computed.spice]
if {![file exists $computed]} {
    case::tally 0 "the hand analysis of this run wrote its computed sizes ($computed)"
    case::finish
}
set ctext [flow::read_file $computed]

proc cmp {file} {
    global hand computed
    set st [catch {exec python3 $hand --compare $computed $file 2>@1} out]
    return [list $st [string trim $out]]
}

# 1. the committed file
lassign [cmp $committed] st out
case::tally [expr {!$st}] "blocks/ref/ref_sizes.spice is the output of the hand analysis ($out)"

# 2. one size at a time moved by one grid step
set lines [split [flow::read_file $committed] \n]
set moved 0
set missed {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {![regexp {^\.param (\w+)=([0-9.]+)(u?)$} $l -> name v u]} continue
    if {$u eq "u"} { set nv "[format %.3f [expr {$v + 0.005}]]u" } else { set nv [expr {$v + 1}] }
    set copy [file join $case::build sizes_$name.spice]
    flow::write_file $copy [join [lreplace $lines $i $i ".param $name=$nv"] \n]
    lassign [cmp $copy] st out
    incr moved
    if {!$st || ![string match "*stale or not the analysis' output*" $out]} { lappend missed "$name ($out)" }
}
case::tally [expr {$moved > 40 && ![llength $missed]}] "each of $moved sizes moved by one step in a copy is called stale by the hand check[expr {[llength $missed] ? ": not $missed" : ""}]"

# 3. no typed as-built constants; the refined solve from the closed form
set src [flow::read_file $hand]
set typed [regexp -all -line -inline {^\s*AS_BUILT\w*\s*=.*$} $src]
case::tally [expr {![llength $typed]}] "ref_hand.py types no as-built K(MR1) or K(MN7)[expr {[llength $typed] ? ": [join $typed {; }]" : ""}]"
set ok [regexp -line {^\* eq\.5  K\(MR1\) = ([0-9.]+) } $ctext -> kr5]
set ok [expr {$ok && [regexp -line {^\* eq\.12 K\(MN7\) = ([0-9.]+),} $ctext -> k712]}]
set ok [expr {$ok && [regexp -line {^\* refined solve on the 5 nm grid: W\(MR1\) = ([0-9.]+) um, W\(MN7\) = ([0-9.]+) um} $ctext -> wr_ref w7_ref]}]
set rounds [regexp -all -line -inline {^\*     ([0-9.]+) um, ([0-9.]+) um -> ([0-9.]+), ([0-9.]+)$} $ctext]
set search [regexp -all -line -inline {^\*     ([0-9.]+) um -> ([0-9.]+) \(([0-9.]+) ppm/C at (\S+)\)$} $ctext]
regexp -line {^\.param mn7_w=([0-9.]+)u} $ctext -> mn7
regexp -line {^\.param mr1_w=([0-9.]+)u} $ctext -> mr1
if {!$ok || [llength $rounds] < 5 || [llength $search] < 5 || ![info exists mn7] || ![info exists mr1]} {
    case::tally 0 "the computed text gives eq. 5's K(MR1), eq. 12's K(MN7), the refined rounds, the TC search and the sizes"
} else {
    # the first refined round is fitted at the closed-form widths (on the 5 nm grid; the text prints
    # K to 4 or 5 digits, so within one grid step)
    lassign [lrange $rounds 1 2] w7 wr
    set w7cf [expr {$k712 * 10.0}]
    set wrcf [expr {$kr5 * 32.0}]
    case::tally [expr {abs($w7 - $w7cf) <= 0.0051 && abs($wr - $wrcf) <= 0.0051}] "the refined solve starts at the closed-form widths: W(MN7) $w7 um (eq. 12: [format %.4f $w7cf]), W(MR1) $wr um (eq. 5: [format %.4f $wrcf])"
    # its last round settles: the widths it gives are those it was fitted at, or one step from them
    lassign [lrange $rounds end-3 end] lw7 lwr lkr lk7
    set w7last [expr {$lk7 * 10.0}]
    set wrlast [expr {$lkr * 32.0}]
    case::tally [expr {abs($w7_ref - $w7last) <= 0.0026 && abs($wr_ref - $wrlast) <= 0.0026 && abs($lw7 - $w7_ref) <= 0.0051 && abs($lwr - $wr_ref) <= 0.0051}] \
        "the refined solve settles: its last round, fitted at $lw7 / $lwr um, gives W(MN7) $w7_ref, W(MR1) $wr_ref um"
    # MR1 as built is the refined solve's; MN7 the TC search's best width, searched around the refined one
    set best ""
    set bq Inf
    set ws {}
    foreach {- w q tc at} $search {
        lappend ws $w
        if {$q < $bq} { set bq $q; set best $w }
    }
    case::tally [expr {abs($mr1 - $wr_ref) < 0.0001}] "mr1_w $mr1 um is the refined solve's W(MR1) $wr_ref um"
    case::tally [expr {abs($mn7 - $best) < 0.0001 && [tcl::mathfunc::min {*}$ws] <= $w7_ref && [tcl::mathfunc::max {*}$ws] >= $w7_ref - 0.0001}] \
        "mn7_w $mn7 um is the TC search's best of its [llength $ws] widths ($best um, worst TC [format %.3f $bq] of its limit), searched about the refined $w7_ref um"
}

# 4. REF_HAND vref: eq. 11's prediction against the simulation the datasheet names
if {![regexp -line {^\* eq\.11 zero-TC Vref = VTH0 = ([0-9.]+) V} $ctext -> vth0]} {
    case::tally 0 "the computed text gives eq. 11's Vref"
    case::finish
}
set ds [file join $root blocks ref datasheet.md]
set row ""
foreach r [case::md_rows $ds REF_HAND] { if {[lindex $r 1] eq "vref" && [lindex $r 2] eq "tt/27/1.20"} { set row $r } }
if {$row eq "" || ![regexp {^([-+0-9.eE]+) % error$} [lindex $row 3] -> fig] || ![regexp {simulated ([0-9.]+) V} [lindex $row 6] -> vsim]} {
    case::tally 0 "blocks/ref/datasheet.md: a REF_HAND vref point at tt/27/1.20 with the simulated Vref in its note ($row)"
    case::finish
}
set want [expr {(double($vth0) / double($vsim) - 1) * 100}]
case::tally [expr {abs($fig - $want) < 0.05}] "REF_HAND vref in the datasheet ($fig %) is eq. 11's Vref $vth0 V against the simulated $vsim V ([format %.3f $want] %)"
set res [lindex $row 5]
case::tally [expr {abs($fig) <= 5 ? [string match PASS* $res] : ![string match PASS* $res]}] "REF_HAND vref reads '[lindex [split $res] 0]' for [format %.2f $fig] % against the 5 % limit"
set listed [case::listed REF_HAND vref tt/27/1.20]
case::tally [expr {abs($fig) <= 5 ? !$listed : $listed}] "known_failures.tsv [expr {$listed ? "lists" : "does not list"}] REF_HAND vref ([format %.2f $fig] %)"
case::finish
