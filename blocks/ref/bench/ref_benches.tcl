# Benches of the reference, driven from Tcl through ngspice.
# Each bench proc returns measurement records {id cond value unit note}; the checker holds them
# against spec/fuse_reader_spec.tsv. cond is "corner/temperature/VDD" ("-40..125" for a sweep).
#
# Short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32 (and the temperature sweep at those corners and
# supplies), 10 MC samples. Full form: 5 corners x 3 temperatures x 3 supplies, 100 MC samples.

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
}

# sizes: a sizes file other than ref_sizes.spice; netlist: a netlist other than xschem's of ref.sch
# (the extracted netlist for PEX_REF). Either must define .subckt ref VDD VSS VREF PBIAS.
proc ref::setup {{sizes ""} {netlist_override ""}} {
    variable netlist
    variable pins
    variable block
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

proc ref::deck {corner temp vdd control {vddtran ""} {lib ""} {trim ""}} {
    variable here
    variable netlist
    if {$lib eq ""} { set lib [flow::corner_lib $corner] }
    if {$trim eq ""} { set trim [trim_lines [trim_nominal]] }
    set t [flow::read_file [file join $here tb_ref.spice]]
    set t [string map [list @LIB@ $lib @SIZES@ $ref::sizes @NETLIST@ $netlist \
                            @VDD@ $vdd @TEMP@ $temp @VDDTRAN@ $vddtran @TRIM@ $trim] $t]
    return "$t\n.control\n$control\n.endc\n.end\n"
}

# Vref(T) for each (corner, VDD): box TC, plus Vref(27 C) and the curve for plots.
proc ref::bench_tc {form {tag ""}} {
    set recs {}
    set pairs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        if {[list $c $v] ni $pairs} { lappend pairs [list $c $v] }
    }
    foreach cv $pairs {
        lassign $cv c v
        flow::note "  REF_TC: $c VDD=$v, -40..125 C"
        set name tc_${tag}${c}_$v
        set ctl "set wr_singlescale\ndc temp -40 125 5\nwrdata $name.dat v(vref)"
        flow::ngspice $name [deck $c 27 $v $ctl]
        set rows [flow::wrdata [file join $flow::build sim $name $name.dat]]
        set vs {}
        foreach r $rows { lappend vs [lindex $r 1] }
        if {[llength $vs] < 30} { flow::die "REF_TC: sweep $name returned [llength $vs] points" }
        set mx [tcl::mathfunc::max {*}$vs]
        set mn [tcl::mathfunc::min {*}$vs]
        set avg [expr {[tcl::mathop::+ {*}$vs] / double([llength $vs])}]
        set tc [expr {($mx - $mn) / $avg / 165.0 * 1e6}]
        set cname [expr {$tag eq "" ? $c : $tag}]
        lappend recs [list REF_TC $cname/-40..125/$v $tc ppm/C "Vref [format %.4f $mn]..[format %.4f $mx] V"]
        dict set ref::curves $cname/$v $rows
    }
    return $recs
}

# Line regulation: Vref over VDD 1.08..1.32 V at each (corner, T); (max - min) / 0.24 V.
# Also REF_IQ (the reference's own current, a supporting figure: SUB_IQ comes from the read-path bench) and Vref at the condition's own VDD.
proc ref::bench_dc {form} {
    set recs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        flow::note "  REF_LR/REF_IQ/REF_VREF: $c/$t/$v"
        set name dc_${c}_${t}_$v
        set ctl "set wr_singlescale\ndc VDD 1.08 1.32 0.01\nwrdata $name.dat v(vref)\nop\nprint v(vref) i(vdd)"
        set out [flow::ngspice $name [deck $c $t $v $ctl]]
        set rows [flow::wrdata [file join $flow::build sim $name $name.dat]]
        set vs {}
        foreach r $rows { lappend vs [lindex $r 1] }
        set lr [expr {([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]) / 0.24 * 1e3}]
        set s [flow::scalars $out]
        set iq [expr {-[flow::get $s i(vdd)] * 1e6}]
        lappend recs [list REF_LR $c/$t/1.08..1.32 $lr mV/V ""]
        lappend recs [list REF_IQ $c/$t/$v $iq uA "reference alone (its share of SUB_IQ)"]
        dict set ref::vref_op $c/$t/$v [flow::get $s v(vref)]
    }
    return $recs
}

