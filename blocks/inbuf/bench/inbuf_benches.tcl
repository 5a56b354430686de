# Benches of the macro's input buffers (blocks/inbuf: inbuf.sch, 22 x inbuf_cell.sch), driven from Tcl
# through ngspice. run_all returns records {id cond value unit note}; cond is "corner/temperature/VDD".
# Every figure here is a supporting figure (info): the specification judges the buffers through the top's
# RD_EPB, TOP_READ and RD_TIME.
#
# Per PVT point three decks:
#   block   inbuf.sch with a rated load on each output (inbuf_sizes.spice, ib_cl_*) and each input driven by
#           a kit standard cell (sg13g2_buf_1 on its own supply VDRV, as the sequencer's output gates drive
#           the macro): VDD and VDRV ramp 0 -> VDD in 1 us, every input low; at 1.5 us every input rises,
#           at 1.6 us every input falls.
#             INBUF_TPD   input 50 % to output 50 %, worst of the 22 buffers and both edges (ns)
#             INBUF_IDD   static I(VDD) of the block with every input low (1.2..1.5 us) and every input high
#                         (1.55..1.6 us): the larger (nA)
#             INBUF_SLEW  the standard cell's output edge at the buffer input, 20..80 % (the driver of the
#                         top bench, at this load), worst (ps)
#   open    inbuf.sch, every input undriven (1 fF each to VSS) while VDD ramps 0 -> VDD in 1 us:
#             INBUF_OPEN  pass if every output is below 10 % of VDD at 1.5 us (each input held low by its
#                         keeper from power-up on)
#           then input EN alone is driven by a slow triangle (0 -> VDD in 5 us and back):
#             INBUF_VTH   input voltage where EN_BUF crosses VDD/2 on the rising input (V)
#             INBUF_HYST  rising threshold minus falling threshold (mV)
#   count   the 22 buffers as drawn in inbuf.sch (inbuf_cell.sch at the multiplicity m of its instance there,
#           each on its own 0 V ammeter and with its rated load), one rising and one falling edge each from a
#           standard cell: the energy each buffer draws from VDD per rising and per falling input edge, and
#           its static current with the input low and with it high.
#             INBUF_E     energy per rising + falling input edge, largest buffer (fJ); the note lists each
#           The top bench counts each input's edges during a read and holds the buffers' measured read
#           energy against these (top/bench/top_benches.tcl, the second measurement of RD_EPB).
# Short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32. Full form: 5 corners x 3 temperatures x 3 supplies.

source [file join [file dirname [info script]] .. .. .. flow common.tcl]

namespace eval inbuf {
    variable here [file normalize [file dirname [info script]]]
    variable block [file normalize [file join [file dirname [info script]] ..]]
    variable inputs {EN SEN STB TRIP1 TRIP0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR}
    variable netlist ""
    variable cellnet ""
    # instance -> {input m} of inbuf.sch (m as drawn in the schematic)
    variable design {}
    # timing (s)
    variable t_ramp 1e-6
    variable t_up 1.5e-6
    variable t_dn 1.6e-6
    variable t_stop 1.7e-6
    # the ideal edge into the standard-cell driver: the top bench's dac_bridge edge
    variable t_edge 0.2e-9
    variable t_tri 5e-6
    # count deck: the rising edge at c_up, the falling one at c_dn, stop at c_stop
    variable c_up 2e-9
    variable c_dn 12e-9
    variable c_stop 22e-9
}

proc inbuf::pins {} {
    variable inputs
    return [list VDD VSS {*}$inputs {*}[lmap i $inputs { string cat $i _BUF }]]
}

