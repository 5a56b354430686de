# Benches of the reference, driven from Tcl through ngspice.
# Each bench proc returns measurement records {id cond value unit note}; the checker holds them
# against spec/fuse_reader_spec.tsv. cond is "corner/temperature/VDD" ("-40..125" for a sweep),
# "corner/temperature/VDD/case" for REF_TSTART, "mc/tt/27/1.20/n=N" (REF_VREF) and
# "mc/tt/-40..125/1.20/n=N/median|worst" (REF_TC) for the Monte Carlo.
#
# Short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32 (and the temperature sweep at those corners and
# supplies), 20 global + mismatch MC samples (10 of mismatch alone). Full form: 5 corners x 3
# temperatures x 3 supplies, 100 MC samples of each kind. ref::plan says what a form simulates.

source [file join [file dirname [info script]] .. .. .. flow common.tcl]

namespace eval ref {
    variable here [file normalize [file dirname [info script]]]
    variable block [file normalize [file join [file dirname [info script]] ..]]
    # REF_SIZES points the benches at another sizes file (a sweep); the default is the hand analysis'
    variable sizes [expr {[info exists ::env(REF_SIZES)] ? [file normalize $::env(REF_SIZES)] \
                              : [file join [file normalize [file join [file dirname [info script]] ..]] ref_sizes.spice]}]
    variable netlist ""
    variable pins {VDD VSS VREF PBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
    variable trim_bits [llength [lsearch -all $pins TRIM*]]

    # Swept conditions, read by the benches and by ref::plan (spec_check compares them with the spec).
    variable tc_temps {-40 125 5}      ;# REF_TC: dc temp from, to, step (C); the box TC spans from..to
    variable lr_vdd {1.08 1.32 0.01}   ;# REF_LR: dc VDD from, to, step (V)
    variable psrr_vdd {1.08 1.20}      ;# REF_PSRR100: supplies of the ac run at each (corner, T)
    variable psrr_freq 100             ;# Hz
    # the typical point: corner spread (REF_VREF corner rows at its temperature and supply), the
    # production trim and the Monte Carlo (tt/27/1.20)
    variable typical {tt 27 1.20}
    variable mc_seed 12
    # the global MC runs in this many ngspice runs side by side (fixed: the sample set must not depend
    # on FLOW_JOBS; each run skips the samples of the runs before it)
    variable mc_chunks 2

    # REF_TSTART cases, one transient each at every PVT point of the form:
    #   {name kind ramp window max_step ?nodes?}, times in s
    # kind ramp:   VDD 0 -> vdd in `ramp` from all-zero nodes (tran uic)
    # kind step:   the same with a 10 ns edge (the "zero" case: all nodes at 0 V, VDD switched on)
    # kind ic:     VDD at vdd from t = 0, the nets of `nodes` at VDD, every other node at 0 V (.ic +
    #              tran uic): the PMOS mirror gate PBIAS alone (halfon, the state that leaves the
    #              mirror off), Vref high (with the mirror off), the loop node d high (MN8 fully on),
    #              the start-up node s charged, the comparator node k high (the start-up told that the
    #              core runs), every internal net of the loop and the stack high
    # kind dip:    settled (operating point), VDD falls to 0 V in `ramp`, stays at 0 V for tstart_dip,
    #              returns in `ramp`
    # window: simulated time after VDD has reached its final value. Twice the 50 us PVT limit, so a
    # start-up slower than the limit reads as "not settled within N us" (value N, a lower bound that
    # FAILs) without simulating the milliseconds it may take (150 us before: a third more time in the
    # 66 transients of the test command, schematic and extracted, for no other verdict). max_step:
    # the slow ramps follow DC (the step only bounds how often Vref is sampled); the fast edges and
    # the start-up itself need more:
    # 100 ns reads the start-up times within 0.2 us of a 20 ns run (18.25 against 18.43 us at tt/27/1.20).
    # Every case ends on the DC solution or fails: settling is judged against the operating point of
    # the same deck (a transient that comes to rest elsewhere, a wrong stable state, never settles).
    variable tstart_cases {
        {ramp1us  ramp   1e-6  100e-6 100e-9}
        {ramp1ms  ramp   1e-3  100e-6 500e-9}
        {ramp10ms ramp   10e-3 100e-6 5e-6}
        {zero     step   10e-9 100e-6 100e-9}
        {halfon   ic     0     100e-6 100e-9 {PBIAS}}
        {vrefhigh ic     0     100e-6 100e-9 {PBIAS VREF}}
        {dhigh    ic     0     100e-6 100e-9 {PBIAS d}}
        {shigh    ic     0     100e-6 100e-9 {s}}
        {khigh    ic     0     100e-6 100e-9 {PBIAS k}}
        {allhigh  ic     0     100e-6 100e-9 {PBIAS VREF d c f w s k}}
        {dip50us  dip    10e-9 100e-6 100e-9}
    }
    variable tstart_from 1.08    ;# V: the start-up time runs from VDD crossing this (rising)
    variable tstart_within 0.01  ;# settled: Vref stays within this fraction of its DC value
    variable tstart_dip 50e-6    ;# s at 0 V in the dip case
    variable tstart_dip_at 2e-6  ;# s of settled operation before the dip
    # Supply step (REF_STEP, reported, no spec row): VDD steps by step_dv in step_rise at step_vdd from
    # the operating point; the largest Vref deviation and the time until Vref stays within step_band of
    # its value at the end of the run (step_window after the step), at each (corner, T) of the form.
    variable step_vdd 1.08
    variable step_dv 0.010
    variable step_rise 100e-9
    variable step_window 60e-6
    variable step_band 0.1e-3
}

# Monte Carlo sample counts, the one place they are set. kind global: global + mismatch, each sample
# trimmed (REF_VREF mc, REF_TC mc: the spec asks >= 20 in the short form, >= 100 in the full form);
# kind mismatch: mismatch alone, untrimmed (REF_VREF mcm, supporting).
proc ref::mc_n {form kind} {
    set table {global {short 20 full 100} mismatch {short 10 full 100}}
    if {![dict exists $table $kind]} { flow::die "ref::mc_n: unknown MC kind '$kind' (global or mismatch)" }
    if {![dict exists $table $kind $form]} { flow::die "ref::mc_n: unknown form '$form' (short or full)" }
    return [dict get $table $kind $form]
}

# sizes: a sizes file other than ref_sizes.spice; netlist: a netlist other than xschem's of ref.sch
# (the extracted netlist for PEX_REF). Either must define .subckt ref VDD VSS VREF PBIAS.
# options: netlist lines for the decks of the following runs by the analyses they run, a dict
# tran|dc|ac|op -> lines (lay::pex passes {tran {.option klu}} for the extracted netlist, an RC network
# where KLU is about 3x faster); a deck carries the lines of each analysis in its control. Every call
# sets them, so a setup without options gives the plain decks again.
proc ref::setup {{sizes ""} {netlist_override ""} {options ""}} {
    variable netlist
    variable pins
    variable block
    variable deck_options
    if {[catch {dict keys $options} keys] || [llength [lmap k $keys { expr {$k in {tran dc ac op} ? [continue] : $k} }]]} {
        flow::die "ref::setup: deck options must be a dict tran|dc|ac|op -> netlist lines, not '$options'"
    }
    set deck_options $options
    flow::require_kit
    if {$sizes ne ""} { set ref::sizes $sizes }
    if {![file exists $ref::sizes]} { flow::die "no sizes file $ref::sizes (run: make hand)" }
    set netlist [flow::block_netlist [file join $block ref.sch] $pins $netlist_override]
}

# Conditions of a form, as {corner temp vdd} triples.
proc ref::conditions {form} {
    return [flow::conditions $form]
}

# The nominal trim code (the untrimmed design) of the sizes file in use.
proc ref::trim_nominal {} {
    return [lindex [flow::ref_trim $ref::sizes] 0]
}

# Trim inputs as bench sources. tie: each TRIMk tied to vdd or ground (it follows a VDD ramp, as the
# register driving it would); dc: a DC source (0 V or VDD) that the Monte Carlo code search alters.
proc ref::trim_lines {code {mode tie}} {
    variable trim_bits
    if {$mode eq "tie"} { return [flow::trim_lines $code vdd 0 $trim_bits] }
    return [string map {" vdd 0" " 0 DC {vsup}" " 0 0" " 0 DC 0"} [flow::trim_lines $code vdd 0 $trim_bits]]
}

# extra: netlist lines added after the template (the .ic of the half-on start-up case).
proc ref::deck {corner temp vdd control {vddtran ""} {lib ""} {trim ""} {extra ""}} {
    variable here
    variable netlist
    variable deck_options
    if {$lib eq ""} { set lib [flow::corner_lib $corner] }
    if {$trim eq ""} { set trim [trim_lines [trim_nominal]] }
    set t [flow::read_file [file join $here tb_ref.spice]]
    set t [string map [list @LIB@ $lib @SIZES@ $ref::sizes @NETLIST@ $netlist \
                            @VDD@ $vdd @TEMP@ $temp @VDDTRAN@ $vddtran @TRIM@ $trim] $t]
    # the options ref::setup was given for the analyses of this deck (none unless a caller asks: the
    # decks stay as they were)
    if {[info exists deck_options] && [dict size $deck_options]} {
        set seen {}
        foreach a [regexp -all -inline -line {^\s*(?:tran|dc|ac|op)\M} $control] {
            set a [string trim $a]
            if {$a in $seen || ![dict exists $deck_options $a]} continue
            lappend seen $a
            append t "\n[dict get $deck_options $a]"
        }
    }
    return "$t\n$extra\n.control\n$control\n.endc\n.end\n"
}

# Vref(T) for each (corner, VDD): box TC, plus Vref(27 C) and the curve for plots.
proc ref::bench_tc {form {tag ""}} {
    variable tc_temps
    lassign $tc_temps tlo thi tstep
    set recs {}
    set pairs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        if {[list $c $v] ni $pairs} { lappend pairs [list $c $v] }
    }
    # (the sweeps of every (corner, VDD) side by side: one batch of the job queue)
    set decks {}
    foreach cv $pairs {
        lassign $cv c v
        set name tc_${tag}${c}_$v
        set ctl "set wr_singlescale\ndc temp $tc_temps\nwrdata $name.dat v(vref)"
        lappend decks [list $name [deck $c 27 $v $ctl]]
    }
    flow::note "  REF_TC: [llength $decks] temperature sweeps $tlo..$thi C ([join [lmap cv $pairs {join $cv { VDD=}}] {, }])"
    flow::run_parallel tc $decks
    foreach cv $pairs {
        lassign $cv c v
        set name tc_${tag}${c}_$v
        set rows [flow::wrdata [file join $flow::build sim tc $name $name.dat]]
        set vs {}
        foreach r $rows { lappend vs [lindex $r 1] }
        set want [expr {int(round(($thi - $tlo) / double($tstep))) + 1}]
        if {[llength $vs] != $want} { flow::die "REF_TC: sweep $name returned [llength $vs] of $want points" }
        lassign [extremes $vs] mx mn
        set avg [expr {[tcl::mathop::+ {*}$vs] / double([llength $vs])}]
        set tc [box_tc $mx $mn $avg]
        set cname [expr {$tag eq "" ? $c : $tag}]
        lappend recs [list REF_TC $cname/$tlo..$thi/$v $tc ppm/C "Vref [format %.4f $mn]..[format %.4f $mx] V"]
        dict set ref::curves $cname/$v $rows
    }
    return $recs
}