# Vref corner spread at 27 C / 1.20 V against tt.
proc ref::bench_corners {form} {
    set recs {}
    set cs [expr {$form eq "short" ? {tt ss ff} : $flow::corners}]
    set vals {}
    foreach c $cs {
        set name op_${c}
        set out [flow::ngspice $name [deck $c 27 1.20 "op\nprint v(vref)"]]
        dict set vals $c [flow::get [flow::scalars $out] v(vref)]
    }
    set vtt [dict get $vals tt]
    dict for {c v} $vals {
        lappend recs [list REF_VREF $c/27/1.20 [expr {($v / $vtt - 1) * 100}] "% of tt" "Vref = [format %.4f $v] V"]
    }
    return $recs
}

# PSRR at 100 Hz at VDD 1.08 and 1.20 V for each (corner, T) of the form.
proc ref::bench_psrr {form} {
    set recs {}
    set done {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        if {[list $c $t] in $done} continue
        lappend done [list $c $t]
        foreach vs {1.08 1.20} {
            flow::note "  REF_PSRR100: $c/$t/$vs"
            set name psrr_${c}_${t}_$vs
            set ctl "ac dec 20 1 1e6\nmeas ac psrr100 find vdb(vref) at=100"
            set s [flow::scalars [flow::ngspice $name [deck $c $t $vs $ctl]]]
            lappend recs [list REF_PSRR100 $c/$t/$vs [flow::get $s psrr100] dB ""]
        }
    }
    return $recs
}