proc inbuf::setup {} {
    variable block
    variable netlist
    variable cellnet
    flow::require_kit
    set net [flow::block_netlist [file join $block inbuf.sch] [pins]]
    # private copies: another run netlisting the same schematic cannot pull a file from under a job
    set dir [flow::mkdir $flow::build sim inbuf_nets]
    set netlist [file join $dir inbuf.spice]
    file copy -force $net $netlist
    set cell [flow::block_netlist [file join $block inbuf_cell.sch] {VDD VSS IN OUT}]
    set cellnet [file join $dir inbuf_cell.spice]
    file copy -force $cell $cellnet
    read_design
}

# The buffers as drawn: each inbuf_cell instance of inbuf.sch with its multiplicity m (from the schematic
# itself, so that the count deck holds the design as drawn), and its input net (from the netlist).
proc inbuf::read_design {} {
    variable block
    variable netlist
    variable design
    variable inputs
    set sch [file join $block inbuf.sch]
    set mdraw {}
    foreach {- attrs} [regexp -all -inline -line {^C \{inbuf_cell\.sym\} [^\{]*\{([^\}]*)\}$} [flow::read_file $sch]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> name]} { flow::die "$sch: an inbuf_cell instance without a name ($attrs)" }
        if {![regexp {(?:^|\s)m=(\S+)} $attrs -> m]} { flow::die "$sch: instance $name has no m (the multiplicity each buffer is drawn at)" }
        if {![string is integer -strict $m] || $m < 1} { flow::die "$sch: instance $name has m=$m (a positive integer is expected)" }
        if {[regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base hi lo]} {
            set step [expr {$hi >= $lo ? -1 : 1}]
            for {set i $hi} {$i != $lo + $step} {incr i $step} { dict set mdraw "$base\[$i\]" $m }
        } else {
            dict set mdraw $name $m
        }
    }
    set design {}
    foreach {- inst in} [regexp -all -inline -line {^(X\S+) \S+ \S+ (\S+) \S+ inbuf_cell\M} [flow::read_file $netlist]] {
        if {![dict exists $mdraw $inst]} { flow::die "inbuf netlist instance $inst is not an inbuf_cell instance of $sch" }
        if {$in ni $inputs} { flow::die "inbuf netlist instance $inst takes input '$in', not one of the macro's inputs" }
        dict set design $inst [list $in [dict get $mdraw $inst]]
    }
    set got [lsort [lmap {i d} $design { lindex $d 0 }]]
    if {$got ne [lsort $inputs]} { flow::die "inbuf.sch buffers the inputs '$got'; every one of '$inputs' must have one buffer" }
    return $design
}

# The rated load of the buffer of an input (a .param of inbuf_sizes.spice).
proc inbuf::load_param {in} {
    foreach {pat p} {EN ib_cl_en SEN ib_cl_sen STB ib_cl_stb TRIP* ib_cl_trip SEL* ib_cl_sel LD* ib_cl_ld CLR ib_cl_clr} {
        if {[string match $pat $in]} { return $p }
    }
    flow::die "no rated load for input $in"
}

proc inbuf::conditions {form} {
    if {$form ni {short full}} { flow::die "unknown form '$form' (short or full)" }
    return [flow::conditions $form]
}

proc inbuf::cond {c t v} { return "$c/$t/$v" }

# What a form simulates (flow/spec_check.tcl reads it; runs nothing). No spec row: supporting figures only.
proc inbuf::plan {form} {
    return [dict create ids {} points [lmap cd [conditions $form] { cond {*}$cd }] mc {} mc_seed {} mc_kind {} sweeps {}]
}

proc inbuf::head {c t v} {
    variable block
    set s "[flow::corner_lib $c]\n.include [file join $block inbuf_sizes.spice]\n.include [flow::stdcell_spice]\n"
    append s ".param vsup=$v\n.temp $t\n"
    return $s
}