# Line regulation: Vref over VDD lr_vdd (1.08..1.32 V) at each (corner, T); (max - min) / span.
# Also REF_IQ (the reference's own current, a supporting figure: SUB_IQ comes from the read-path bench) and Vref at the condition's own VDD.
proc ref::bench_dc {form} {
    variable lr_vdd
    lassign $lr_vdd vlo vhi
    set recs {}
    set swept {}
    set decks {}
    set runs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        set name dc_${c}_${t}_$v
        # the VDD sweep (REF_LR) once per (corner, T): the supplies of a form share it
        set lr_here [expr {[list $c $t] ni $swept}]
        set ctl "op\nprint v(vref) i(vdd)"
        if {$lr_here} {
            lappend swept [list $c $t]
            set ctl "set wr_singlescale\ndc VDD $lr_vdd\nwrdata $name.dat v(vref)\n$ctl"
        }
        lappend decks [list $name [deck $c $t $v $ctl]]
        lappend runs [list $c $t $v $name $lr_here]
    }
    flow::note "  REF_LR/REF_IQ/REF_VREF: [llength $decks] operating points ([llength $swept] with the VDD sweep)"
    set outs [flow::run_parallel dc $decks]
    foreach run $runs {
        lassign $run c t v name lr_here
        set s [flow::scalars [dict get $outs $name]]
        set iq [expr {-[flow::get $s i(vdd)] * 1e6}]
        if {$lr_here} {
            set rows [flow::wrdata [file join $flow::build sim dc $name $name.dat]]
            set vs {}
            foreach r $rows { lappend vs [lindex $r 1] }
            lassign [extremes $vs] mx mn
            set lr [expr {($mx - $mn) / ($vhi - $vlo) * 1e3}]
            lappend recs [list REF_LR $c/$t/$vlo..$vhi $lr mV/V ""]
        }
        lappend recs [list REF_IQ $c/$t/$v $iq uA "reference alone (its share of SUB_IQ)"]
        dict set ref::vref_op $c/$t/$v [flow::get $s v(vref)]
    }
    return $recs
}