# Start-up: VDD ramps of 1 us and 1 ms, and a 10 ns step from all-zero nodes (uic). Time from VDD
# crossing 1.08 V (or reaching its final value, if lower) to Vref staying within 1 % of the DC value.
proc ref::bench_tstart {form} {
    set recs {}
    foreach cond [conditions $form] {
        lassign $cond c t v
        set vfinal [dict get $ref::vref_op $c/$t/$v]
        foreach {kind ramp tstop tmax} {ramp1us 1e-6 60e-6 20e-9 ramp1ms 1e-3 1.06e-3 200e-9 zero 10e-9 60e-6 20e-9} {
            flow::note "  REF_TSTART: $c/$t/$v $kind"
            set name ts_${c}_${t}_${v}_$kind
            set pwl "PWL(0 0 $ramp $v)"
            set ctl "set wr_singlescale\ntran 10n $tstop 0 $tmax uic\nwrdata $name.dat v(vdd) v(vref)"
            flow::ngspice $name [deck $c $t $v $ctl $pwl]
            set rows [flow::wrdata [file join $flow::build sim $name $name.dat]]
            set vth [expr {min(1.08, 0.999 * $v)}]
            set t0 ""
            set tlast_bad 0
            foreach r $rows {
                lassign $r tt vd vr
                if {$t0 eq "" && $vd >= $vth} { set t0 $tt }
                if {abs($vr - $vfinal) > 0.01 * $vfinal} { set tlast_bad $tt }
            }
            set vend [lindex $rows end 2]
            if {abs($vend - $vfinal) > 0.01 * $vfinal} {
                lappend recs [list REF_TSTART $c/$t/$v stuck us "$kind: Vref ended at [format %.4f $vend] V, DC value [format %.4f $vfinal] V"]
                continue
            }
            set ts [expr {max(0.0, ($tlast_bad - $t0)) * 1e6}]
            lappend recs [list REF_TSTART $c/$t/$v $ts us $kind]
        }
    }
    return $recs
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

# Vref under fixed-seed MC at tt/27/1.20, mm_ok=1 written on each instance.
# kind global: the kit's global spread (mos_tt_stat) and mismatch together (the REF_VREF row). Each
#   sample is trimmed as a production test would trim it, once, at 27 C / 1.20 V: every TRIM code is
#   tried and the one nearest the tt nominal Vref is kept; the row judges the trimmed Vref. The same
#   samples give the untrimmed spread (nominal code) and the box TC at the chosen code (info records).
# kind mismatch: mismatch alone (mos_tt_mismatch), untrimmed: the part the layout and sizing control.
proc ref::bench_mc {form {kind global} {seed 12}} {
    variable trim_bits
    set n [expr {$form eq "short" ? 10 : 100}]
    flow::note "  REF_VREF: Monte Carlo ($kind), $n samples, seed $seed"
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
        set out [flow::ngspice mc_vref_$kind [deck tt 27 1.20 $ctl "" ".lib cornerMOSlv.lib mos_tt_mismatch"]]
        set ref::netlist $keep
        set vs {}
        foreach {- x} [regexp -all -inline -line {^v\(vref\) = (\S+)} $out] { lappend vs $x }
        if {[llength $vs] != $n} { flow::die "MC returned [llength $vs] of $n samples" }
        lassign [mu_sd $vs] mu sd
        return [list [list REF_VREF $tag/tt/27/1.20/n=$n [expr {$sd / $mu * 100}] % \
                          "mismatch, untrimmed: mu [format %.4f $mu] V, sigma [format %.2f [expr {$sd * 1e3}]] mV"]]
    }
    # global: per sample, every code at 27 C (op), then the box TC at the code nearest the target
    set target [dict get $ref::vref_op tt/27/1.20]
    set vsup 1.20
    set ncode [expr {1 << $trim_bits}]
    set setbits ""
    for {set b 0} {$b < $trim_bits} {incr b} {
        append setbits "    let bit = floor(c / [expr {1 << $b}]) - 2 * floor(c / [expr {2 << $b}])\n"
        append setbits "    let bv = bit * $vsup\n    alter vtrim$b dc = \$&bv\n"
    }
    set ctl "setseed $seed
let k = 0
while k < $n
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
    set out [flow::ngspice mc_vref_$kind [deck tt 27 $vsup $ctl "" [mc_lib] [trim_lines $nominal dc]]]
    set ref::netlist $keep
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
        lappend tcs [expr {($mx - $mn) / $av / 165.0 * 1e6}]
        lappend codes $best
    }
    if {[llength $trimmed] != $n} { flow::die "MC returned [llength $trimmed] of $n samples" }
    set tcu {}
    foreach {- k mx mn av} [regexp -all -inline -line {^mctcu (\S+) (\S+) (\S+) (\S+)} $out] {
        lappend tcu [expr {($mx - $mn) / $av / 165.0 * 1e6}]
    }
    if {[llength $tcu] != $n} { flow::die "MC returned [llength $tcu] of $n untrimmed TC sweeps" }
    set tcusorted [lsort -real $tcu]
    set edge [llength [lsearch -all -regexp $codes "^(0|[expr {$ncode - 1}])\$"]]
    lassign [mu_sd $trimmed] mu sd
    lassign [mu_sd $untrimmed] umu usd
    set ref::mc_samples [list $untrimmed $trimmed]
    set cond $tag/tt/27/1.20/n=$n
    set tcsorted [lsort -real $tcs]
    return [list \
        [list REF_VREF $cond [expr {$sd / $mu * 100}] % \
             "global+mismatch, trimmed at 27 C (codes [tcl::mathfunc::min {*}$codes]..[tcl::mathfunc::max {*}$codes], $edge at the range end): mu [format %.4f $mu] V, sigma [format %.2f [expr {$sd * 1e3}]] mV; target [format %.4f $target] V"] \
        [list REF_VREF_UNTRIMMED $cond [expr {$usd / $umu * 100}] % \
             "info: the same samples at the nominal code $nominal: mu [format %.4f $umu] V, sigma [format %.2f [expr {$usd * 1e3}]] mV"] \
        [list REF_TC_TRIMMED $cond [lindex $tcsorted end] ppm/C \
             "info: box TC -40..125 C of each trimmed sample at 1.20 V, worst; median [format %.1f [lindex $tcsorted [expr {$n / 2}]]]"] \
        [list REF_TC_UNTRIMMED $cond [lindex $tcusorted end] ppm/C \
             "info: the same samples at the nominal code, worst; median [format %.1f [lindex $tcusorted [expr {$n / 2}]]]"]]
}

