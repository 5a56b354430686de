#!/usr/bin/env tclsh
# Build and run the fuse_read_seq self-checking bench with Icarus.
# Usage: tclsh blocks/seq/run_tb.tcl     (from anywhere)
# Exit 0 only if the last output line is "N passed, 0 failed" with N > 0.
set here  [file normalize [file dirname [info script]]]
set root  [file normalize $here/../..]
# FLOW_BUILD moves every generated file, as in the flow (flow::build)
set build [file join [expr {[info exists env(FLOW_BUILD)] && $env(FLOW_BUILD) ne "" ? [file normalize $env(FLOW_BUILD)] : "$root/build"}] seq]
file mkdir $build
set vvp $build/tb.vvp

if {[catch {exec iverilog -g2012 -Wall -o $vvp \
        $here/tb_fuse_read_seq.v $here/fuse_read_seq.v 2>@1} msg]} {
    puts $msg
    puts "BUILD FAILED"
    exit 1
}
if {$msg ne ""} { puts $msg }

# vvp output; catch so a nonzero vvp exit still lets us print the log
catch {exec vvp -n $vvp 2>@1} out
puts $out

set lines [split [string trimright $out] "\n"]
set last ""
foreach l $lines {
    if {[regexp {^\s*\d+ passed, \d+ failed\s*$} $l]} { set last $l }
}
# the summary must also be the final non-$finish line
set tail [lsearch -all -inline -not -regexp $lines {\$finish called}]
if {[string trim [lindex $tail end]] ne [string trim $last] || $last eq ""} {
    puts "RESULT: no final summary line"
    exit 1
}
regexp {(\d+) passed, (\d+) failed} $last -> np nf
if {$nf == 0 && $np > 0} {
    puts "RESULT: PASS ($np checks)"
    exit 0
}
puts "RESULT: FAIL ($nf of [expr {$np + $nf}] checks failed)"
exit 1