# Corners of the Vref spread (REF_VREF corner rows): those of the short form's PVT points, or all.
proc ref::vref_corners {form} {
    if {$form eq "full"} { return $flow::corners }
    set cs {}
    foreach cond [conditions $form] { if {[lindex $cond 0] ni $cs} { lappend cs [lindex $cond 0] } }
    return $cs
}

# Vref corner spread at the typical temperature and supply (27 C / 1.20 V) against tt.
proc ref::bench_corners {form} {
    variable typical
    lassign $typical ctyp ttyp vtyp
    set recs {}
    set cs [vref_corners $form]
    set vals {}
    set outs [flow::run_parallel op [lmap c $cs { list op_$c [deck $c $ttyp $vtyp "op\nprint v(vref)"] }]]
    foreach c $cs {
        dict set vals $c [flow::get [flow::scalars [dict get $outs op_$c]] v(vref)]
    }
    set vtt [dict get $vals $ctyp]
    dict for {c v} $vals {
        lappend recs [list REF_VREF $c/$ttyp/$vtyp [expr {(double($v) / double($vtt) - 1) * 100}] "% of $ctyp" "Vref = [format %.4f $v] V"]
    }
    return $recs
}

# PSRR at psrr_freq (100 Hz) at each VDD of psrr_vdd (1.08, 1.20 V) for each (corner, T) of the form.
proc ref::bench_psrr {form} {
    variable psrr_vdd
    variable psrr_freq
    set recs {}
    set done {}
    set decks {}
    set runs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        if {[list $c $t] in $done} continue
        lappend done [list $c $t]
        foreach vs $psrr_vdd {
            set name psrr_${c}_${t}_$vs
            set ctl "ac dec 20 1 1e6\nmeas ac psrr100 find vdb(vref) at=$psrr_freq"
            lappend decks [list $name [deck $c $t $vs $ctl]]
            lappend runs [list $c $t $vs $name]
        }
    }
    flow::note "  REF_PSRR100: [llength $decks] ac runs"
    set outs [flow::run_parallel psrr $decks]
    foreach run $runs {
        lassign $run c t vs name
        set s [flow::scalars [dict get $outs $name]]
        lappend recs [list REF_PSRR100 $c/$t/$vs [flow::get $s psrr100] dB ""]
    }
    return $recs
}

