# Benches of the 8-bit shadow latch (blocks/latch), driven from Tcl through ngspice.
# run_all returns records {id cond value unit note}; cond is "corner/temperature/VDD".
#
# One transient per PVT condition does everything:
#   0..1 us     VDD ramps from 0 V, CLR follows VDD (power-on clear, active high) until 2 us
#   2.5 us      read Q: must be 00                                   -> LATCH_POR
#   3 us..      write-and-read patterns 00 FF 55 AA, walking 1 (01..80), walking 0 (FE..7F), then A5;
#               each bit: D set, LD[i] high 100 ns (one 10 MHz clock), 300 ns per bit, bit 0 first;
#               Q[7:0] read after each pattern                       -> LATCH_WR (bits correct / total)
#               LD rise 10 % to Q 90 %/10 % (FF: rises, 55/AA: falls)  -> LATCH_TWR (worst bit)
#   then        20 us idle, A5 stored, D=LD=CLR=0: mean I(VDD) over the last 10 us -> LATCH_IDD
#               10 us hold with D toggling at 1 MHz, LD=0, read Q = A5 -> LATCH_HOLD
#               CLR pulse 500 ns, read Q = 00                         -> LATCH_CLR
# Short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32. Full form: 5 corners x 3 temperatures x 3 supplies.

source [file join [file dirname [info script]] .. .. .. flow common.tcl]

namespace eval latch {
    variable here [file normalize [file dirname [info script]]]
    variable block [file normalize [file join [file dirname [info script]] ..]]
    variable netlist ""
    variable pins {VDD VSS D LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0}
    # stimulus timing (s)
    variable t_ramp 1e-6
    variable t_clr_off 2e-6
    variable t_por_read 2.5e-6
    variable t0 3e-6
    variable slot 300e-9
    variable edge 2e-9
    variable t_idle 20e-6
    variable t_hold 10e-6
}

# netlist_override: a netlist other than xschem's of latch.sch (must define .subckt latch with the pins).
proc latch::setup {{netlist_override ""}} {
    variable netlist
    variable pins
    variable block
    flow::require_kit
    set netlist [flow::block_netlist [file join $block latch.sch] $pins $netlist_override]
}

proc latch::conditions {form} {
    return [flow::conditions $form]
}

# What a form simulates, from the list run_all uses (flow/spec_check.tcl reads it; runs nothing). The latch
# has no resistor, so its points carry no resistor corner; LATCH_TWR and LATCH_IDD are supporting figures.
proc latch::plan {form} {
    if {$form ni {short full}} { flow::die "unknown form '$form' (short or full)" }
    return [dict create ids {LATCH_WR} points [lmap cd [conditions $form] { join $cd / }] \
                mc {} mc_seed {} mc_kind {} sweeps {}]
}

# The written patterns, in order (the last is the one held for the idle/hold checks).
proc latch::patterns {} {
    set p {0x00 0xFF 0x55 0xAA}
    for {set i 0} {$i < 8} {incr i} { lappend p [expr {1 << $i}] }
    for {set i 0} {$i < 8} {incr i} { lappend p [expr {0xFF ^ (1 << $i)}] }
    lappend p 0xA5
    set out {}
    foreach x $p { lappend out [expr {$x}] }
    return $out
}

# PWL text of a list of {t v} breakpoints, with continuation lines.
proc latch::pwl {pts} {
    set s "PWL("
    set n 0
    foreach {t v} $pts {
        append s [format " %.6g %.6g" $t $v]
        if {[incr n] % 6 == 0} { append s "\n+ " }
    }
    return "$s )"
}