# The start of a deck of the whole block: corner, sizes, the block netlist, VDD ramping 0 -> VDD, the block
# on nodes named after its pins (lower case), each output on its rated load.
proc inbuf::block_head {what c t v} {
    variable inputs
    variable netlist
    variable t_ramp
    set s "* input buffers: $what ($c/$t/$v)\n[head $c $t $v].include $netlist\n"
    append s "VDD vdd 0 PWL(0 0 $t_ramp {vsup})\n"
    append s "XB vdd 0 [join [lmap i $inputs { string tolower $i }]] [join [lmap i $inputs { string tolower ${i}_buf }]] inbuf\n"
    foreach i $inputs { append s "CL[string tolower $i] [string tolower $i]_buf 0 {[load_param $i]}\n" }
    return $s
}

proc inbuf::block_deck {c t v} {
    variable inputs
    variable t_ramp
    variable t_up
    variable t_dn
    variable t_stop
    variable t_edge
    set s [block_head "delay, static current, driver edge" $c $t $v]
    append s "* the sequencer's output gates (kit standard cells) on their own supply\nVDRV vdrv 0 PWL(0 0 $t_ramp {vsup})\n"
    set pwl "PWL(0 0 $t_up 0 [expr {$t_up + $t_edge}] {vsup} $t_dn {vsup} [expr {$t_dn + $t_edge}] 0)"
    foreach i $inputs {
        set n [string tolower $i]
        append s "XD$n $n g$n vdrv 0 sg13g2_buf_1\nVG$n g$n 0 $pwl\n"
    }
    set h [expr {$v / 2.0}]
    # each edge is measured from 5 ns before it (the supply ramp before it is no input edge)
    set tu [expr {$t_up - 5e-9}]
    set td [expr {$t_dn - 5e-9}]
    set ctl "tran 0.1n $t_stop 0 0.5n\n"
    append ctl "meas tran ilo avg i(vdd) from=[expr {$t_up - 0.3e-6}] to=$t_up\n"
    append ctl "meas tran ihi avg i(vdd) from=[expr {$t_up + 0.05e-6}] to=$t_dn\n"
    append ctl "echo \"IBIDD \$&ilo \$&ihi\"\n"
    foreach i $inputs {
        set n [string tolower $i]
        append ctl "meas tran dr trig v($n) val=$h td=$tu rise=1 targ v(${n}_buf) val=$h td=$tu rise=1\n"
        append ctl "meas tran df trig v($n) val=$h td=$td fall=1 targ v(${n}_buf) val=$h td=$td fall=1\n"
        append ctl "meas tran sr trig v($n) val=[expr {0.2 * $v}] td=$tu rise=1 targ v($n) val=[expr {0.8 * $v}] td=$tu rise=1\n"
        append ctl "meas tran sf trig v($n) val=[expr {0.8 * $v}] td=$td fall=1 targ v($n) val=[expr {0.2 * $v}] td=$td fall=1\n"
        append ctl "echo \"IBTPD $i \$&dr \$&df \$&sr \$&sf\"\n"
    }
    return "$s.option noinit\n.control\n$ctl.endc\n.end\n"
}

proc inbuf::open_deck {c t v} {
    variable inputs
    variable t_up
    variable t_tri
    set s [block_head "undriven inputs at power-up, input threshold" $c $t $v]
    foreach i $inputs {
        set n [string tolower $i]
        if {$i ne "EN"} { append s "CI$n $n 0 1f\n" }
    }
    # EN: undriven until t_up (a 1 fF input node through a switch would need an ideal switch: the source is
    # 0 V until then, which the keeper sees as a low input as well), then the triangle
    append s "VGEN en 0 PWL(0 0 $t_up 0 [expr {$t_up + $t_tri}] {vsup} [expr {$t_up + 2 * $t_tri}] 0)\n"
    set h [expr {$v / 2.0}]
    set ctl "tran 1n [expr {$t_up + 2 * $t_tri}] 0 5n\n"
    foreach i $inputs {
        set n [string tolower $i]
        append ctl "meas tran o$n find v(${n}_buf) at=[expr {$t_up - 1e-9}]\nmeas tran i$n find v($n) at=[expr {$t_up - 1e-9}]\n"
        append ctl "echo \"IBOPEN $i \$&o$n \$&i$n\"\n"
    }
    append ctl "let vu = -1\nlet vd = -1\nlet tu = -1\nlet td = -1\n"
    append ctl "meas tran tu when v(en_buf)=$h rise=1\nmeas tran td when v(en_buf)=$h fall=1\n"
    append ctl "if tu > 0\n meas tran vu find v(en) at=\$&tu\nend\nif td > 0\n meas tran vd find v(en) at=\$&td\nend\n"
    append ctl "echo \"IBVTH \$&vu \$&vd\"\n"
    return "$s.option noinit\n.control\n$ctl.endc\n.end\n"
}