# Supply step at step_vdd (1.08 V) for each (corner, T) of the form: VDD rises by step_dv (10 mV) in
# step_rise (100 ns) from the operating point; REF_STEP records the largest Vref deviation from its
# value before the step (mV) and the time from the step until Vref stays within step_band (0.1 mV) of
# its value at the end of the run (us). Reported, not judged (no spec row): the disturbance a fuse
# read sees when the read current steps the supply.
proc ref::bench_step {form} {
    variable step_vdd
    variable step_dv
    variable step_rise
    variable step_window
    variable step_band
    set recs {}
    set decks {}
    set runs {}
    set done {}
    set t0 2e-6
    foreach cond [conditions $form] {
        lassign $cond c t v
        if {[list $c $t] in $done} continue
        lappend done [list $c $t]
        set name step_${c}_$t
        set v1 [expr {$step_vdd + $step_dv}]
        set pwl "PWL(0 $step_vdd $t0 $step_vdd [expr {$t0 + $step_rise}] $v1)"
        set tstop [expr {$t0 + $step_window}]
        set ctl "set wr_singlescale\ntran 20n $tstop 0 20n\nwrdata $name.dat v(vdd) v(vref)"
        lappend decks [list $name [deck $c $t $step_vdd $ctl $pwl]]
        lappend runs [list $c $t $name]
    }
    flow::note "  REF_STEP: [llength $decks] transients (VDD $step_vdd V + [format %g [expr {$step_dv * 1e3}]] mV in [format %g [expr {$step_rise * 1e9}]] ns)"
    flow::run_parallel step $decks
    foreach run $runs {
        lassign $run c t name
        set rows [flow::wrdata [file join $flow::build sim step $name $name.dat]]
        lassign [step_measure $rows $t0] dev settle vbefore vafter
        lappend recs [list REF_STEP $c/$t/$step_vdd/dev [expr {$dev * 1e3}] mV \
                          "largest Vref deviation after a [format %g [expr {$step_dv * 1e3}]] mV, [format %g [expr {$step_rise * 1e9}]] ns VDD step (Vref [format %.4f $vbefore] -> [format %.4f $vafter] V)"]
        lappend recs [list REF_STEP $c/$t/$step_vdd/settle [expr {$settle * 1e6}] us \
                          "time from the step until Vref stays within [format %g [expr {$step_band * 1e3}]] mV of its final value"]
    }
    return $recs
}

# Deviation and settling of one step transient (rows: time, VDD, Vref; the step at t0): returns
# {largest |Vref - Vref(t0)|, settling time after t0 (s), Vref(t0), Vref at the end}. A run that
# has not settled by its end reports the whole window (a lower bound).
proc ref::step_measure {rows t0} {
    variable step_band
    set vb ""
    foreach r $rows { if {[lindex $r 0] <= $t0} { set vb [lindex $r 2] } }
    if {$vb eq ""} { flow::die "REF_STEP: no sample before the step at [expr {$t0 * 1e6}] us" }
    set va [lindex $rows end 2]
    set dev 0.0
    set last $t0
    foreach r $rows {
        lassign $r tt - vr
        if {$tt < $t0} continue
        set dev [expr {max($dev, abs($vr - $vb))}]
        if {abs($vr - $va) > $step_band} { set last $tt }
    }
    return [list $dev [expr {$last - $t0}] $vb $va]
}

# Box TC in ppm/C of a Vref(T) sweep over tc_temps: (max - min) / mean / span.
proc ref::box_tc {mx mn avg} {
    variable tc_temps
    lassign $tc_temps tlo thi
    return [expr {($mx - $mn) / $avg / double($thi - $tlo) * 1e6}]
}

# Start-up (REF_TSTART) from every initial state of tstart_cases at each PVT point of the form; one
# record per case and point, cond "corner/temp/vdd/case", always in the same order (lay::pex pairs
# the schematic's and the extracted netlist's records by position). The decks run in parallel.
proc ref::bench_tstart {form} {
    variable tstart_cases
    set decks {}
    set runs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        foreach case $tstart_cases {
            lassign [tstart_deck $c $t $v $case] name text
            lappend decks [list $name $text]
            lappend runs [list $c $t $v [lindex $case 0] $name]
        }
    }
    flow::note "  REF_TSTART: [llength $decks] transients ([llength $tstart_cases] cases x [llength [conditions $form]] points)"
    flow::run_parallel tstart $decks
    set recs {}
    foreach run $runs {
        lassign $run c t v case name
        set rows [flow::wrdata [file join $flow::build sim tstart $name $name.dat]]
        lassign [tstart_measure $rows $v [dict get $ref::vref_op $c/$t/$v]] value note
        lappend recs [list REF_TSTART $c/$t/$v/$case $value us [string trim "$case: $note" ": "]]
        # the waveform (every 5th point) for the datasheet's start-up plot
        set keep {}
        set i 0
        foreach r $rows { if {$i % 5 == 0} { lappend keep $r }; incr i }
        dict set ref::tstart_curves $c/$t/$v/$case $keep
    }
    return $recs
}

# One start-up transient: returns {name deck}. The stop time is the window after VDD has reached its
# final value for the last time.
proc ref::tstart_deck {c t v case} {
    variable tstart_dip
    variable tstart_dip_at
    lassign $case cname kind ramp window tmax nodes
    set name ts_${c}_${t}_${v}_$cname
    set extra ""
    set uic uic
    switch -- $kind {
        ramp - step {
            set pwl "PWL(0 0 $ramp $v)"
            set tup $ramp
        }
        ic {
            # VDD up from t = 0 (the DC source), the named nets at VDD (pins and the block's internal
            # nets; on an extracted netlist a net is a resistor network: all of it starts at VDD),
            # all other nodes 0 V
            set pwl ""
            set tup 0
            set extra {}
            foreach n $nodes { lappend extra {*}[ic_lines $n $v] }
            set extra [join $extra \n]
        }
        dip {
            # starts from the operating point, settled
            set t1 $tstart_dip_at
            set t2 [expr {$t1 + $ramp}]
            set t3 [expr {$t2 + $tstart_dip}]
            set tup [expr {$t3 + $ramp}]
            set pwl "PWL(0 $v $t1 $v $t2 0 $t3 0 $tup $v)"
            set uic ""
        }
        default { flow::die "REF_TSTART case $cname: unknown kind '$kind' (ramp step ic dip)" }
    }
    set tstop [format %.6g [expr {$tup + $window}]]
    set ctl "set wr_singlescale\ntran $tmax $tstop 0 $tmax $uic\nwrdata $name.dat v(vdd) v(vref)"
    return [list $name [deck $c $t $v $ctl $pwl "" "" $extra]]
}

