# Stand-alone driver of the shadow-latch benches.
# usage: tclsh blocks/latch/bench/run_latch.tcl ?short|full? ?-jobs N? ?-fault FILE?
# -fault plants a fault file (tests/cases/latch_*.fault) into the netlist of this run.
# Prints one record a line: ID cond value unit note. Exit 1 if any pass/fail record says fail.
source [file join [file dirname [info script]] latch_benches.tcl]

set form short
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        short - full { set form $a }
        -jobs { set flow::jobs [lindex $argv [incr i]] }
        -fault {
            set f [lindex $argv [incr i]]
            if {![file exists $f]} { flow::die "no fault file $f" }
            set flow::fault [file normalize $f]
        }
        default { flow::die "usage: run_latch.tcl ?short|full? ?-jobs N? ?-fault FILE?" }
    }
}
set t0 [clock milliseconds]
latch::setup
set recs [latch::run_all $form]
set bad 0
foreach r $recs {
    lassign $r id cond value unit note
    puts [format "%-11s %-16s %-8s %-3s %s" $id $cond $value $unit $note]
    if {$value eq "fail"} { incr bad }
}
puts [format "# %s form: %d records, %d fail, %.1f s" $form [llength $recs] $bad \
          [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit [expr {$bad ? 1 : 0}]