# The buffers as drawn, one at a time: the energy each draws from VDD per rising and per falling input edge.
proc inbuf::count_deck {c t v} {
    variable design
    variable cellnet
    variable c_up
    variable c_dn
    variable c_stop
    variable t_edge
    set s "* input buffers as drawn: energy per input edge ($c/$t/$v)\n[head $c $t $v].include $cellnet\n"
    append s "VDD vdd 0 {vsup}\nVDRV vdrv 0 {vsup}\n"
    set pwl "PWL(0 0 $c_up 0 [expr {$c_up + $t_edge}] {vsup} $c_dn {vsup} [expr {$c_dn + $t_edge}] 0)"
    set k 0
    set ctl "tran 1p $c_stop 0 20p\n"
    foreach {inst d} $design {
        lassign $d in m
        incr k
        append s "* $inst ($in, m=$m)\nVA$k vdd vdd$k 0\nXC$k vdd$k 0 in$k out$k inbuf_cell m=$m\nCL$k out$k 0 {[load_param $in]}\n"
        append s "XD$k in$k g$k vdrv 0 sg13g2_buf_1\nVG$k g$k 0 $pwl\n"
        append ctl "meas tran qr$k integ i(va$k) from=[expr {$c_up - 1e-9}] to=[expr {$c_dn - 1e-9}]\n"
        append ctl "meas tran qf$k integ i(va$k) from=[expr {$c_dn - 1e-9}] to=$c_stop\n"
        # static current with the input low (before the rising edge) and high (settled, before the falling)
        append ctl "meas tran il$k avg i(va$k) from=[expr {$c_up - 1.5e-9}] to=[expr {$c_up - 0.5e-9}]\n"
        append ctl "meas tran ih$k avg i(va$k) from=[expr {$c_dn - 3e-9}] to=[expr {$c_dn - 0.5e-9}]\n"
        append ctl "echo \"IBCOUNT $inst $in $m \$&qr$k \$&qf$k \$&il$k \$&ih$k\"\n"
    }
    return "$s.option noinit\n.control\n$ctl.endc\n.end\n"
}

proc inbuf::count_name {c t v} { return "inbuf_count_${c}_${t}_$v" }