# .ic lines that put net n of the block at voltage v: a pin (upper case: the bench node and, on an
# extracted netlist, the nodes wired to it) or an internal net of the block (xref.<net>). An internal
# net the netlist does not have stops the bench: an initial state that names no node tests nothing.
proc ref::ic_lines {n v} {
    variable pins
    variable netlist
    if {$n in $pins} {
        set out [list ".ic v([string tolower $n])=$v"]
        foreach node [net_nodes $n] { lappend out ".ic v(xref.$node)=$v" }
        return $out
    }
    set text [string tolower [flow::read_file $netlist]]
    set ln [string tolower $n]
    if {![regexp -line "\\s[string map {. \\.} $ln](\\s|\$)" $text]} {
        flow::die "REF_TSTART: the netlist [file tail $netlist] has no net '$n' for an initial state (cases in ref::tstart_cases)"
    }
    set out [list ".ic v(xref.$ln)=$v"]
    foreach node [net_nodes $ln] { lappend out ".ic v(xref.$node)=$v" }
    return $out
}

# Internal nodes of the block joined to its pin by resistors alone (the wiring of that net in an
# extracted netlist; none in the schematic's), lower case as ngspice names them.
proc ref::net_nodes {pin} {
    variable netlist
    set text [string tolower [flow::read_file $netlist]]
    set pin [string tolower $pin]
    set adj {}
    set body 0
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} { set body 1; continue }
        if {[string match .ends* $line]} break
        if {!$body || ![string match {r*} $line]} continue
        lassign [regexp -all -inline {\S+} $line] - a b
        dict lappend adj $a $b
        dict lappend adj $b $a
    }
    set seen [list $pin]
    set todo [list $pin]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {![dict exists $adj $n]} continue
        foreach m [dict get $adj $n] {
            if {$m ni $seen} { lappend seen $m; lappend todo $m }
        }
    }
    return [lrange $seen 1 end]
}

# Start-up time from one transient (rows: time, VDD, Vref): from the last rising crossing of
# tstart_from by VDD (or of 0.999 vdd where the supply ends below it; t = 0 where VDD starts above it)
# to Vref staying within tstart_within of its DC value vfinal, both interpolated between time points.
# Returns {value note}: value in us; where Vref is off at the end of the window, the window length
# after the crossing (a lower bound, "not settled within N us"), or "stuck" where Vref ended far from
# its DC value (off by more than half of it) in a state that looks stable (it moved by less than the
# settling band over the last half of the window). A Vref that is still moving, even away from its DC
# value (the half-on state at tt/27 first sags, then starts after about 1 ms), is a lower bound, not
# "stuck": a finite window cannot tell a slow start from none.
proc ref::tstart_measure {rows vdd vfinal} {
    variable tstart_from
    variable tstart_within
    set vth [expr {min($tstart_from, 0.999 * $vdd)}]
    set tol [expr {$tstart_within * $vfinal}]
    set t0 ""
    set tsettle ""
    set prev ""
    foreach r $rows {
        lassign $r tt vd vr
        if {$prev eq ""} {
            if {$vd >= $vth} { set t0 $tt }
        } else {
            lassign $prev pt pvd pvr
            if {$pvd < $vth && $vd >= $vth} { set t0 [expr {$pt + double($vth - $pvd) / double($vd - $pvd) * ($tt - $pt)}] }
            set pbad [expr {abs($pvr - $vfinal) > $tol}]
            set bad [expr {abs($vr - $vfinal) > $tol}]
            if {$bad} {
                set tsettle ""
            } elseif {$pbad} {
                # entered the band between the two points: where |Vref - vfinal| crossed tol
                set e0 [expr {abs($pvr - $vfinal) - $tol}]
                set e1 [expr {abs($vr - $vfinal) - $tol}]
                set tsettle [expr {$pt + double($e0) / double($e0 - $e1) * ($tt - $pt)}]
            }
        }
        if {$prev eq "" && abs($vr - $vfinal) <= $tol} { set tsettle $tt }
        set prev $r
    }
    if {$t0 eq ""} { flow::die "REF_TSTART: VDD never reached [format %.3f $vth] V in the transient" }
    set tend [lindex $rows end 0]
    set vend [lindex $rows end 2]
    if {$tsettle ne ""} {
        return [list [expr {max(0.0, $tsettle - $t0) * 1e6}] ""]
    }
    set n [format %.0f [expr {($tend - $t0) * 1e6}]]
    set tlate [expr {$tend - 0.5 * ($tend - $t0)}]
    set late {}
    foreach r $rows { if {[lindex $r 0] >= $tlate} { lappend late [lindex $r 2] } }
    lassign [extremes $late] lmx lmn
    set moved [expr {$lmx - $lmn}]
    if {abs($vend - $vfinal) > 0.5 * $vfinal && $moved < $tol} {
        return [list stuck "Vref ended at [format %.4f $vend] V, DC value [format %.4f $vfinal] V, static (moved [format %.1f [expr {$moved * 1e3}]] mV over the last [format %.0f [expr {$n / 2.0}]] us of $n)"]
    }
    return [list $n "not settled within $n us (lower bound): Vref [format %.4f $vend] V at the end, DC value [format %.4f $vfinal] V"]
}