# Build the deck for one condition; returns {deck checks} where checks is a list of
# {time expected-byte label} reads and the deck's meas names are r<k>_<bit>.
proc latch::deck {corner temp vdd} {
    variable here
    variable netlist
    variable t_ramp; variable t_clr_off; variable t_por_read; variable t0; variable slot; variable edge
    variable t_idle; variable t_hold
    set V $vdd
    set e $edge
    set dpts [list 0 0]
    set ldpts {}
    for {set b 0} {$b < 8} {incr b} { dict set ldpts $b [list 0 0] }
    set reads [list [list $t_por_read 0 POR]]
    set t $t0
    set dcur 0
    set pstart {}
    foreach p [patterns] {
        lappend pstart $t
        for {set b 0} {$b < 8} {incr b} {
            set bit [expr {($p >> $b) & 1}]
            set dv [expr {$bit ? $V : 0}]
            if {$dv != $dcur} {
                lappend dpts $t $dcur [expr {$t + $e}] $dv
                set dcur $dv
            }
            set l [dict get $ldpts $b]
            lappend l [expr {$t + 100e-9}] 0 [expr {$t + 100e-9 + $e}] $V \
                      [expr {$t + 200e-9}] $V [expr {$t + 200e-9 + $e}] 0
            dict set ldpts $b $l
            set t [expr {$t + $slot}]
        }
        lappend reads [list [expr {$t + 50e-9}] $p WR]
        set t [expr {$t + 200e-9}]
    }
    set lastp [lindex [patterns] end]
    # idle window: D low, nothing moves
    if {$dcur != 0} { lappend dpts $t $dcur [expr {$t + $e}] 0; set dcur 0 }
    set idle_a [expr {$t + $t_idle / 2}]
    set idle_b [expr {$t + $t_idle}]
    set t $idle_b
    # hold: D toggles at 1 MHz, LD stays low
    set th $t
    while {$th + 1e-6 <= $t + $t_hold} {
        lappend dpts [expr {$th + 500e-9}] 0 [expr {$th + 500e-9 + $e}] $V \
                     [expr {$th + 1e-6}] $V [expr {$th + 1e-6 + $e}] 0
        set th [expr {$th + 1e-6}]
    }
    set t [expr {$t + $t_hold + 100e-9}]
    lappend reads [list $t $lastp HOLD]
    # functional clear (the power-on clear follows VDD up, then drops at t_clr_off)
    set tc [expr {$t + 200e-9}]
    set src "VCLR clr 0 [pwl [list 0 0 $t_ramp $V $t_clr_off $V [expr {$t_clr_off + $e}] 0 \
                $tc 0 [expr {$tc + $e}] $V [expr {$tc + 500e-9}] $V [expr {$tc + 500e-9 + $e}] 0]]\n"
    set t [expr {$tc + 1e-6}]
    lappend reads [list $t 0 CLR]
    set tstop [expr {$t + 100e-9}]

    append src "VD d 0 [pwl $dpts]\n"
    for {set b 0} {$b < 8} {incr b} { append src "VLD$b ld$b 0 [pwl [dict get $ldpts $b]]\n" }

    # control: transient, reads, write times, idle current
    set lo [expr {0.1 * $V}]
    set hi [expr {0.9 * $V}]
    set ctl "tran 1n [format %.6g $tstop] 0 5n\n"
    set k 0
    foreach r $reads {
        for {set b 0} {$b < 8} {incr b} {
            append ctl [format "meas tran r%d_%d find v(q%d) at=%.6g\n" $k $b $b [lindex $r 0]]
        }
        incr k
    }
    # write times: FF is pattern 1 (all rise), 55 pattern 2 (odd bits fall), AA pattern 3 (even fall)
    for {set b 0} {$b < 8} {incr b} {
        set ts [expr {[lindex $pstart 1] + $b * $slot}]
        append ctl [format "meas tran tr_%d trig v(ld%d) val=%.4g rise=1 td=%.6g targ v(q%d) val=%.4g rise=1 td=%.6g\n" \
                        $b $b $lo $ts $b $hi $ts]
        set pi [expr {$b % 2 ? 2 : 3}]
        set ts [expr {[lindex $pstart $pi] + $b * $slot}]
        append ctl [format "meas tran tf_%d trig v(ld%d) val=%.4g rise=1 td=%.6g targ v(q%d) val=%.4g fall=1 td=%.6g\n" \
                        $b $b $lo $ts $b $lo $ts]
    }
    append ctl [format "meas tran idd avg i(vdd) from=%.6g to=%.6g\n" $idle_a $idle_b]

    set tb [flow::read_file [file join $here tb_latch.spice]]
    set vsrc [pwl [list 0 0 $t_ramp $V]]
    set tb [string map [list @LIB@ [flow::corner_lib $corner] @NETLIST@ $netlist @VDD@ $V \
                            @TEMP@ $temp @VDDSRC@ $vsrc @SOURCES@ $src] $tb]
    return [list "$tb\n.control\n$ctl.endc\n.end\n" $reads]
}

proc latch::deckname {c t v} { return "latch_${c}_${t}_$v" }

# Run the decks of a list of conditions in parallel (flow::run_parallel); returns dict name -> stdout.
proc latch::run_decks {conds} {
    set decks {}
    foreach cond $conds {
        lassign $cond c t v
        set name [deckname $c $t $v]
        lassign [deck $c $t $v] text reads
        dict set latch::reads $name $reads
        lappend decks [list $name $text]
    }
    set outs [flow::run_parallel latch $decks]
    return $outs
}