# Nutmeg lines of the MC bench: set the trim bits to code `best`, sweep T, echo "<label> max min mean".
proc ref::tc_at_best {setbits label} {
    set t "[string map {"floor(c /" "floor(best /"} $setbits]  dc temp -40 125 5\n"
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

# REF_HAND: hand prediction against simulation of the as-built sizes, and the TC of the pure hand sizing.
proc ref::bench_hand {} {
    set sizes [flow::read_file $ref::sizes]
    if {![regexp {predicted_vref=(\S+)} $sizes -> vhand]} { flow::die "ref_sizes.spice has no predicted_vref" }
    set vsim [dict get $ref::vref_op tt/27/1.20]
    set recs [list [list REF_HAND tt/27/1.20 [expr {($vhand / $vsim - 1) * 100}] "% error" \
                        "hand [format %.4f $vhand] V, simulated [format %.4f $vsim] V"]]
    set hand [file join $flow::build hand ref_sizes_hand.spice]
    if {![file exists $hand]} { flow::die "no $hand: run the hand analysis first (make hand)" }
    set keep $ref::sizes
    set ref::sizes $hand
    foreach r [bench_tc short hand] {
        if {[string match hand/*/1.20 [lindex $r 1]]} {
            lappend recs [list REF_HAND [lindex $r 1] [lindex $r 2] ppm/C "TC of the hand sizing"]
        }
    }
    set ref::sizes $keep
    return $recs
}

namespace eval ref {
    variable curves {}
    variable vref_op {}
    variable mc_samples {}
}

# Curves (Vref over T per corner/VDD) and MC samples as TSV, for flow/plot_ref.py.
proc ref::dump {dir} {
    file mkdir $dir
    dict for {cv rows} $ref::curves {
        set lines {}
        foreach r $rows { lappend lines [join $r \t] }
        flow::write_file [file join $dir tc_[string map {/ _} $cv].tsv] "[join $lines \n]\n"
    }
    if {[llength $ref::mc_samples]} {
        set lines {}
        foreach u [lindex $ref::mc_samples 0] t [lindex $ref::mc_samples 1] { lappend lines "$u\t$t" }
        flow::write_file [file join $dir mc_vref.tsv] "# untrimmed (nominal code)\ttrimmed at 27 C\n[join $lines \n]\n"
    }
}

proc ref::wants {only id} {
    return [expr {[llength $only] == 0 || $id in $only}]
}

# All benches of the block, in dependency order (start-up and REF_HAND need the DC values).
# only: spec IDs to measure (empty: all); benches that feed none of them are skipped.
proc ref::run_all {form {only {}}} {
    set recs [bench_dc $form]
    if {[wants $only REF_TC]} { lappend recs {*}[bench_tc $form] }
    if {[wants $only REF_VREF]} { lappend recs {*}[bench_corners $form] }
    if {[wants $only REF_PSRR100]} { lappend recs {*}[bench_psrr $form] }
    if {[wants $only REF_TSTART]} { lappend recs {*}[bench_tstart $form] }
    if {[wants $only REF_VREF]} { lappend recs {*}[bench_mc $form global] {*}[bench_mc $form mismatch] }
    if {[wants $only REF_HAND]} { lappend recs {*}[bench_hand] }
    return $recs
}