# Kit's typical-with-statistics section with mismatch added: global spread and per-instance mismatch
# together. Built at run time from the kit's own cornerMOSlv.lib (nothing of the kit is copied into git).
proc ref::mc_lib {} {
    set src [flow::read_file [file join $flow::kit libs.tech ngspice models cornerMOSlv.lib]]
    if {![regexp {(?s)\.LIB mos_tt_stat\n(.*?)\.ENDL mos_tt_stat} $src -> body]} {
        flow::die "cornerMOSlv.lib has no mos_tt_stat section"
    }
    set n [regsub -line {^\s*\.include sg13g2_moslv_mod\.lib\s*$} $body \
               ".include sg13g2_moslv_mismatch.lib\n.include sg13g2_moslv_mod_mismatch.lib" body]
    if {$n != 1} { flow::die "mos_tt_stat: expected one include of sg13g2_moslv_mod.lib" }
    set path [file join $flow::build sim mc_lib mos_tt_stat_mismatch.lib]
    flow::write_file $path $body
    return ".include $path"
}

# Vref under fixed-seed MC at tt/27/1.20, mm_ok=1 written on each instance; ref::mc_n sets the counts.
# kind global: the kit's global spread (mos_tt_stat) and mismatch together (REF_VREF mc, REF_TC mc).
#   Each sample is trimmed as a production test would trim it, once, at 27 C / 1.20 V: every TRIM code
#   is tried and the one nearest the tt nominal Vref is kept; REF_VREF judges the trimmed Vref and
#   REF_TC the box TC (tc_temps at 1.20 V) of each trimmed sample: its median and its worst. The same
#   samples at the nominal code give the untrimmed spread and TC (info records).
#   The samples run in mc_chunks ngspice runs side by side; each run draws the samples before its own
#   and discards them, so the sample set is that of one run with the seed, whatever FLOW_JOBS is.
# kind mismatch: mismatch alone (mos_tt_mismatch), untrimmed: the part the layout and sizing control.
proc ref::bench_mc {form {kind global}} {
    variable trim_bits
    variable mc_seed
    variable mc_chunks
    variable tc_temps
    variable typical
    lassign $tc_temps tlo thi
    lassign $typical ctyp ttyp vsup
    set point $ctyp/$ttyp/$vsup
    set seed $mc_seed
    set n [mc_n $form $kind]
    flow::note "  REF_VREF[expr {$kind eq "global" ? "/REF_TC" : ""}]: Monte Carlo ($kind), $n samples, seed $seed"
    set text [flow::read_file $ref::netlist]
    regsub -all -line {^(X\S+ .* sg13_lv_[np]mos .*)$} $text {\1 mm_ok=1} text
    set mcnet [file join $flow::build sim mc_lib ref_mm.spice]
    flow::write_file $mcnet $text
    set keep $ref::netlist
    set ref::netlist $mcnet
    set nominal [trim_nominal]
    set tag [expr {$kind eq "global" ? "mc" : "mcm"}]
    if {$kind eq "mismatch"} {
        set ctl "setseed $seed\nreset\nlet k = 0\nwhile k < $n\n  op\n  print v(vref)\n  destroy all\n  reset\n  let k = k + 1\nend"
        set out [dict get [flow::run_parallel mc_$kind [list [list mc_vref_$kind [deck $ctyp $ttyp $vsup $ctl "" ".lib cornerMOSlv.lib mos_${ctyp}_mismatch"]]]] mc_vref_$kind]
        set ref::netlist $keep
        set vs {}
        foreach {- x} [regexp -all -inline -line {^v\(vref\) = (\S+)} $out] { lappend vs $x }
        if {[llength $vs] != $n} { flow::die "MC returned [llength $vs] of $n samples" }
        lassign [mu_sd $vs] mu sd
        return [list [list REF_VREF $tag/$point/n=$n [expr {$sd / $mu * 100}] % \
                          "mismatch, untrimmed: mu [format %.4f $mu] V, sigma [format %.2f [expr {$sd * 1e3}]] mV"]]
    }
    # global: per sample, every code at 27 C (op), then the box TC at the code nearest the target
    set target [dict get $ref::vref_op $point]
    set ncode [expr {1 << $trim_bits}]
    set setbits ""
    for {set b 0} {$b < $trim_bits} {incr b} {
        append setbits "    let bit = floor(c / [expr {1 << $b}]) - 2 * floor(c / [expr {2 << $b}])\n"
        append setbits "    let bv = bit * $vsup\n    alter vtrim$b dc = \$&bv\n"
    }
    set decks {}
    set chunks [expr {min($mc_chunks, $n)}]
    for {set j 0} {$j < $chunks} {incr j} {
        set first [expr {$j * $n / $chunks}]
        set last [expr {($j + 1) * $n / $chunks}]
        # each reset draws one sample (as in a single run: setseed, then one reset per sample)
        set ctl "setseed $seed
let k = 0
while k < $first
  reset
  let k = k + 1
end
while k < $last
  reset
  let best = 0
  let bestd = 10
  let c = 0
  while c < $ncode
$setbits    op
    let vv = v(vref)
    set vlast = \"\$&vv\"
    echo \"mccode \$&k \$&c \$&vv\"
    destroy all
    let d = abs(\$vlast - $target)
    if d < bestd
      let bestd = d
      let best = c
    end
    let c = c + 1
  end
[tc_at_best $setbits "mctc \$&k \$&best"]  let best = $nominal
[tc_at_best $setbits "mctcu \$&k"]  let k = k + 1
end"
        lappend decks [list mc_vref_${kind}_$j [deck $ctyp $ttyp $vsup $ctl "" [mc_lib] [trim_lines $nominal dc]]]
    }
    set outs [flow::run_parallel mc_$kind $decks]
    set ref::netlist $keep
    set out ""
    foreach d $decks { append out [dict get $outs [lindex $d 0]] \n }
    set vals {}
    foreach {- k c v} [regexp -all -inline -line {^mccode (\S+) (\S+) (\S+)} $out] {
        dict set vals [expr {int($k)}] [expr {int($c)}] $v
    }
    set untrimmed {}
    set trimmed {}
    set tcs {}
    set codes {}
    foreach {- k best mx mn av} [regexp -all -inline -line {^mctc (\S+) (\S+) (\S+) (\S+) (\S+)} $out] {
        set k [expr {int($k)}]
        set best [expr {int($best)}]
        if {![dict exists $vals $k] || [dict size [dict get $vals $k]] != $ncode} { flow::die "MC sample $k: not every trim code ran" }
        lappend untrimmed [dict get $vals $k $nominal]
        lappend trimmed [dict get $vals $k $best]
        lappend tcs [box_tc $mx $mn $av]
        lappend codes $best
    }
    if {[llength $trimmed] != $n} { flow::die "MC returned [llength $trimmed] of $n samples" }
    set tcu {}
    foreach {- k mx mn av} [regexp -all -inline -line {^mctcu (\S+) (\S+) (\S+) (\S+)} $out] {
        lappend tcu [box_tc $mx $mn $av]
    }
    if {[llength $tcu] != $n} { flow::die "MC returned [llength $tcu] of $n untrimmed TC sweeps" }
    set edge [llength [lsearch -all -regexp $codes "^(0|[expr {$ncode - 1}])\$"]]
    lassign [mu_sd $trimmed] mu sd
    lassign [mu_sd $untrimmed] umu usd
    set ref::mc_samples [list $untrimmed $trimmed $tcs $tcu]
    set cond $tag/$point/n=$n
    set tccond $tag/$ctyp/$tlo..$thi/$vsup/n=$n
    set worst [worst_sample $tcs]
    lassign [extremes $codes] cmax cmin
    lassign [extremes $tcs] tcmax tcmin
    return [list \
        [list REF_VREF $cond [expr {$sd / $mu * 100}] % \
             "global+mismatch, trimmed at 27 C (codes $cmin..$cmax, $edge at the range end): mu [format %.4f $mu] V, sigma [format %.2f [expr {$sd * 1e3}]] mV; target [format %.4f $target] V"] \
        [list REF_VREF_UNTRIMMED $cond [expr {$usd / $umu * 100}] % \
             "info: the same samples at the nominal code $nominal: mu [format %.4f $umu] V, sigma [format %.2f [expr {$usd * 1e3}]] mV"] \
        [list REF_TC $tccond/median [median $tcs] ppm/C \
             "median box TC of the $n trimmed samples (global+mismatch, seed $seed); range [format %.1f $tcmin]..[format %.1f $tcmax]"] \
        [list REF_TC $tccond/worst [lindex $tcs $worst] ppm/C \
             "largest box TC of the $n trimmed samples: sample $worst, code [lindex $codes $worst]; median [format %.1f [median $tcs]]"] \
        [list REF_TC_UNTRIMMED $tccond/worst [lindex $tcu [worst_sample $tcu]] ppm/C \
             "info: the same samples at the nominal code $nominal, largest box TC; median [format %.1f [median $tcu]]"]]
}

