#!/usr/bin/env tclsh
# Bad input: each case feeds the flow one wrong input and requires it to stop with exit code 2 and a
# message that names what is wrong (or, for a PDK naming another installed kit, to go on with
# ihp-sg13g2 and say so). Each case runs as a subprocess with its own FLOW_BUILD under this run's
# (flow::build/badinput/<case>); no case runs a bench. Prints "TEST PASS/FAIL <what>" per case and
# ends with "N passed, N failed"; exit 1 on any failure.
#
#   tclsh flow/badinput_test.tcl

source [file join [file dirname [info script]] common.tcl]

namespace eval bad {
    variable root $flow::root
    variable base [file join $flow::build badinput]
    variable passed 0
    variable failed 0
    # a case only stops a hung tool with this (every case takes seconds); a stop is a failure with
    # its own message, never a pass
    variable hung_after 600
}

# Run one case: cmd (a list) from the repository root, with env changes (dict name -> value; an
# empty value unsets it) and FLOW_BUILD set to the case's own folder (emptied first), stdin text if
# given. Returns {exit-code output-with-stderr case-folder}.
proc bad::run {name envmods cmd {stdin ""}} {
    variable base
    variable root
    variable hung_after
    set dir [file join $base $name]
    file delete -force $dir
    file mkdir $dir
    dict set envmods FLOW_BUILD $dir
    set saved {}
    dict for {k v} $envmods {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set old [pwd]
    cd $root
    set full [list timeout $hung_after {*}$cmd]
    if {$stdin ne ""} { lappend full << $stdin }
    set status [catch {exec {*}$full 2>@1} out opts]
    cd $old
    dict for {k was} $saved {
        lassign $was had v
        if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
    }
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    if {$code == 124} { set out "$out\n(badinput_test: [lindex $cmd 0] hung: stopped after $hung_after s)" }
    return [list $code $out $dir]
}

# Judge a case: the exit code must be want_code and the output must contain every string of musts.
proc bad::expect {what result want_code musts {extra_ok 1} {extra_why ""}} {
    variable passed
    variable failed
    lassign $result code out
    set why {}
    if {$code != $want_code} { lappend why "exit $code, not $want_code" }
    foreach m $musts {
        if {[string first $m $out] < 0} { lappend why "no '$m' in the message" }
    }
    if {!$extra_ok} { lappend why $extra_why }
    # the message as the user sees it, indented (at most 8 lines; make's and Tcl's own lines left out)
    set shown {}
    foreach l [split [string trim $out] \n] {
        if {[regexp {^(child process exited abnormally|make: \*\*\*)} $l] || [string trim $l] eq ""} continue
        lappend shown "    $l"
    }
    set shown [lrange $shown 0 7]
    if {![llength $why]} {
        incr passed
        puts "TEST PASS  $what"
    } else {
        incr failed
        puts "TEST FAIL  $what: [join $why {; }]"
    }
    puts [join $shown \n]
    flush stdout
}

# No bench ran in the case's folder: ngspice runs go under <FLOW_BUILD>/sim.
proc bad::no_sim {result} {
    return [expr {![file exists [file join [lindex $result 2] sim]]}]
}

# A tiny entry point: the flow's kit selection alone, then the PDK it chose.
set bad::kit_only {source flow/common.tcl; flow::require_kit; puts "PDK is now $::env(PDK)"}
set bad::py_kit_only {import sys; sys.dont_write_bytecode = True; sys.path.insert(0, "blocks/ref/hand"); import kitsim, os; kitsim.kit_root(); print("PDK is now " + os.environ["PDK"])}
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

puts "== kit selection"
# PDK naming a kit that is not installed
bad::expect "PDK=nokit stops the flow (check.tcl)" \
    [bad::run pdk_nokit {PDK nokit} {tclsh flow/check.tcl}] 2 {{error: PDK=nokit names no kit installed under PDK_ROOT=} {this design needs PDK=ihp-sg13g2}}
bad::expect "PDK=nokit stops the hand analysis (ref_hand.py)" \
    [bad::run pdk_nokit_hand {PDK nokit} {python3 blocks/ref/hand/ref_hand.py --check}] 2 {{PDK=nokit names no kit installed under PDK_ROOT=}}
bad::expect "PDK=nokit is not overridden by the Makefile (make hand-check)" \
    [bad::run pdk_nokit_make {PDK nokit} {make --no-print-directory hand-check}] 2 {{PDK=nokit names no kit installed under PDK_ROOT=}}
# the test command itself stops on the kit before it installs anything (no venv in the case's folder)
set r [bad::run pdk_nokit_maketest {PDK nokit} {make --no-print-directory test}]
set venvs [glob -nocomplain [file join $bad::base pdk_nokit_maketest *venv*]]
bad::expect "PDK=nokit stops make test before anything is installed" $r 2 \
    {{PDK=nokit names no kit installed under PDK_ROOT=}} [expr {![llength $venvs]}] "it installed [join $venvs {, }] first"

# PDK_ROOT whose folder holds no ihp-sg13g2
set nokit_root [file join $bad::base nokit_root nokit]
file delete -force [file dirname $nokit_root]
file mkdir $nokit_root
bad::expect "PDK_ROOT=<empty folder nokit> stops the flow (check.tcl)" \
    [bad::run pdk_root_nokit [list PDK_ROOT $nokit_root] {tclsh flow/check.tcl}] 2 [list "error: PDK_ROOT=$nokit_root holds no ihp-sg13g2 kit" "set PDK_ROOT to the folder that holds ihp-sg13g2"]
bad::expect "PDK_ROOT=<empty folder nokit> stops the hand analysis (ref_hand.py)" \
    [bad::run pdk_root_nokit_hand [list PDK_ROOT $nokit_root] {python3 blocks/ref/hand/ref_hand.py --check}] 2 [list "PDK_ROOT=$nokit_root holds no ihp-sg13g2 kit"]

# PDK naming another kit that is installed: the machine default sky130A where it is there, else a
# kit folder of that name beside a link to the real ihp-sg13g2
set other_root $pdk_root
if {$pdk_root eq "" || ![file isdirectory [file join $pdk_root sky130A]]} {
    set other_root [file join $bad::base other_root]
    file delete -force $other_root
    file mkdir [file join $other_root sky130A]
    file link -symbolic [file join $other_root ihp-sg13g2] [file join $pdk_root ihp-sg13g2]
}
bad::expect "PDK=sky130A (another installed kit) is replaced by ihp-sg13g2 with one line saying so (flow)" \
    [set r [bad::run pdk_other [list PDK sky130A PDK_ROOT $other_root] tclsh $bad::kit_only]] 0 \
    {{kit: PDK=sky130A names another installed kit; this design is on ihp-sg13g2: using PDK=ihp-sg13g2} {PDK is now ihp-sg13g2}} \
    [expr {[regexp -all {kit: PDK=} [lindex $r 1]] == 1}] "the line is printed more than once"
bad::expect "PDK=sky130A (another installed kit) is replaced by ihp-sg13g2 with one line saying so (hand analysis)" \
    [bad::run pdk_other_hand [list PDK sky130A PDK_ROOT $other_root] [list python3 -c $bad::py_kit_only]] 0 \
    {{kit: PDK=sky130A names another installed kit; this design is on ihp-sg13g2: using PDK=ihp-sg13g2} {PDK is now ihp-sg13g2}}

puts "== checker arguments"
set r [bad::run corner_xx {} {tclsh flow/check.tcl -corners xx}]
bad::expect "unknown corner (check.tcl -corners xx)" $r 2 {{unknown MOS corner 'xx'}} [bad::no_sim $r] "a bench ran (sim folder made)"
set r [bad::run only_missing_row {} {tclsh flow/check.tcl -only REF_TCC}]
bad::expect "-only names a row that does not exist (check.tcl -only REF_TCC)" $r 2 {REF_TCC {no spec row}} [bad::no_sim $r] "a bench ran (sim folder made)"

puts "== block schematic checks"
proc bad::netlist_only {sch} { return "source flow/common.tcl; flow::require_kit; flow::netlist [list $sch]" }
bad::expect "floating MOS terminal in a block schematic (tests/cases/bad/latch_bit_floating.sch)" \
    [bad::run floating_mos {} tclsh [bad::netlist_only tests/cases/bad/latch_bit_floating.sch]] 2 \
    {latch_bit_floating.sch {net 'net1'} {XMN_O drain} {left floating}}
bad::expect "input pin connected to nothing in a block schematic (tests/cases/bad/latch_bit_pin_open.sch)" \
    [bad::run pin_open {} tclsh [bad::netlist_only tests/cases/bad/latch_bit_pin_open.sch]] 2 \
    {latch_bit_pin_open.sch {pin 'EN'} {connects to nothing inside}}
bad::expect "output pin connected to nothing in a block schematic (tests/cases/bad/latch_bit_opin_open.sch, xschem exit 10)" \
    [bad::run opin_open {} tclsh [bad::netlist_only tests/cases/bad/latch_bit_opin_open.sch]] 2 \
    {{xschem could not netlist} latch_bit_opin_open.sch {exit 10} {pin 'QN'} {connects to nothing inside}}
# every real block still netlists with the check on
set blocks {blocks/ref/ref.sch blocks/bias/bias.sch blocks/fsense/fsense.sch blocks/fsense/fmux.sch blocks/latch/latch_bit.sch blocks/latch/latch.sch blocks/inbuf/inbuf_cell.sch blocks/inbuf/inbuf.sch top/top.sch}
bad::expect "every block schematic netlists and passes the connection check ([llength $blocks] schematics)" \
    [bad::run blocks_clean {} tclsh "source flow/common.tcl; flow::require_kit; foreach s [list $blocks] { flow::netlist \$s }; puts {all netlisted}"] 0 {{all netlisted}}

puts "== planted fault that matches no instance"
set r [bad::run nomatch_fault {} {tclsh flow/check.tcl -form short -fault tests/cases/bad/nomatch.fault -only REF_VREF}]
bad::expect "fault file matching no instance stops check.tcl before any bench (tests/cases/bad/nomatch.fault)" $r 2 \
    {{fault file} nomatch.fault {matched no instance in}} [bad::no_sim $r] "a bench ran first (sim folder made)"
set r [bad::run nomatch_precheck {} tclsh {source flow/common.tcl; flow::fault_precheck tests/cases/bad/nomatch.fault}]
bad::expect "flow::fault_precheck names the schematics a non-matching fault was tried on" $r 2 \
    {{fault file tests/cases/bad/nomatch.fault matched no instance in} latch_bit.sch ref.sch top.sch} [bad::no_sim $r] "a bench ran (sim folder made)"
set r [bad::run match_precheck {} tclsh {source flow/common.tcl; set flow::fault_hits 7; flow::fault_precheck tests/cases/mr1_w_double.fault {blocks/ref/ref.sch}; puts "fault_hits after the precheck: $flow::fault_hits"}]
bad::expect "flow::fault_precheck passes a matching fault and leaves flow::fault_hits as it was" $r 0 \
    {{fault_hits after the precheck: 7}}

puts "== datasheet compare and stated figures"
bad::expect "stated.tcl without -from stops" [bad::run stated_nofrom {} {tclsh flow/stated.tcl}] 2 {{stated.tcl needs -from TSV}}
bad::expect "stated.tcl with a records file that is not there stops" \
    [bad::run stated_nofile {} {tclsh flow/stated.tcl -from tests/cases/bad/no_such_records.tsv}] 2 {{no records file} no_such_records.tsv}
bad::expect "prose.tcl without -from stops" [bad::run prose_nofrom {} {tclsh flow/prose.tcl}] 2 {{prose.tcl needs -from TSV}}
bad::expect "prose.tcl with a records file that is not there stops" \
    [bad::run prose_nofile {} {tclsh flow/prose.tcl -from tests/cases/bad/no_such_records.tsv}] 2 {{no records file} no_such_records.tsv}
bad::expect "characterize.tcl -pex without -compare stops" \
    [bad::run pex_nocompare {} {tclsh flow/characterize.tcl -from spec/fuse_reader_spec.tsv -pex README.md}] 2 {{-pex needs -compare}}
bad::expect "characterize.tcl -committed without -compare stops" \
    [bad::run committed_nocompare {} {tclsh flow/characterize.tcl -from spec/fuse_reader_spec.tsv -committed tests}] 2 {{-committed needs -compare}}
# a list of stated figures with a line that cannot be read fails (never passes unread)
set r [bad::run stated_badlist {} tclsh {source flow/stated.tcl; set f [file join $flow::build list.tsv]; flow::write_file $f "README.md\tphrase only\n"; foreach l [stated::results $f {}] { puts "verdict [lindex $l 0]: [lindex $l 1]" }}]
bad::expect "a line of the stated-figure list that cannot be read fails" $r 0 {{verdict 0: stated figures: list.tsv line 1: 2 tab-separated fields, want 9}}

puts "$bad::passed passed, $bad::failed failed"
exit [expr {$bad::failed ? 1 : 0}]