# "name = value [targ=... trig=...|from=...]" lines of ngspice meas; returns a dict (lower-case names).
proc latch::meas {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}

proc latch::bits {s k vdd} {
    set byte 0
    set bad {}
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $s r${k}_$b]} { lappend bad $b; continue }
        set q [dict get $s r${k}_$b]
        if {$q > 0.9 * $vdd} {
            set byte [expr {$byte | (1 << $b)}]
        } elseif {$q >= 0.1 * $vdd} {
            lappend bad $b
        }
    }
    return [list $byte $bad]
}

# Correct bits of a read: 8 minus the differing or undecided bits.
proc latch::score {got bad want} {
    set n 0
    for {set b 0} {$b < 8} {incr b} {
        if {$b ni $bad && (($got >> $b) & 1) == (($want >> $b) & 1)} { incr n }
    }
    return $n
}

# LATCH_TWR: the slowest of the measured LD-rise-to-Q edges (make gates holds it on unequal inputs in
# both orders)
proc latch::slowest {tw} { return [tcl::mathfunc::max {*}$tw] }

proc latch::bench_all {form} {
    set recs {}
    set conds [conditions $form]
    set outs [run_decks $conds]
    foreach cond $conds {
        lassign $cond c t v
        set name [deckname $c $t $v]
        set s [meas [dict get $outs $name]]
        set reads [dict get $latch::reads $name]
        set cnd $c/$t/$v
        set crecs {}
        set wr_ok 0; set wr_n 0; set wr_bad {}
        set k 0
        foreach r $reads {
            lassign $r tr want kind
            lassign [bits $s $k $v] got bad
            set ok [score $got $bad $want]
            set txt [format "read %02X, want %02X" $got $want]
            if {[llength $bad]} { append txt ", undecided bits $bad" }
            switch -- $kind {
                WR {
                    incr wr_ok $ok
                    incr wr_n 8
                    if {$ok < 8} { lappend wr_bad [format %02X $want]->[format %02X $got] }
                }
                default {
                    set pf [expr {$ok == 8 ? "pass" : "fail"}]
                    dict set crecs $kind [list LATCH_$kind $cnd $pf "" "$ok/8 bits correct; $txt"]
                }
            }
            incr k
        }
        set note "$wr_ok/$wr_n bits correct"
        if {[llength $wr_bad]} { append note "; wrong: [join $wr_bad {, }]" }
        lappend recs [list LATCH_WR $cnd [expr {$wr_ok == $wr_n ? "pass" : "fail"}] "" $note]
        # power-on clear, hold and clear are part of the write-and-read row (LATCH_WR)
        foreach kind {POR HOLD CLR} {
            lassign [dict get $crecs $kind] - - pf - nt
            lappend recs [list LATCH_WR $cnd/[string tolower $kind] $pf "" "[string tolower $kind]: $nt"]
        }
        # write time: worst of the 16 measured LD-rise-to-Q edges
        set tw {}
        foreach m {tr tf} {
            for {set b 0} {$b < 8} {incr b} {
                set key ${m}_$b
                if {[dict exists $s $key]} { lappend tw [dict get $s $key] }
            }
        }
        if {[llength $tw] == 16} {
            set twr [expr {[slowest $tw] * 1e9}]
            set tr_max [expr {1e9 * [slowest [lrange $tw 0 7]]}]
            set tf_max [expr {1e9 * [slowest [lrange $tw 8 15]]}]
            lappend recs [list LATCH_TWR $cnd [flow::fmt $twr 3] ns \
                              "LD rise 10 % to Q at 90 % (rise) / 10 % (fall) of VDD, worst of 8 bits; rise [flow::fmt $tr_max 3] ns, fall [flow::fmt $tf_max 3] ns"]
        } else {
            lappend recs [list LATCH_TWR $cnd fail ns "only [llength $tw] of 16 Q edges seen"]
        }
        set idd [expr {-[flow::get $s idd] * 1e9}]
        lappend recs [list LATCH_IDD $cnd [flow::fmt $idd 3] nA "idle, A5 stored, D=LD=CLR=0, mean over 10 us"]
    }
    return $recs
}

namespace eval latch {
    variable reads {}
}

proc latch::wants {only id} {
    return [expr {[llength $only] == 0 || $id in $only}]
}

# All latch benches; only: IDs to keep (empty: all). One transient per condition measures them all.
proc latch::run_all {form {only {}}} {
    set recs {}
    foreach r [bench_all $form] {
        if {[wants $only [lindex $r 0]]} { lappend recs $r }
    }
    return $recs
}