# {largest least} of a list (Vref over a sweep: REF_TC's box method, REF_LR's (max - min) / span; the
# range of the MC samples' codes and TCs); make gates holds it on unequal inputs in both orders
proc ref::extremes {xs} { return [list [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::min {*}$xs]] }

# The index of the MC sample with the largest box TC (REF_TC mc-all, the row's worst; make gates holds
# it against spec::worst on that row)
proc ref::worst_sample {tcs} { return [lsearch -real -exact $tcs [tcl::mathfunc::max {*}$tcs]] }

proc ref::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# Nutmeg lines of the MC bench: set the trim bits to code `best`, sweep T, echo "<label> max min mean".
proc ref::tc_at_best {setbits label} {
    variable tc_temps
    set t "[string map {"floor(c /" "floor(best /"} $setbits]  dc temp $tc_temps\n"
    append t "  let mx = maximum(v(vref))\n  let mn = minimum(v(vref))\n  let av = mean(v(vref))\n"
    append t "  echo \"$label \$&mx \$&mn \$&av\"\n  destroy all\n"
    return $t
}

proc ref::mu_sd {xs} {
    set n [llength $xs]
    set mu [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set var 0.0
    foreach x $xs { set var [expr {$var + ($x - $mu) ** 2}] }
    return [list $mu [expr {sqrt($var / ($n - 1))}]]
}

# REF_HAND: the prediction of eqs. 3, 5, 11 against simulation of the sizes built (eq. 11 puts the
# zero-TC Vref at VTH0 of the output stack; the sizes were solved for zero TC), and the TC of the
# closed-form sizing of eqs. 5 and 12 (at tt/1.20 whatever the form: it checks the hand analysis, not
# the PVT range). The refined model's prediction (the same equations node by node, which set the
# sizes) is given in the note.
proc ref::bench_hand {form} {
    set sizes [flow::read_file $ref::sizes]
    if {![regexp {predicted_vref=(\S+)} $sizes -> vhand]} { flow::die "ref_sizes.spice has no predicted_vref" }
    if {![regexp {predicted_vref_refined=(\S+)} $sizes -> vref_model]} { flow::die "ref_sizes.spice has no predicted_vref_refined" }
    set vsim [dict get $ref::vref_op tt/27/1.20]
    set recs [list [list REF_HAND tt/27/1.20 [expr {($vhand / $vsim - 1) * 100}] "% error" \
                        "eq. 11 (Vref = VTH0) [format %.4f $vhand] V, simulated [format %.4f $vsim] V; the refined model of the same equations, which sets the sizes: [format %.4f $vref_model] V ([format %+.2f [expr {($vref_model / $vsim - 1) * 100}]] %)"]]
    set hand [file join $flow::build_root hand ref_sizes_hand.spice]
    if {![file exists $hand]} { flow::die "no $hand: run the hand analysis first (make hand)" }
    set keep $ref::sizes
    set ref::sizes $hand
    foreach r [bench_tc short hand] {
        if {[string match hand/*/1.20 [lindex $r 1]]} {
            lappend recs [list REF_HAND [lindex $r 1] [lindex $r 2] ppm/C "TC of the closed-form sizing (eqs. 5, 12)"]
        }
    }
    set ref::sizes $keep
    return $recs
}

namespace eval ref {
    variable curves {}
    variable tstart_curves {}
    variable vref_op {}
    variable mc_samples {}
    # Benches in run order, {proc arguments spec-IDs role}; run_all and plan read this list.
    # role dc: always runs first (the others read the DC values it stores in vref_op);
    # pvt: corner benches; mc: Monte Carlo (run_all ... 0 leaves these out, as lay::pex does);
    # info: a corner bench of reported figures that have no spec row (not in ref::plan's ids).
    variable benches {
        {bench_dc      {}       {REF_LR}          dc}
        {bench_tc      {}       {REF_TC}          pvt}
        {bench_corners {}       {REF_VREF}        pvt}
        {bench_psrr    {}       {REF_PSRR100}     pvt}
        {bench_tstart  {}       {REF_TSTART}      pvt}
        {bench_step    {}       {REF_STEP}        info}
        {bench_mc      global   {REF_VREF REF_TC} mc}
        {bench_mc      mismatch {REF_VREF}        mc}
        {bench_hand    {}       {REF_HAND}        pvt}
    }
}

# Curves (Vref over T per corner/VDD) and MC samples as TSV, for flow/plot_ref.py.
proc ref::dump {dir} {
    file mkdir $dir
    dict for {cv rows} $ref::curves {
        set lines {}
        foreach r $rows { lappend lines [join $r \t] }
        flow::write_file [file join $dir tc_[string map {/ _} $cv].tsv] "[join $lines \n]\n"
    }
    dict for {key rows} $ref::tstart_curves {
        set lines {}
        foreach r $rows { lappend lines [join $r \t] }
        flow::write_file [file join $dir tstart_[string map {/ _} $key].tsv] "# time (s)\tVDD (V)\tVref (V)\n[join $lines \n]\n"
    }
    if {[llength $ref::mc_samples]} {
        set lines {}
        foreach u [lindex $ref::mc_samples 0] t [lindex $ref::mc_samples 1] \
            tc [lindex $ref::mc_samples 2] tcu [lindex $ref::mc_samples 3] { lappend lines "$u\t$t\t$tc\t$tcu" }
        flow::write_file [file join $dir mc_vref.tsv] "# Vref untrimmed (nominal code)\tVref trimmed at 27 C\tbox TC trimmed (ppm/C)\tbox TC untrimmed (ppm/C)\n[join $lines \n]\n"
    }
}

# All benches of the block (ref::benches), in order. only: spec IDs to measure (empty: all); benches
# that measure none of them are skipped. with_mc 0 leaves the Monte Carlo benches out (lay::pex
# re-runs the corner benches on the extracted netlist, not the MC).
proc ref::run_all {form {only {}} {with_mc 1}} {
    variable benches
    if {$form ni {short full}} { flow::die "ref::run_all: unknown form '$form' (short or full)" }
    set recs {}
    foreach b $benches {
        lassign $b cmd args ids role
        if {$role ne "dc" && ![flow::wants $only {*}$ids]} continue
        if {$role eq "mc" && !$with_mc} continue
        lappend recs {*}[$cmd $form {*}$args]
        # a planted fault's check stops at the first figure that catches it (flow::enough)
        if {[flow::enough $recs]} break
    }
    return $recs
}

# What the benches simulate in a form (INTERFACES.md section 3), read from the variables and procs the
# benches run with. Runs no simulator.
proc ref::plan {form} {
    variable benches
    variable tc_temps
    variable lr_vdd
    variable psrr_vdd
    variable psrr_freq
    variable mc_seed
    variable tstart_cases
    variable tstart_from
    variable tstart_within
    variable tstart_dip
    variable typical
    if {$form ni {short full}} { flow::die "ref::plan: unknown form '$form' (short or full)" }
    set ids {}
    set mc {}
    set seeds {}
    set kinds {}
    foreach b $benches {
        lassign $b cmd args bids role
        if {$role eq "info"} continue
        foreach id $bids {
            if {$id ni $ids} { lappend ids $id }
            # the judged MC row of an ID is the first MC bench that measures it (global before mismatch)
            if {$role eq "mc" && ![dict exists $mc $id]} {
                dict set mc $id [mc_n $form $args]
                dict set seeds $id $mc_seed
                dict set kinds $id [dict get {global global+mismatch mismatch mismatch} $args]
            }
        }
    }
    set points {}
    foreach cond [conditions $form] { lappend points [join $cond /] }
    set cases {}
    set ramps {}
    foreach case $tstart_cases {
        lappend cases [lindex $case 0]
        if {[lindex $case 1] eq "ramp"} { lappend ramps [lindex $case 2] }
    }
    set sweeps [dict create \
        REF_TC [list temp [lrange $tc_temps 0 1]] \
        REF_LR [list vdd [lrange $lr_vdd 0 1]] \
        REF_PSRR100 [list vdd $psrr_vdd freq $psrr_freq] \
        REF_TSTART [list cases $cases ramps $ramps from $tstart_from within $tstart_within dip $tstart_dip] \
        REF_VREF [list corners [vref_corners $form] temp [lindex $typical 1] vdd [lindex $typical 2]]]
    return [dict create ids $ids points $points mc $mc mc_seed $seeds mc_kind $kinds sweeps $sweeps]
}