# Energy per edge of each buffer from a count deck's output: dict input -> {inst m erise efall ilow ihigh}
# (J per edge, its static current over each window taken off; static current from VDD with the input low
# and high, A). group: the run folder group the deck ran in (for the log path of a message).
proc inbuf::count_parse {out v name {group inbuf}} {
    variable design
    variable c_up
    variable c_dn
    variable c_stop
    set log [file join $flow::build sim $group $name $name.log]
    set res {}
    foreach {- inst in m qr qf il ih} [regexp -all -inline -line {^IBCOUNT (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $out] {
        foreach x [list $qr $qf $il $ih] {
            if {![string is double -strict $x]} { flow::die "$name: no energy or static current for $inst ($qr $qf $il $ih; log: $log)" }
        }
        # rising window: 1 ns low, then high; falling window: 1 ns high, then low
        set er [expr {($qr - $il * 1e-9 - $ih * ($c_dn - $c_up)) * $v}]
        set ef [expr {($qf - $ih * 1e-9 - $il * ($c_stop - $c_dn)) * $v}]
        dict set res $in [list $inst $m $er $ef $il $ih]
    }
    if {[dict size $res] != [dict size $design]} {
        flow::die "$name: [dict size $res] of [dict size $design] buffers printed (log: $log)"
    }
    return $res
}

# INBUF_TPD and INBUF_SLEW of a point from the matches of its IBTPD lines {line in dr df sr sf ...}: the
# slowest delay (-1 if none), the buffer and edge it is at, the slowest driver edge (-1 if none), and the
# delays not seen {"in edge" ...}. make gates holds it on unequal inputs in both orders.
proc inbuf::slowest {matches} {
    set worst -1
    set wat ""
    set wslew -1
    set bad {}
    foreach {- in dr df sr sf} $matches {
        foreach {x e} [list $dr rise $df fall] {
            if {![string is double -strict $x] || $x <= 0} { lappend bad "$in $e"; continue }
            if {$x > $worst} { set worst $x; set wat "$in $e" }
        }
        foreach x [list $sr $sf] { if {[string is double -strict $x] && $x > $wslew} { set wslew $x } }
    }
    return [list $worst $wat $wslew $bad]
}

# INBUF_IDD of a point: the larger static current of every input low and every input high (nA)
proc inbuf::idd_figure {ilo ihi} { return [expr {max($ilo, $ihi)}] }

proc inbuf::run_all {form {only {}}} {
    variable inputs
    if {![flow::wants $only INBUF_TPD INBUF_IDD INBUF_SLEW INBUF_OPEN INBUF_VTH INBUF_HYST INBUF_E]} { return {} }
    set jl {}
    foreach cd [conditions $form] {
        lassign $cd c t v
        lappend jl [list inbuf_block_${c}_${t}_$v [block_deck $c $t $v]]
        lappend jl [list inbuf_open_${c}_${t}_$v [open_deck $c $t $v]]
        lappend jl [list [count_name $c $t $v] [count_deck $c $t $v]]
    }
    flow::note "inbuf: [llength $jl] ngspice runs, $flow::jobs at a time"
    set outs [flow::run_parallel inbuf $jl]
    set recs {}
    foreach cd [conditions $form] {
        lassign $cd c t v
        set cond [cond $c $t $v]
        set ob [dict get $outs inbuf_block_${c}_${t}_$v]
        set oo [dict get $outs inbuf_open_${c}_${t}_$v]
        set oc [dict get $outs [count_name $c $t $v]]
        # delay and driver edge
        lassign [slowest [regexp -all -inline -line {^IBTPD (\S+) (\S+) (\S+) (\S+) (\S+)$} $ob]] worst wat wslew bad
        set nprinted [llength [regexp -all -inline -line {^IBTPD } $ob]]
        if {$nprinted != [llength $inputs]} { lappend bad "[expr {[llength $inputs] - $nprinted}] buffers printed nothing" }
        if {[llength $bad] || $worst < 0} {
            lappend recs [list INBUF_TPD $cond fail ns "no output edge: [join $bad {, }]"]
        } else {
            lappend recs [list INBUF_TPD $cond [expr {$worst * 1e9}] ns "worst of 22 buffers and both edges: $wat; rated loads (inbuf_sizes.spice), driven by sg13g2_buf_1"]
        }
        lappend recs [list INBUF_SLEW $cond [expr {$wslew > 0 && $nprinted == [llength $inputs] ? $wslew * 1e12 : "fail"}] ps \
                          "the sg13g2_buf_1 driver's edge at the buffer input, 20..80 %, worst of 22 inputs and both edges (the kit's Liberty for sg13g2_buf_1 at the bench's 0.2 ns input edge, 0.174 ns row: rise/fall 22/36 ps at 1 fF and 105/90 ps at 23 fF typical, 29/46 and 161/139 ps slow, 17/27 and 68/65 ps fast; the keeper slows the rising edge)"]
        if {[regexp -line {^IBIDD (\S+) (\S+)$} $ob -> ilo ihi] && [string is double -strict $ilo] && [string is double -strict $ihi]} {
            set ilo [expr {-$ilo * 1e9}]
            set ihi [expr {-$ihi * 1e9}]
            lappend recs [list INBUF_IDD $cond [idd_figure $ilo $ihi] nA [format "static I(VDD) of the 22 buffers: every input low %.3g nA, every input high %.3g nA" $ilo $ihi]]
        } else {
            lappend recs [list INBUF_IDD $cond fail nA "no static current printed"]
        }
        # undriven inputs at power-up
        set high {}
        set n 0
        foreach {- in o i} [regexp -all -inline -line {^IBOPEN (\S+) (\S+) (\S+)$} $oo] {
            incr n
            if {![string is double -strict $o] || $o > 0.1 * $v} { lappend high "$in ([flow::fmt $o] V)" }
        }
        if {$n != [llength $inputs]} { lappend high "[expr {[llength $inputs] - $n}] outputs not printed" }
        lappend recs [list INBUF_OPEN $cond [expr {[llength $high] ? "fail" : "pass"}] "" \
                          [expr {[llength $high] ? "outputs not low with every input undriven after the VDD ramp: [join $high {, }]" : "every output below 10 % of VDD 0.5 us after the VDD ramp with every input undriven (keepers hold the inputs low)"}]]
        if {[regexp -line {^IBVTH (\S+) (\S+)$} $oo -> vu vd] && $vu > 0 && $vd > 0} {
            lappend recs [list INBUF_VTH $cond $vu V [format "EN_BUF crosses VDD/2 at input %.3f V (rising), %.3f V (falling); slow triangle 0 -> VDD in 5 us" $vu $vd]]
            lappend recs [list INBUF_HYST $cond [expr {($vu - $vd) * 1e3}] mV "rising minus falling input threshold: plain inverters, no Schmitt trigger (the standard-cell driver's edges are under 0.1 ns)"]
        } else {
            lappend recs [list INBUF_VTH $cond fail V "EN_BUF never crossed VDD/2 on the triangle"]
            lappend recs [list INBUF_HYST $cond fail mV "EN_BUF never crossed VDD/2 on the triangle"]
        }
        # energy per edge
        set e [count_parse $oc $v [count_name $c $t $v]]
        set big 0
        set parts {}
        foreach in {EN SEN STB TRIP1 SEL0 LD0 CLR} {
            lassign [dict get $e $in] inst m er ef
            lappend parts [format "%s (m=%d) %.1f + %.1f" $in $m [expr {$er * 1e15}] [expr {$ef * 1e15}]]
        }
        dict for {in d} $e {
            lassign $d inst m er ef il ih
            if {$er + $ef > $big} { set big [expr {$er + $ef}]; set bigin $in }
        }
        lappend recs [list INBUF_E $cond [expr {$big * 1e15}] fJ "energy from VDD per rising + falling input edge, largest buffer $bigin; by input, rise + fall (fJ): [join $parts {; }] (the other SEL, TRIP and LD buffers as their first)"]
    }
    set keep {}
    foreach r $recs { if {[flow::wants $only [lindex $r 0]]} { lappend keep $r } }
    return $keep
}

# stand-alone: tclsh blocks/inbuf/bench/inbuf_benches.tcl ?short|full?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set form [expr {[llength $::argv] ? [lindex $::argv 0] : "short"}]
    if {$form ni {short full}} { flow::die "usage: inbuf_benches.tcl ?short|full?" }
    inbuf::setup
    foreach r [inbuf::run_all $form] {
        lassign $r id cond value unit note
        puts [format "%-12s %-14s %10s %-4s %s" $id $cond [flow::fmt $value] $unit $note]
    }
}
