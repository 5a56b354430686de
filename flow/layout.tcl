# Layout flow of the reference: netlist for LVS, GDS generation, DRC, LVS, PEX, planted layout bugs.
#   tclsh flow/layout.tcl cdl                 numeric CDL of ref.sch -> build/lvs/ref.cdl
#   tclsh flow/layout.tcl gds ?-out P?        KLayout generator -> build/gds/ref.gds
#   tclsh flow/layout.tcl drc ?-gds P? ?-dir D?     kit DRC, full deck with the antenna rules, without density; the .lyrdb read strictly
#   tclsh flow/layout.tcl lvs ?-gds P? ?-dir D? ?-cdl C?   kit LVS (deep), the lvsdb checker and the interface
#   tclsh flow/layout.tcl drc|lvs -read ?-dir D?    read the report of an earlier run in D again
#   tclsh flow/layout.tcl pex                 klayout-pex 2.5D RC, benches on the schematic and extracted netlists
#   tclsh flow/layout.tcl equiv ?NAME ...?    equivalence cases: KLU against the default solver on the extracted netlist
#   tclsh flow/layout.tcl test ?-clean-from DIR?   clean layout, planted layout bugs and gate cases, side by side
#                                             (-clean-from: the clean layout and its reports from DIR, the build
#                                             folder of lay::records in the same run, instead of made again)
#   tclsh flow/layout.tcl case FILE ?-dir D? ?-gds P? ?-cdl C? ?-net N?   one planted layout bug (tests/cases/layout/)
#   tclsh flow/layout.tcl gate NAME ?-dir D? ?-from CLEANDIR?    one gate case (lay::gate_cases)
#   tclsh flow/layout.tcl records ?-pex?      LAY_DRC, LAY_LVS (and PEX_REF) records, tab-separated
# Global options: -sch FILE, -sizes FILE (defaults blocks/ref/ref.sch, blocks/ref/ref_sizes.spice).
# Library use: source this file, then lay::records ?1? ?SCHEMATIC? returns {ID cond value unit note} records
# (SCHEMATIC: the PEX's schematic side from the caller, see lay::pex); lay::equiv_cases, lay::equiv NAME RECS.
# Every output goes under build/. Exit status: 0 clean, 1 check failed, 2 flow error.

# (common.tcl only if not loaded yet: sourcing it again would reset flow::fault and flow::kit)
if {![namespace exists ::flow] || [info procs ::flow::netlist] eq ""} {
    source [file join [file dirname [info script]] common.tcl]
}
source [file join [file dirname [info script]] spec.tcl]

# KLayout keeps its settings and macros in KLAYOUT_HOME (default ~/.klayout): one under the build
# folder, so that a run neither reads the user's macros nor writes into HOME
if {![info exists ::env(KLAYOUT_HOME)] || $::env(KLAYOUT_HOME) eq ""} {
    set ::env(KLAYOUT_HOME) [file join $flow::build home_klayout]
}

namespace eval lay {
    variable root $flow::root
    variable build $flow::build
    variable sch [file join $flow::root blocks ref ref.sch]
    variable sizes [file join $flow::root blocks ref ref_sizes.spice]
    variable gen [file join $flow::root blocks ref layout gen.py]
    variable checker [file join $flow::root blocks ref layout lvs_check.py]
    variable pexpost [file join $flow::root blocks ref layout pex_post.py]
    variable faults_dir [file join $flow::root tests cases layout]
    # this file, for the sub-processes of lay::test
    variable me [file normalize [info script]]
    # every block of the read path (a cell that lives inside another block, such as latch_bit, is laid
    # out with it), and those with a layout generator today; the others report LAY_DRC/LAY_LVS "none"
    variable blocks {ref bias fmux fsense latch top}
    variable laid_out {ref}
    # PEX_REF: Vref on the extracted netlist within this many mV of the schematic at tt/27/1.20
    variable pex_vref_mv 2.0
    # the extraction has one (typical) RC corner; the re-simulation runs it at every short-form MOS point
    variable pex_extraction typ
    # netlist options of the benches on the extracted netlist, by analysis (ref::setup): KLU, the
    # sparse solver for circuit matrices, on the start-up transients (about 5x faster on this RC network;
    # the schematic decks keep the default solver, KLU gains nothing on their few nodes). Not yet on the
    # dc and ac decks: there KLU's first Newton step of the operating point reports a singular matrix
    # that gmin stepping then recovers from (those decks ran through a stricter reader of the output
    # then; since all go through flow::run_parallel, KLU there needs only its own equivalence case, not
    # written yet). Not with noopiter either, which
    # avoids that warning: it moves the start-up times of the .ic cases (ss/-40/1.08 allhigh 7.9 ->
    # 18.8 us). lay::equiv holds these options against the default solver.
    variable pex_deck_options {tran {.option klu}}
    # DRC is the kit's full deck (extra rules on) with its antenna rules (--antenna), without density
    # (a finished tile's check). A report that does not list every rule below stops the reader (exit 2):
    # a run without the antenna rules, or without the main deck, never reads as clean. The antenna
    # rules as the kit's antenna deck names them (Ant.b/e per metal, Ant.d/f per via); Act.b and M1.c1
    # stand for the main deck.
    variable drc_required {}
    foreach r {a c g h i} { lappend drc_required Ant.$r }
    foreach m {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} { lappend drc_required Ant.b_$m Ant.e_$m }
    foreach v {Via1 Via2 Via3 Via4 TopVia1 TopVia2} { lappend drc_required Ant.d_$v Ant.f_$v }
    lappend drc_required Act.b M1.c1
}

proc lay::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}

proc lay::kit {} {
    set kit [flow::require_kit]
    foreach need {libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py} {
        if {![file exists [file join $kit $need]]} { flow::die "kit incomplete: no $kit/$need" }
    }
    if {[auto_execok klayout] eq ""} { flow::die "klayout is not on PATH" }
    return $kit
}

# Run a command; returns {exit-code output} (stdout and stderr together, as exec gives them). The run goes through flow::run_jobs, so that in a queued run (the test
# command's job queue) it waits in the queue with every other run. Outside a queue its progress line
# is left out (one run; a gate's output is read by its first line). A command that cannot be started
# at all gives exit -1 and exec's message, as before.
proc lay::run {args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        set status [catch {exec {*}$args 2>@1} out opts]
        set code 0
        if {$status} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
        }
        return [list $code $out]
    }
    # the run's name in the queue's time table: the script it runs (run_drc.py, gen.py ...), else the tool
    set name [file tail [lindex $args 0]]
    foreach a [lrange $args 1 end] { if {[string match *.py $a]} { set name [file tail $a]; break } }
    if {[info coroutine] ne ""} {
        set res [flow::run_jobs lay [list [list $name $args]]]
    } else {
        set verbose $flow::verbose
        set flow::verbose 0
        try {
            set res [flow::run_jobs lay [list [list $name $args]]]
        } finally {
            set flow::verbose $verbose
        }
    }
    lassign [dict get $res $name] code out
    # exec's result: a clean run's output without its last newline; a failed one's with Tcl's message
    # after it (the signal's name is not known here: "child killed")
    if {$code == 0} {
        if {[string index $out end] eq "\n"} { set out [string range $out 0 end-1] }
    } elseif {$code > 0} {
        append out "child process exited abnormally"
    } else {
        append out "child killed"
    }
    return [list $code $out]
}

# xschem's LVS netlist of ref.sch (M/C lines, parameter names), as xschem writes it.
proc lay::xschem_lvs {} {
    variable sch
    variable build
    set kit [kit]
    set out [flow::mkdir $build netlist lvs]
    set target [file join $out ref.spice]
    file delete -force $target
    set rc [file join $kit libs.tech xschem xschemrc]
    # the limit only stops a hung xschem (a netlist takes under a second)
    lassign [run timeout 120 env HOME=[flow::xschem_home] xschem -n -s -q -x --rcfile $rc -o $out --tcl {set lvs_netlist 1; set undo_type memory} $sch] code msg
    if {$code == 124} { flow::die "xschem hung on $sch: stopped after 120 s" }
    if {$code != 0 || ![file exists $target]} {
        flow::die "xschem could not netlist $sch for LVS (exit $code; 10 means an unconnected pin)\n$msg"
    }
    set text [flow::read_file $target]
    # older xschem comments the top .subckt out; accept both
    regsub -line {^\*\*\.subckt } $text {.subckt } text
    regsub -line {^\*\*\.ends} $text {.ends} text
    if {![regexp -line {^\.subckt ref } $text]} { flow::die "xschem LVS netlist has no '.subckt ref'" }
    flow::write_file $target $text
    return $target
}

# .param name=value lines of the sizes file -> dict name -> number (SI)
proc lay::read_params {path} {
    set d {}
    foreach line [split [flow::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> k v]} {
            dict set d [string tolower $k] [flow::si_number $v]
        }
    }
    if {![dict size $d]} { flow::die "no .param lines in $path" }
    return $d
}

# Evaluate a netlist parameter expression ('mp_mir_w', 'mn7_w*2', 3) with the sizes.
proc lay::evalp {expr params} {
    set e [string trim $expr "'\"{} "]
    set n [flow::si_number $e]
    if {$n ne ""} { return $n }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_]\w*} $e]]
    foreach name $names {
        set k [string tolower $name]
        if {![dict exists $params $k]} { flow::die "netlist parameter '$name' is not in the sizes file" }
        regsub -all "\\m$name\\M" $e "([dict get $params $k])" e
    }
    return [expr $e]
}

proc lay::fmt_len {v} {
    # metres -> "N.NNNNu", on the 5 nm grid
    set nm [expr {round($v * 1e9)}]
    return [format %.4fu [expr {$nm / 1000.0}]]
}

# Numeric CDL for LVS: xschem's netlist with the sizes substituted. Returns its path.
proc lay::cdl {} {
    variable sizes
    variable build
    set src [xschem_lvs]
    set params [read_params $sizes]
    set out {}
    foreach line [split [flow::read_file $src] \n] {
        set t [string trim $line]
        if {[regexp {^[MmCc]} $t]} {
            set words [regexp -all -inline {\S+} $t]
            set head {}
            set kv {}
            foreach w $words {
                if {[regexp {^(\w+)=(.*)$} $w -> k v]} { lappend kv [string tolower $k] $v } else { lappend head $w }
            }
            set parts $head
            foreach {k v} $kv {
                set n [evalp $v $params]
                if {$k in {w l}} { set n [fmt_len $n] } elseif {$k in {m ng}} { set n [expr {int(round($n))}] }
                lappend parts "$k=$n"
            }
            lappend out [join $parts " "]
        } elseif {[regexp {^\*\.PININFO} $t] || $t eq ".end"} {
            continue
        } else {
            lappend out $line
        }
    }
    set path [file join $build lvs ref.cdl]
    flow::write_file $path "[join $out \n]\n"
    return $path
}

proc lay::opt {argv name default} {
    set i [lsearch -exact $argv $name]
    if {$i < 0} { return $default }
    return [lindex $argv [expr {$i + 1}]]
}

# The block's interface: its symbol's pin names in the order a parent's netlist line lists them
# (xschem: the order of the pins in the .sym file, or sim_pinnumber where the symbol sets it).
proc lay::symbol_pins {{sym ""}} {
    variable sch
    if {$sym eq ""} { set sym [file rootname $sch].sym }
    if {![file exists $sym]} { flow::die "no symbol $sym (the block's interface)" }
    set pins {}
    set k 0
    foreach line [split [flow::read_file $sym] \n] {
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line -> attrs]} continue
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> name]} { flow::die "$sym: a pin without a name: $line" }
        set num $k
        regexp {(?:^|\s)sim_pinnumber=(\d+)} $attrs -> num
        lappend pins [list $num $k $name]
        incr k
    }
    if {![llength $pins]} { flow::die "$sym has no pins" }
    return [lmap p [lsort -integer -index 0 [lsort -integer -index 1 $pins]] { lindex $p 2 }]
}

# Generate a GDS: the generator gen (default the project's gen.py; a test passes a patched copy)
# on the netlist net (default xschem's LVS netlist of the schematic; a test passes an edited copy).
proc lay::gds {{out ""} {generator ""} {net ""}} {
    variable build
    variable sizes
    variable gen
    set kit [kit]
    if {$out eq ""} { set out [file join $build gds ref.gds] }
    if {$generator eq ""} { set generator $gen }
    if {$net eq ""} { set net [xschem_lvs] }
    set ::env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
    set ::env(PYTHONPYCACHEPREFIX) [file join $build pycache]
    file delete -force $out
    # the kit's PCell library, as KLayout loads it, writes each preprocessed module to
    # <temp folder>/<module>_pre.py and deletes it again: generator runs side by side (the layout test's
    # copies) sharing /tmp take each other's file away ("No such file ... bondpad_code_pre.py", the
    # library not loaded). Each run gets a temp folder of its own, beside its output.
    set tmp [file join [file dirname [file normalize $out]] klayout_tmp]
    file delete -force $tmp
    file mkdir $tmp
    lassign [run env TMPDIR=$tmp klayout -zz -r $generator -rd netlist=$net -rd sizes=$sizes -rd out=$out] code msg
    file delete -force $tmp
    if {$code != 0 || ![file exists $out]} { flow::die "layout generator $generator failed (exit $code)\n$msg" }
    flow::note [string trim $msg]
    return $out
}

# DRC, the kit's full deck with its antenna rules, without density, on gds (top cell cell) in dir.
# Returns {violations summary}; stops (exit 2) when the run or its report cannot be read in full, or
# the report lacks a rule of lay::drc_required: never a zero then.
proc lay::drc {gds dir {cell ref}} {
    set kit [kit]
    if {![file exists $gds]} { flow::die "DRC: no layout $gds" }
    file delete -force $dir
    file mkdir $dir
    lassign [run [python] [file join $kit libs.tech klayout tech drc run_drc.py] --path=$gds --run_dir=$dir \
                 --topcell=$cell --antenna --no_density] code msg
    flow::write_file [file join $dir run_drc.out] $msg
    # run_drc.py exits 0 when clean and 1 on violations; anything else is a crash
    if {$code ni {0 1}} { flow::die "DRC run failed on $gds (exit $code)\n[string range $msg end-2000 end]" }
    set dbs [glob -nocomplain -directory $dir *.lyrdb]
    if {![llength $dbs]} { flow::die "DRC wrote no .lyrdb in $dir (exit $code)\n[string range $msg end-2000 end]" }
    return [drc_read $dbs $cell]
}

# Read DRC reports strictly (drc_check.py): {violations summary}; a missing, cut short or garbled
# report, one of another cell, or a report without rules stops with its reason (exit 2).
proc lay::drc_read {dbs cell} {
    variable drc_required
    set dir [file dirname [lindex $dbs 0]]
    lassign [run python3 [file join $flow::root blocks ref layout drc_check.py] {*}$dbs --cell $cell \
                 --require [join $drc_required ,]] code out
    if {$code != 0 || ![regexp -line {^TOTAL (\d+)$} $out -> total] || ![regexp -line {^RULES (\d+)$} $out -> nrules]} {
        flow::die "DRC report not read (exit $code): [string trim $out]"
    }
    flow::write_file [file join $dir summary.txt] "$out\n"
    return [list $total $out]
}

# LVS: returns {match(0/1) report}. cdl: the schematic netlist (default the numeric CDL of the
# schematic), compared as it is: nothing is added to it (the dummies are drawn in the schematic; the
# generator's record of what it drew never completes the schematic side). The verdict needs the
# layout match and the interface match (lvs_check.py --ports, the symbol's pins).
proc lay::lvs {gds dir {cdl ""} {cell ref}} {
    set kit [kit]
    if {![file exists $gds]} { flow::die "LVS: no layout $gds" }
    if {$cdl eq ""} { set cdl [cdl] }
    file delete -force $dir
    file mkdir $dir
    # a copy of the schematic netlist beside the run's reports (the checker and the PEX read it there)
    set net [file join $dir ${cell}_lvs.cdl]
    file copy -force $cdl $net
    set py [python]
    lassign [run $py [file join $kit libs.tech klayout tech lvs run_lvs.py] --layout=$gds --netlist=$net \
                 --run_dir=$dir --topcell=$cell --run_mode=deep] code msg
    flow::write_file [file join $dir run_lvs.out] $msg
    return [lvs_read $dir $net $cell]
}

# The first (most telling) reason of an lvs_check.py report: its first indented line.
proc lay::lvs_first_reason {rep} {
    foreach l [split $rep \n] { if {[string match "  *" $l]} { return [string trim $l] } }
    return ""
}

# Judge an LVS run folder (lvs_check.py on its .lvsdb, the schematic netlist net, the run log and
# the block symbol's pins in order): {match(0/1) report}. No database, or one that cannot be read in full, stops
# with its reason (exit 2).
proc lay::lvs_read {dir net cell} {
    variable checker
    set dbs [glob -nocomplain -directory $dir *.lvsdb]
    if {![llength $dbs]} {
        set log [file join $dir run_lvs.out]
        flow::die "LVS wrote no .lvsdb in $dir[expr {[file exists $log] ? "\n[string range [flow::read_file $log] end-2000 end]" : ""}]"
    }
    if {[llength $dbs] > 1} { flow::die "more than one .lvsdb in $dir: [lmap d $dbs {file tail $d}]" }
    set args [list --cell $cell --cdl $net --ports [join [symbol_pins] ,]]
    set log [file join $dir run_lvs.out]
    if {[file exists $log]} { lappend args --log $log }
    lassign [run [python] $checker [lindex $dbs 0] {*}$args] c3 rep
    flow::write_file [file join $dir check.txt] $rep
    if {$c3 ni {0 1}} { flow::die "LVS database not read (exit $c3): [string trim $rep]" }
    return [list [expr {$c3 == 0}] $rep]
}

# ---------------------------------------------------------------------------------------------
# Parasitic extraction: klayout-pex 2.5D RC in its own venv (make pex-setup), then the benches.
proc lay::kpex_exe {} {
    set exe [file join $flow::pex_venv bin kpex]
    if {![file executable $exe]} { flow::die "klayout-pex is not installed: run 'make pex-setup' (venv $flow::pex_venv)" }
    return $exe
}

# spec rows of the given ids, read by the checker's reader: list of {id applies op limit}
proc lay::spec_rows {ids} {
    if {[catch {spec::read} rows]} { flow::die $rows }
    return [lmap s $rows {
        if {[dict get $s id] ni $ids} continue
        list [dict get $s id] [dict get $s applies] [dict get $s op] [dict get $s limit]
    }]
}

# the checker's rule (flow/spec.tcl), for the records re-measured on the extracted netlist
proc lay::judge {op limit value} {
    return [expr {[spec::judge $op $limit $value] eq "PASS"}]
}

# The extracted netlist of a klayout-pex run folder: exactly one reduced netlist of cell, holding
# its subcircuit, at least one MOS and at least one parasitic R or C. Anything less (kpex wrote
# nothing, an empty file, a netlist of another cell or without devices) stops with its reason.
proc lay::kpex_result {run cell} {
    set raw [glob -nocomplain [file join $run * ${cell}_k25d_pex_netlist_reduced.spice]]
    if {![llength $raw]} { flow::die "klayout-pex wrote no extracted netlist (${cell}_k25d_pex_netlist_reduced.spice) under $run" }
    if {[llength $raw] > 1} { flow::die "klayout-pex wrote more than one extracted netlist under $run: $raw" }
    set raw [lindex $raw 0]
    # continuation lines joined: a device's model may sit on a '+' line
    set text [string map [list "\n+" " "] [flow::read_file $raw]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} { flow::die "the extracted netlist $raw has no '.subckt $cell' (empty or cut short)" }
    if {![regexp -nocase -line {^\.ends} $text]} { flow::die "the extracted netlist $raw has no '.ends' (cut short)" }
    set nmos [llength [regexp -all -nocase -line -inline {^X\S*\s.*\ssg13_(lv|hv)_(n|p)mos\s} $text]]
    set nrc [llength [regexp -all -nocase -line -inline {^[RC]\S*\s} $text]]
    if {!$nmos || !$nrc} { flow::die "the extracted netlist $raw holds $nmos MOS and $nrc parasitic R/C: an empty extraction" }
    return $raw
}

# Extract build/gds/ref.gds -> build/pex/ref_pex.spice; returns its path.
proc lay::extract {gds} {
    variable build
    variable pexpost
    variable checker
    set kit [kit]
    set exe [kpex_exe]
    set dir [file join $build pex]
    file mkdir $dir
    # schematic for kpex: the LVS netlist (dummies drawn in the schematic), m and fingers expanded
    set lvsdir [file join $dir lvs]
    lassign [lvs $gds $lvsdir] ok rep
    if {!$ok} { flow::die "LVS does not match; extraction would be meaningless\n$rep" }
    set sch [file join $dir ref_pex_sch.cdl]
    lassign [run python3 $pexpost sch [file join $lvsdir ref_lvs.cdl] [file rootname $gds].json $sch] c msg
    if {$c} { flow::die "pex_post.py sch failed\n$msg" }
    set run [file join $dir run]
    file delete -force $run
    set ::env(PDK) ihp-sg13g2
    set t0 [clock milliseconds]
    # TICER reduction: nodes with a time constant under tau are eliminated (error only far above
    # 1/tau = 100 GHz); keeps the transient benches tractable on the RC network
    set tau 10p
    lassign [run $exe extract --pdk ihp_sg13g2 --gds $gds --schematic $sch --cell ref --2.5D --mode RC \
                 --blackbox true --threads 2 --reduce ticer --reduce-tau $tau --out-dir $run] c msg
    flow::write_file [file join $dir kpex.out] $msg
    if {$c} { flow::die "kpex failed (exit $c), see [file join $dir kpex.out]\n[string range $msg end-1500 end]" }
    set raw [kpex_result $run ref]
    flow::note "  kpex: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    # kpex's own LVS (no device combination) must match too, or its net names are not the schematic's
    set db [glob -nocomplain [file join $run * ref.lvsdb.gz]]
    if {[llength $db]} {
        set plain [file join $dir kpex_lvs.lvsdb]
        exec gzip -dc [lindex $db 0] > $plain
        lassign [run [python] $checker $plain --cell ref] c rep
        flow::write_file [file join $dir kpex_lvs.txt] $rep
        if {$c} { flow::die "klayout-pex's LVS does not match:\n$rep" }
        # the schematic's names for the layout's anonymous nets: the benches set internal nets
        # (d, s, k ...) by name in their start states
        set names [file join $dir kpex_names.txt]
        lassign [run [python] [file join $flow::root blocks ref layout lvs_names.py] $plain] c nm
        if {$c} { flow::die "lvs_names.py failed on $plain:\n$nm" }
        flow::write_file $names "$nm\n"
        set namearg [list --names $names]
    } else {
        flow::die "klayout-pex wrote no LVS database under $run: the extracted nets cannot be named"
    }
    set out [file join $dir ref_pex.spice]
    # the pins in the order of the block's symbol, the order every bench and parent instantiates it in
    lassign [run python3 $pexpost net $raw $out {*}$namearg {*}[symbol_pins]] c msg
    if {$c} { flow::die "pex_post.py net failed\n$msg" }
    flow::note "  $msg"
    return $out
}

# Benches on the schematic and on the extracted netlist; returns the PEX_REF record and a report.
# schematic: the schematic side from the caller instead of simulating it here, a dict {recs LIST vref
# NUMBER}: the reference's short-form records of the same run (ref::run_all short, with the sizes and
# schematic this flow uses; its Monte Carlo rows are not re-run here and are left aside) and Vref at
# tt/27/1.20 (ref::vref_op). Without it both sides run here. The records are paired by (id, cond):
# an extracted record without its schematic partner, or a schematic corner record without its
# extracted one, stops the run with its name.
# schematic may also be {await CMD}: CMD (a command prefix) gives that dict, or {} for "simulate it
# here", when the extracted side has run (a task of the job queue waits there for the reference's
# task, instead of before its layout, DRC, LVS and extraction).
proc lay::pex {{gds ""} {schematic {}}} {
    variable build
    variable sch
    variable sizes
    variable pex_deck_options
    if {$gds eq ""} { set gds [file join $build gds ref.gds] }
    if {![file exists $gds]} { flow::die "no layout $gds (run: make gds)" }
    set later ""
    if {[llength $schematic] == 2 && [lindex $schematic 0] eq "await"} {
        set later [lindex $schematic 1]
        set schematic {}
    }
    if {[llength $schematic]} {
        if {[catch {dict size $schematic}] || ![dict exists $schematic recs] || ![dict exists $schematic vref]} {
            flow::die "lay::pex: the schematic side must be a dict {recs LIST vref NUMBER}, not '[string range $schematic 0 200]'"
        }
        if {![string is double -strict [dict get $schematic vref]]} {
            flow::die "lay::pex: the schematic side's Vref at tt/27/1.20 is '[dict get $schematic vref]', not a number"
        }
    }
    set net [extract $gds]
    # (sourcing the benches sources common.tcl again, which clears the kit path: require it again;
    # ref::setup below re-points the benches' sizes, netlist and deck options, so restore them after)
    set saved [bench_state]
    flow::require_kit
    set ids {REF_TC REF_LR REF_PSRR100 REF_TSTART}
    set res {}
    set kinds [expr {$later ne "" ? {layout schematic} : {schematic layout}}]
    if {[llength $schematic]} {
        dict set res schematic recs [dict get $schematic recs]
        dict set res schematic vref [dict get $schematic vref]
        set kinds {layout}
    }
    set keep $flow::build
    foreach kind $kinds {
        if {$kind eq "schematic" && $later ne ""} {
            # the schematic side from the caller, now that the extracted side has run
            set got [{*}$later]
            if {[llength $got]} {
                if {[catch {dict size $got}] || ![dict exists $got recs] || ![dict exists $got vref] || ![string is double -strict [dict get $got vref]]} {
                    flow::die "lay::pex: the schematic side must be a dict {recs LIST vref NUMBER}, not '[string range $got 0 200]'"
                }
                dict set res schematic recs [dict get $got recs]
                dict set res schematic vref [dict get $got vref]
                continue
            }
        }
        # own netlist and simulation folders, so a concurrent checker run is not disturbed
        set flow::build [file join $keep pex [string range $kind 0 2]]
        if {$kind eq "schematic"} {
            # the schematic decks as the checker runs them (no deck options)
            set src [flow::netlist $sch]
            set opts ""
        } else {
            set src $net
            set opts $pex_deck_options
        }
        set ref::vref_op {}
        ref::setup $sizes $src $opts
        flow::note "PEX: benches on the $kind netlist ($src)[expr {[dict size $opts] ? ", deck options: [join [lmap {k v} $opts {string cat "$k $v"}] {; }]" : ""}]"
        # corner benches only (with_mc 0): the MC rows of REF_TC are not re-run on the extracted netlist
        dict set res $kind recs [ref::run_all short $ids 0]
        dict set res $kind vref [dict get $ref::vref_op tt/27/1.20]
    }
    set flow::build $keep
    bench_state $saved
    set spec [spec_rows $ids]
    set lines {}
    set bad {}
    set pairs [pex_pairs [dict get $res schematic recs] [dict get $res layout recs] $ids]
    foreach pair $pairs {
        lassign $pair r k
        lassign $r id cond value unit note
        set sv [lindex $k 2]
        set verdict PASS
        foreach s $spec {
            lassign $s sid applies op limit
            if {$sid eq $id && [string match $applies $cond] && ![judge $op $limit $value]} {
                set verdict FAIL
                lappend bad "$id $cond = [flow::fmt $value] $unit (limit $op $limit)"
            }
        }
        lappend lines [format "  %-12s %-22s schematic %10s  layout %10s %-6s %-5s %s" $id $cond [flow::fmt $sv] [flow::fmt $value] $unit $verdict [lindex $k 4]]
    }
    set vs [dict get $res schematic vref]
    set vl [dict get $res layout vref]
    set dmv [expr {($vl - $vs) * 1e3}]
    variable pex_vref_mv
    if {!(abs($dmv) <= $pex_vref_mv)} { lappend bad "Vref moved [format %.3f $dmv] mV (limit $pex_vref_mv mV)" }
    set value [expr {[llength $bad] ? "fail" : "pass"}]
    set note [format "Vref tt/27/1.20 schematic %.5f V, layout %.5f V (%+.3f mV)" $vs $vl $dmv]
    if {[llength $bad]} { append note "; failing: [join $bad {; }]" } else { append note "; REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist" }
    set rec [list PEX_REF tt/27/1.20 $value "" $note]
    set report "PEX (klayout-pex 2.5D RC): $net\n[join $lines \n]\n  Vref tt/27/1.20: [format {schematic %.5f V, layout %.5f V, delta %+.3f mV (limit %s mV)} $vs $vl $dmv $pex_vref_mv]\nPEX_REF $value"
    flow::write_file [file join $build pex report.txt] "$report\n"
    flow::write_file [file join $build pex records.tsv] "[join $rec \t]\n"
    return [list $rec $report]
}

# Pair the extracted records (lrecs) with the schematic ones (srecs) by (id, cond), for the ids given;
# returns {extracted-record schematic-record} pairs in the order of lrecs. Every extracted record
# needs its schematic partner, every schematic record its extracted one, except the Monte Carlo rows
# (cond mc/...: lay::pex runs the corner benches alone); a record twice on one side is an error too.
# Each of these stops the run with the record's name: never a silent skip.
proc lay::pex_pairs {srecs lrecs ids} {
    set sk {}
    foreach k $srecs {
        lassign $k id cond value
        if {$id ni $ids} continue
        set key [list $id $cond]
        if {[dict exists $sk $key] && [lindex [dict get $sk $key] 2] ne $value} {
            flow::die "PEX: two schematic records $id $cond ([lindex [dict get $sk $key] 2] and $value)"
        }
        dict set sk $key $k
    }
    set seen {}
    set pairs {}
    foreach r $lrecs {
        lassign $r id cond
        if {$id ni $ids} continue
        set key [list $id $cond]
        if {[dict exists $seen $key]} { flow::die "PEX: two records $id $cond on the extracted netlist" }
        dict set seen $key 1
        if {![dict exists $sk $key]} {
            set have [lmap k [dict keys $sk] { expr {[lindex $k 0] eq $id ? [lindex $k 1] : [continue]} }]
            flow::die "PEX: the extracted netlist's record $id $cond has no schematic partner (schematic $id records: [expr {[llength $have] ? [join $have {, }] : {none}}])"
        }
        lappend pairs [list $r [dict get $sk $key]]
    }
    foreach key [dict keys $sk] {
        if {[string match mc/* [lindex $key 1]]} continue
        if {![dict exists $seen $key]} { flow::die "PEX: the schematic record [join $key { }] has no partner on the extracted netlist" }
    }
    return $pairs
}

# The reference benches' settings that lay::pex and lay::equiv change (sizes, netlist, deck options,
# the operating points), sourcing the benches first if needed: with no argument returns them, with
# one puts them back.
proc lay::bench_state {{state ""}} {
    if {[info procs ::ref::run_all] eq ""} {
        uplevel #0 [list source [file join $flow::root blocks ref bench ref_benches.tcl]]
    }
    set names {sizes netlist deck_options vref_op}
    if {$state eq ""} {
        return [lmap n $names { expr {[info exists ::ref::$n] ? [list 1 [set ::ref::$n]] : [list 0 {}]} }]
    }
    foreach n $names s $state {
        lassign $s there v
        # a value that was never set: sizes and netlist stay as the last setup left them (as before),
        # the deck options go back to none
        if {$there} { set ::ref::$n $v } elseif {$n eq "deck_options"} { set ::ref::deck_options "" }
    }
}

# Equivalence cases (the test command runs them): the benches on the extracted netlist run with KLU
# (pex_deck_options); each case simulates one figure at one point with the default solver (old) and
# with KLU (new) and holds them within tol (kind rel: |old - new| <= tol * |old|; abs: <= tol).
proc lay::equiv_cases {} {
    # 1e-3 relative: both solvers solve the same equations to the same Newton and time-step
    # tolerances (ngspice's defaults, reltol 1e-3); what may differ is rounding and so the time steps
    # a transient takes, which moves a start-up time (interpolated between samples) far less than
    # 1e-3 of its 15-20 us. A solver option that changed the start-up beyond that changes what the
    # PEX judges: noopiter, tried with KLU, moved tt/27/1.20 allhigh from 14.92 to 15.85 us (6 %).
    # zero: the transient from all nodes at 0 V (uic); allhigh: the .ic path (every loop node at VDD).
    return [list \
        [dict create name pex_klu_tstart_zero id REF_TSTART cond tt/27/1.20/zero unit us tol 1e-3 kind rel \
             what "PEX: KLU against the default solver on the extracted netlist, start-up from all nodes at 0 V"] \
        [dict create name pex_klu_tstart_allhigh id REF_TSTART cond tt/27/1.20/allhigh unit us tol 1e-3 kind rel \
             what "PEX: KLU against the default solver on the extracted netlist, start-up from every loop node at VDD (.ic)"]]
}

# One equivalence case of lay::equiv_cases on the extracted netlist of this run ($build/pex/ref_pex.spice,
# the PEX's; extracted here from the run's layout when the PEX has not left one): the case's figure
# with the default solver (old) and with pex_deck_options (new), the benches' own decks and measures,
# each method in a run group of its own (pex_equiv_default, pex_equiv_klu; never lay::pex's folders).
# recs: the run's records, not read (both figures are simulated here). Returns {old NUMBER new NUMBER}.
proc lay::equiv {name recs} {
    variable build
    variable sizes
    variable pex_deck_options
    set case ""
    foreach c [equiv_cases] { if {[dict get $c name] eq $name} { set case $c } }
    if {$case eq ""} { flow::die "no equivalence case '$name' (cases: [lmap c [equiv_cases] {dict get $c name}])" }
    set net [file join $build pex ref_pex.spice]
    if {![file exists $net]} {
        set gds [file join $build gds ref.gds]
        if {![file exists $gds]} { flow::die "equivalence case $name: no extracted netlist $net and no layout $gds to extract (run: make gds)" }
        set net [extract $gds]
    }
    set saved [bench_state]
    flow::require_kit
    set id [dict get $case id]
    set parts [split [dict get $case cond] /]
    lassign $parts c t v cname
    set out {}
    foreach method {default klu} {
        ref::setup $sizes $net [expr {$method eq "klu" ? $pex_deck_options : ""}]
        # the operating point the start-up settles to, from bench_dc's deck of the point (with the
        # options the PEX gives a dc deck)
        set dcname dc_${c}_${t}_$v
        set ctl "set wr_singlescale\ndc VDD $ref::lr_vdd\nwrdata $dcname.dat v(vref)\nop\nprint v(vref) i(vdd)"
        set decks [list [list $dcname [ref::deck $c $t $v $ctl]]]
        if {$id eq "REF_TSTART"} {
            set tc [lsearch -inline -index 0 $ref::tstart_cases $cname]
            if {$tc eq ""} { flow::die "equivalence case $name: no REF_TSTART case '$cname'" }
            lassign [ref::tstart_deck $c $t $v $tc] tsname tsdeck
            lappend decks [list $tsname $tsdeck]
        } else {
            flow::die "equivalence case $name: no measure for $id"
        }
        set group pex_equiv_$method
        set outs [flow::run_parallel $group $decks]
        set vop [flow::get [flow::scalars [dict get $outs $dcname]] v(vref)]
        if {$id eq "REF_TSTART"} {
            set rows [flow::wrdata [file join $flow::build sim $group $tsname $tsname.dat]]
            lassign [ref::tstart_measure $rows $v $vop] value note
        }
        if {![string is double -strict $value]} { flow::die "equivalence case $name: $method gives $id $value ($note)" }
        dict set out [expr {$method eq "klu" ? "new" : "old"}] $value
    }
    bench_state $saved
    return [dict create old [dict get $out old] new [dict get $out new]]
}

# Whether an equivalence case's two figures agree: {ok(0/1) text}.
proc lay::equiv_judge {case got} {
    set old [dict get $got old]
    set new [dict get $got new]
    set tol [dict get $case tol]
    set d [expr {abs($old - $new)}]
    set lim [expr {[dict get $case kind] eq "rel" ? $tol * abs($old) : $tol}]
    set ok [expr {$d <= $lim}]
    set rel [expr {$old != 0 ? double($d) / abs(double($old)) : 0}]
    return [list $ok [format "%s %s: default %.6g, KLU %.6g %s (|d| %.3g, %.2e relative; limit %s %s)" \
        [dict get $case id] [dict get $case cond] $old $new [dict get $case unit] $d $rel [dict get $case kind] $tol]]
}

# ---------------------------------------------------------------------------------------------
# Layout test (make layout-test, step 8 of the test command). The clean layout must pass DRC and
# LVS; each planted layout bug (tests/cases/layout/) must be caught by its check; each gate case
# (lay::gate_cases) feeds a check a removed or garbled input, which must stop it, never read as a
# pass or as zero errors. Every case runs on copies in its own folder, side by side (FLOW_JOBS).
#
# A planted layout bug is a file whose first line says it is a deliberate test bug and what it
# breaks, and whose header says:
#   # caught-by: LVS | LVS alone | DRC <rule>    ("LVS alone": DRC of the copy must stay clean)
#   # planted: <kind> <block>                    the specification's planted fault it stands for
# Two forms:
#   NAME.patch   a unified diff of the layout generator, applied to a copy of it (patch -o)
#   NAME.fault   edits in the fault language (flow::apply_fault: scale, offset, swap_ports ...) with
#                "# copy: layout" (a copy of the netlist the generator draws from: a damaged layout)
#                or "# copy: schematic" (a copy of the schematic netlist LVS compares against)
proc lay::case_files {} {
    variable faults_dir
    return [lsort [concat [glob -nocomplain -directory $faults_dir *.fault] [glob -nocomplain -directory $faults_dir *.patch]]]
}

# Header of a planted layout bug: dict by, copy, planted, first.
proc lay::case_header {f} {
    set text [flow::read_file $f]
    set first [lindex [split $text \n] 0]
    set by ""
    set copy ""
    set planted {}
    foreach line [split $text \n] {
        regexp {^#\s*caught-by:\s*(.+?)\s*$} $line -> by
        regexp {^#\s*copy:\s*(\S+)\s*$} $line -> copy
        if {[regexp {^#\s*planted:\s*(\S+)\s+(\S+)\s*$} $line -> kind blk]} { lappend planted [list $kind $blk] }
    }
    return [dict create by $by copy $copy planted $planted first $first]
}

# One planted layout bug, in folder dir, against the clean layout gds and schematic netlist cdl;
# gnet is the netlist the clean layout was drawn from (xschem's, made once by the caller: cases run
# side by side and must not netlist into one file at once). Prints "RESULT caught|missed <what the
# check reported>"; stops (exit 2) when the case cannot run.
proc lay::case {f dir gds cdl gnet} {
    variable gen
    set h [case_header $f]
    set name [file rootname [file tail $f]]
    if {![string match -nocase "*deliberate test bug*" [dict get $h first]]} {
        flow::die "$name: the first line does not say that it is a deliberate test bug"
    }
    set by [dict get $h by]
    set check [lindex $by 0]
    if {$check ni {LVS DRC}} { flow::die "$name: '# caught-by:' must be LVS, LVS alone or DRC <rule> (is '$by')" }
    file delete -force $dir
    file mkdir $dir
    set layout_copy 0
    if {[file extension $f] eq ".patch"} {
        # the generator patched in a scratch folder; the source is never touched
        set g [file join $dir [file tail $gen]]
        lassign [run patch --batch --silent --reject-file=- -o $g $gen $f] c msg
        if {$c != 0 || ![file exists $g]} { flow::die "$name: the patch does not apply to [file tail $gen] (exit $c)\n$msg" }
        set gds [gds [file join $dir ref.gds] $g $gnet]
        set layout_copy 1
    } else {
        set copy [dict get $h copy]
        set flow::fault_hits 0
        switch -- $copy {
            layout {
                set net [file join $dir gen_input.spice]
                flow::write_file $net [flow::apply_fault [flow::read_file $gnet] $f]
                if {!$flow::fault_hits} { flow::die "$name: the edits match nothing in the generator's netlist" }
                set gds [gds [file join $dir ref.gds] "" $net]
                set layout_copy 1
            }
            schematic {
                set c2 [file join $dir schematic.cdl]
                flow::write_file $c2 [flow::apply_fault [flow::read_file $cdl] $f]
                if {!$flow::fault_hits} { flow::die "$name: the edits match nothing in the schematic netlist" }
                set cdl $c2
            }
            default { flow::die "$name: a .fault needs '# copy: layout' or '# copy: schematic' (is '$copy')" }
        }
    }
    if {$check eq "LVS"} {
        set drcnote ""
        if {[lindex $by 1] eq "alone"} {
            if {$layout_copy} {
                lassign [drc $gds [file join $dir drc]] n rep
                if {$n != 0} {
                    puts "RESULT missed DRC of the copy is not clean ($n violations): not an LVS-alone case\n$rep"
                    return
                }
                set drcnote "DRC 0 violations, "
            } else {
                set drcnote "layout unchanged (DRC of the clean layout), "
            }
        }
        lassign [lvs $gds [file join $dir lvs] $cdl] ok rep
        puts "RESULT [expr {$ok ? {missed} : {caught}}] ${drcnote}LVS [expr {$ok ? {MATCH} : "MISMATCH: [lvs_first_reason $rep]"}]"
    } else {
        set rule [lindex $by 1]
        lassign [drc $gds [file join $dir drc]] n rep
        set hit [expr {$n > 0}]
        if {$rule ne ""} { set hit [regexp -line "^\\s+[string map {. \\.} $rule]\\s+\\d+" $rep] }
        puts "RESULT [expr {$hit ? {caught} : {missed}}] DRC $n violations[expr {$rule ne {} ? ", $rule [expr {$hit ? {flagged} : {NOT flagged}}]" : {}}]"
    }
}

# Gate cases: a check fed a removed or garbled input must stop with its reason (exit 2), never read
# as a pass or as zero errors. Each: name {what, the phrase its output must hold, ?the exit code it
# must end with (default 2: stopped)?}; drc_one_item is the report reader just past the DRC limit
# (one violation must read as one). lay::gate builds the input from the clean run's files in from
# (the clean case's folder) and runs the check.
namespace eval lay {
    variable gate_cases {
        lvsdb_missing    {{LVS: no .lvsdb in the run folder} {wrote no .lvsdb}}
        lvsdb_cut        {{LVS: the .lvsdb cut short (its first half)} {cut short}}
        lvsdb_garbled    {{LVS: a stray line at the end of the .lvsdb} {garbled}}
        lvsdb_other_cell {{LVS: the .lvsdb of another top cell (ref's, judged as latch)} {not latch}}
        lvs_empty        {{LVS: a layout of pin trunks and labels alone against a schematic without devices (an empty extraction)} {empty layout}}
        lvs_gds_cut      {{LVS: the layout GDS cut short} {LVS}}
        drc_missing      {{DRC: no .lyrdb report} {no DRC report}}
        drc_cut          {{DRC: the report cut short (its first half)} {cut short}}
        drc_other_cell   {{DRC: a report of another cell (top cell latch)} {not 'ref'}}
        drc_unparsed     {{DRC: a line that the report's structure does not hold} {stray text}}
        drc_gds_cut      {{DRC: the layout GDS cut short} {DRC}}
        drc_one_item     {{DRC: the clean report with one Act.b item added reads as 1 violation (just past the limit of 0)} {GATE-VERDICT 1 } 0}
        drc_no_antenna   {{DRC: the clean report without the antenna rules (a run without --antenna)} {did not run}}
        drc_one_antenna  {{DRC: the clean report with one Ant.b_Metal2 item added reads as 1 violation} {GATE-VERDICT 1 } 0}
        kpex_nothing     {{PEX: a klayout-pex run folder with no netlist} {wrote no extracted netlist}}
        kpex_empty       {{PEX: an empty extracted netlist file} {no '.subckt ref'}}
        kpex_no_devices  {{PEX: an extracted netlist with its subcircuit and no device} {empty extraction}}
    }
}

proc lay::cut_file {src dst} {
    set fh [open $src rb]
    set data [read $fh]
    close $fh
    set fh [open $dst wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $fh
}

proc lay::gate {name dir from} {
    variable gate_cases
    if {![dict exists $gate_cases $name]} { flow::die "no gate case '$name' (cases: [dict keys $gate_cases])" }
    file delete -force $dir
    file mkdir $dir
    set clvs [file join $from lvs]
    set cdrc [file join $from drc]
    set gds [file join $from ref.gds]
    set lvsdb [lindex [glob -nocomplain -directory $clvs *.lvsdb] 0]
    set lyrdb [lindex [glob -nocomplain -directory $cdrc *.lyrdb] 0]
    set net [file join $clvs ref_lvs.cdl]
    # the gate may stop (exit 2, the expected outcome) or return a verdict, which is printed
    switch -- $name {
        lvsdb_missing { file copy $net [file join $dir ref_lvs.cdl]; set v [lvs_read $dir $net ref] }
        lvsdb_cut { cut_file $lvsdb [file join $dir ref.lvsdb]; set v [lvs_read $dir $net ref] }
        lvsdb_garbled {
            file copy $lvsdb [file join $dir ref.lvsdb]
            set fh [open [file join $dir ref.lvsdb] a]; puts $fh "garbled line )"; close $fh
            set v [lvs_read $dir $net ref]
        }
        lvsdb_other_cell { file copy $lvsdb [file join $dir ref.lvsdb]; set v [lvs_read $dir $net latch] }
        lvs_empty {
            # the clean layout's Metal3 pin trunks and labels alone (a cell with pins and no device),
            # and the schematic's subcircuit line with no device: KLayout compares these as a match
            set e [file join $dir empty.gds]
            set py {
import klayout.db as db, sys
src = db.Layout(); src.read(sys.argv[1])
ly = db.Layout(); ly.dbu = src.dbu
top = ly.create_cell("ref")
for layer, dt in ((30, 0), (30, 2), (30, 25)):
    li = src.find_layer(layer, dt)
    if li is not None:
        top.shapes(ly.layer(layer, dt)).insert(src.top_cell().shapes(li))
ly.write(sys.argv[2])
}
            lassign [run [python] -c $py $gds $e] c msg
            if {$c} { flow::die "could not write an empty layout: $msg" }
            regexp -line {^\.subckt ref .*$} [flow::read_file $net] line
            set en [file join $dir empty.cdl]
            flow::write_file $en "$line\n.ends\n"
            set v [lvs $e [file join $dir lvs] $en]
        }
        lvs_gds_cut { cut_file $gds [file join $dir ref.gds]; set v [lvs [file join $dir ref.gds] [file join $dir lvs] $net] }
        drc_missing { set v [drc_read [list [file join $dir ref_ref_full.lyrdb]] ref] }
        drc_cut { cut_file $lyrdb [file join $dir r.lyrdb]; set v [drc_read [list [file join $dir r.lyrdb]] ref] }
        drc_other_cell {
            flow::write_file [file join $dir r.lyrdb] [regsub {<top-cell>ref</top-cell>} [flow::read_file $lyrdb] {<top-cell>latch</top-cell>}]
            set v [drc_read [list [file join $dir r.lyrdb]] ref]
        }
        drc_unparsed {
            set t [flow::read_file $lyrdb]
            set i [string first "<categories>" $t]
            flow::write_file [file join $dir r.lyrdb] "[string range $t 0 [expr {$i - 1}]]Act.b 0 violations\n[string range $t $i end]"
            set v [drc_read [list [file join $dir r.lyrdb]] ref]
        }
        drc_gds_cut { cut_file $gds [file join $dir ref.gds]; set v [drc [file join $dir ref.gds] [file join $dir drc]] }
        drc_no_antenna {
            # every antenna rule (and its items) taken out of the clean report, as a run without --antenna writes it
            set t [flow::read_file $lyrdb]
            set n 0
            set out ""
            set i 0
            while {[set a [string first "<category>" $t $i]] >= 0} {
                set e [string first "</category>" $t $a]
                if {$e < 0} break
                set e [expr {$e + [string length "</category>"]}]
                append out [string range $t $i [expr {$a - 1}]]
                set one [string range $t $a [expr {$e - 1}]]
                if {[regexp {^<category>\s*<name>'?Ant\.} $one]} { incr n } else { append out $one }
                set i $e
            }
            append out [string range $t $i end]
            set t $out
            if {!$n} { flow::die "the clean report lists no antenna rule: not a report of the full deck" }
            flow::write_file [file join $dir r.lyrdb] $t
            set v [drc_read [list [file join $dir r.lyrdb]] ref]
        }
        drc_one_antenna -
        drc_one_item {
            set rule [expr {$name eq "drc_one_item" ? "Act.b" : "Ant.b_Metal2"}]
            set item "  <item>\n   <tags/>\n   <category>'$rule'</category>\n   <cell>ref</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment/>\n   <image/>\n   <values>\n    <value>edge-pair: (1,1;1,2)|(1.15,2;1.15,1)</value>\n   </values>\n  </item>\n"
            set t [flow::read_file $lyrdb]
            if {![regsub {<items>\s*</items>} $t "<items>\n$item </items>" t]} { flow::die "the clean report has items already: not the clean one" }
            flow::write_file [file join $dir r.lyrdb] $t
            set v [drc_read [list [file join $dir r.lyrdb]] ref]
        }
        kpex_nothing { file mkdir [file join $dir run ref]; set v [kpex_result [file join $dir run] ref] }
        kpex_empty {
            file mkdir [file join $dir run ref]
            flow::write_file [file join $dir run ref ref_k25d_pex_netlist_reduced.spice] ""
            set v [kpex_result [file join $dir run] ref]
        }
        kpex_no_devices {
            file mkdir [file join $dir run ref]
            flow::write_file [file join $dir run ref ref_k25d_pex_netlist_reduced.spice] ".SUBCKT ref [symbol_pins]\n.ENDS ref\n"
            set v [kpex_result [file join $dir run] ref]
        }
    }
    puts "GATE-VERDICT $v"
}

# The clean layout of lay::records (folder from: its build folder) copied into the test's clean
# folder, in the places lay::test's own clean run puts them: ref.gds, ref.json, gen_input.spice (the
# netlist it was drawn from), ref.cdl (the CDL LVS compared it against), drc/, lvs/. Anything missing
# is an error with its name.
proc lay::clean_copy {from clean} {
    foreach {src dst} {gds/ref.gds ref.gds gds/ref.json ref.json gds/ref_input.spice gen_input.spice gds/ref.cdl ref.cdl drc drc lvs/run lvs} {
        set f [file join $from {*}[split $src /]]
        if {![file exists $f]} { error "no $f: not a folder lay::records wrote" }
        file copy -force $f [file join $clean $dst]
    }
}

# clean_from: a folder lay::records wrote in the same run (its build folder): the clean layout, its
# DRC and LVS reports are taken from there (read again, strictly, by the same readers) instead of
# generated and checked again; every case and gate case runs on those files.
proc lay::test {{clean_from ""}} {
    variable build
    variable gate_cases
    set dir [file join $build layout_test]
    file delete -force $dir
    set pass 0
    set fail 0
    proc tally {ok text} {
        upvar pass pass fail fail
        if {$ok} { incr pass; puts "TEST PASS  $text" } else { incr fail; puts "TEST FAIL  $text" }
        flush stdout
    }
    set t0 [clock milliseconds]
    # the clean layout and schematic netlist every case starts from
    set clean [file join $dir clean]
    set cgds [file join $clean ref.gds]
    file mkdir $clean
    set gnet [file join $clean gen_input.spice]
    set cdl [file join $clean ref.cdl]
    variable me
    if {$clean_from eq ""} {
        file copy -force [xschem_lvs] $gnet
        if {[catch {gds $cgds "" $gnet} err]} { tally 0 "clean layout generates ($err)"; puts "$pass passed, $fail failed"; return 1 }
        file copy -force [cdl] $cdl
        set jobs [list [list clean:drc [list tclsh $me drc -gds $cgds -dir [file join $clean drc]]] \
                       [list clean:lvs [list tclsh $me lvs -gds $cgds -dir [file join $clean lvs] -cdl $cdl]]]
    } else {
        if {[catch {clean_copy $clean_from $clean} err]} { tally 0 "clean layout taken from $clean_from ($err)"; puts "$pass passed, $fail failed"; return 1 }
        flow::note "layout test: the clean layout, its DRC and LVS reports from $clean_from"
        set jobs [list [list clean:drc [list tclsh $me drc -read -dir [file join $clean drc]]] \
                       [list clean:lvs [list tclsh $me lvs -read -dir [file join $clean lvs]]]]
    }
    set files [case_files]
    foreach f $files {
        set name [file rootname [file tail $f]]
        lappend jobs [list case:$name [list tclsh $me case $f -dir [file join $dir $name] -gds $cgds -cdl $cdl -net $gnet]]
    }
    # gates that run a tool of their own (not on the clean run's reports) go with the first batch
    set early {lvs_empty lvs_gds_cut drc_gds_cut}
    foreach g $early { lappend jobs [list gate:$g [list tclsh $me gate $g -dir [file join $dir gate_$g] -from $clean]] }
    set res [flow::run_jobs "layout cases" $jobs]
    set late {}
    foreach g [dict keys $gate_cases] {
        if {$g ni $early} { lappend late [list gate:$g [list tclsh $me gate $g -dir [file join $dir gate_$g] -from $clean]] }
    }
    set res [dict merge $res [flow::run_jobs "layout gates" $late]]
    # clean layout
    lassign [dict get $res clean:drc] code out
    set ok [expr {$code == 0 && [regexp -line {^DRC: 0 violations} $out]}]
    regexp -line {^DRC: (\d+) violations} $out -> n
    tally $ok "clean layout: DRC [expr {[info exists n] ? "$n violations" : "did not run (exit $code): [string range [string trim $out] end-600 end]"}]"
    lassign [dict get $res clean:lvs] code out
    set ok [expr {$code == 0 && [regexp -line {^MATCH$} $out]}]
    tally $ok "clean layout: LVS [expr {$ok ? {MATCH} : "not a match (exit $code)\n$out"}]"
    # planted bugs
    foreach f $files {
        set name [file rootname [file tail $f]]
        set h [case_header $f]
        lassign [dict get $res case:$name] code out
        set r ""
        regexp -line {^RESULT (caught|missed) (.*)$} $out -> r detail
        if {$code == 0 && $r ne ""} {
            tally [expr {$r eq "caught"}] "$name ([dict get $h by]): $r: $detail"
        } else {
            set r missed
            tally 0 "$name: the case did not run (exit $code): [string range [string trim $out] end-800 end]"
        }
        foreach pl [dict get $h planted] { puts "FAULT [join $pl { }] $r [file tail $f]" }
    }
    # gates
    dict for {g spec} $gate_cases {
        lassign $spec what phrase want
        if {$want eq ""} { set want 2 }
        lassign [dict get $res gate:$g] code out
        set msg [string trim $out]
        set last [lindex [split [regsub -all -line {^(gen\.py|kit):.*$} $msg ""] \n] 0]
        if {$want == 2} {
            set ok [expr {$code == 2 && [string first $phrase $msg] >= 0 && ![regexp -line {^GATE-VERDICT} $out]}]
            tally $ok "gate $g: $what: [expr {$ok ? "stopped: [string range [string trim $last] 0 200]" : "NOT stopped with '$phrase' (exit $code): [string range $msg end-600 end]"}]"
        } else {
            set ok [expr {$code == $want && [string first $phrase $msg] >= 0}]
            regexp -line {^GATE-VERDICT (.*)$} $out -> last
            tally $ok "gate $g: $what: [expr {$ok ? "read: [string range [string trim $last] 0 200]" : "NOT read with '$phrase' (exit $code): [string range $msg end-600 end]"}]"
        }
    }
    puts "layout cases: [expr {([clock milliseconds] - $t0) / 1000}] s with FLOW_JOBS=$flow::jobs"
    puts "$pass passed, $fail failed"
    return $fail
}

# ---------------------------------------------------------------------------------------------
# Records for the checker: {ID cond value unit note}. LAY_DRC (violations), LAY_LVS (pass/fail),
# and with pex 1 also PEX_REF (pass/fail, from lay::pex; schematic: lay::pex's schematic side from
# the caller). Runs on a freshly generated layout. Writes, under build/: gds/ref.gds (and ref.json),
# with the netlist it was drawn from (gds/ref_input.spice) and the CDL LVS compared it against
# (gds/ref.cdl), drc/ (the .lyrdb), lvs/run/ (the .lvsdb and ref_lvs.cdl): the clean layout that
# lay::test -clean-from takes instead of making its own.
proc lay::records {{with_pex 0} {schematic {}}} {
    variable build
    variable blocks
    variable laid_out
    # the inputs kept beside the GDS: later runs of this flow (the PEX's LVS) rewrite build/netlist and
    # build/lvs/ref.cdl
    set input [file join $build gds ref_input.spice]
    file mkdir [file dirname $input]
    file copy -force [xschem_lvs] $input
    set gds [gds "" "" $input]
    set cdl [file join $build gds ref.cdl]
    file copy -force [cdl] $cdl
    lassign [drc $gds [file join $build drc]] n rep
    set recs [list [list LAY_DRC ref $n errors "kit DRC, full deck with the antenna rules, no density"]]
    lassign [lvs $gds [file join $build lvs run] $cdl] ok rep
    lappend recs [list LAY_LVS ref [expr {$ok ? "pass" : "fail"}] "" [expr {$ok ? "MATCH, deep mode" : "MISMATCH: [lvs_first_reason $rep]"}]]
    # blocks with no layout yet: counted as not signed off, never left out
    foreach b $blocks {
        if {$b in $laid_out} continue
        lappend recs [list LAY_DRC $b none errors "no layout of $b yet"] [list LAY_LVS $b none "" "no layout of $b yet"]
    }
    if {$with_pex} { lappend recs [lindex [pex $gds $schematic] 0] }
    return $recs
}

# What the layout flow covers, for flow/spec_check.tcl (values from the variables the flow runs with).
proc lay::plan {form} {
    variable blocks
    variable laid_out
    variable pex_vref_mv
    variable pex_extraction
    if {[info procs ::ref::conditions] eq ""} {
        uplevel #0 [list source [file join $flow::root blocks ref bench ref_benches.tcl]]
    }
    # lay::pex re-simulates the extracted netlist with ref::run_all short
    set pairs [lmap p [ref::conditions short] { list $pex_extraction [join $p /] }]
    return [dict create ids {LAY_DRC LAY_LVS PEX_REF} points $laid_out blocks $laid_out all_blocks $blocks \
                pex_pairs $pairs pex_vref_mv $pex_vref_mv]
}

# Checker interface (flow/check.tcl): DRC and LVS always, PEX re-simulation unless -only leaves it out.
proc lay::setup {} {
    if {![file exists [file join $flow::pex_venv .done]]} {
        flow::die "klayout-pex is not installed in $flow::pex_venv: run make pex-setup (the test and characterize targets do; PEX_VENV and FLOW_BUILD must be the same for both)"
    }
}

# schematic: lay::pex's schematic side from the caller (see lay::pex); without it the PEX simulates it.
proc lay::run_all {form {only {}} {schematic {}}} {
    return [records [expr {[llength $only] == 0 || "PEX_REF" in $only}] $schematic]
}

proc lay::main {argv} {
    variable build
    set cmd [lindex $argv 0]
    set rest [lrange $argv 1 end]
    # -sch / -sizes: another schematic or sizes file (default blocks/ref/ref.sch, ref_sizes.spice)
    variable sch
    variable sizes
    set sch [file normalize [opt $rest -sch $sch]]
    set sizes [file normalize [opt $rest -sizes $sizes]]
    switch -- $cmd {
        cdl { puts [cdl] }
        gds { puts [gds [opt $rest -out ""]] }
        drc {
            set gds [opt $rest -gds [file join $build gds ref.gds]]
            if {"-read" in $rest} {
                # the report of an earlier run in -dir, read again (lay::test -clean-from)
                set dbs [glob -nocomplain -directory [opt $rest -dir [file join $build drc]] *.lyrdb]
                if {![llength $dbs]} { flow::die "DRC: no .lyrdb report in [opt $rest -dir [file join $build drc]]" }
                lassign [drc_read $dbs ref] n rep
            } else {
                lassign [drc $gds [opt $rest -dir [file join $build drc]]] n rep
            }
            puts $rep
            puts "DRC: $n violations ([opt $rest -dir [file join $build drc]])"
            exit [expr {$n == 0 ? 0 : 1}]
        }
        lvs {
            set gds [opt $rest -gds [file join $build gds ref.gds]]
            if {"-read" in $rest} {
                # the database of an earlier run in -dir against the netlist it was compared with there
                set d [opt $rest -dir [file join $build lvs run]]
                lassign [lvs_read $d [file join $d ref_lvs.cdl] ref] ok rep
            } else {
                lassign [lvs $gds [opt $rest -dir [file join $build lvs run]] [opt $rest -cdl ""]] ok rep
            }
            puts $rep
            exit [expr {$ok ? 0 : 1}]
        }
        case {
            # one planted layout bug (lay::test runs them all)
            set f [file normalize [lindex $rest 0]]
            if {![file exists $f]} { flow::die "no planted layout bug $f" }
            set dir [opt $rest -dir [file join $build layout_test [file rootname [file tail $f]]]]
            set gds [opt $rest -gds ""]
            set cdl [opt $rest -cdl ""]
            set gnet [opt $rest -net ""]
            if {$gnet eq ""} { set gnet [xschem_lvs] }
            if {$gds eq ""} { set gds [gds [file join $dir clean.gds] "" $gnet] }
            if {$cdl eq ""} { set cdl [cdl] }
            case $f $dir $gds $cdl $gnet
        }
        gate {
            # one gate case on the clean run's files in -from (lay::test runs them all)
            gate [lindex $rest 0] [opt $rest -dir [file join $build layout_test gate_[lindex $rest 0]]] \
                [opt $rest -from [file join $build layout_test clean]]
        }
        pex {
            lassign [pex [opt $rest -gds ""]] rec report
            puts $report
            exit [expr {[lindex $rec 2] eq "pass" ? 0 : 1}]
        }
        test {
            set from [opt $rest -clean-from ""]
            if {$from ne ""} { set from [file normalize $from] }
            exit [expr {[test $from] ? 1 : 0}]
        }
        equiv {
            # the equivalence cases (all, or those named), as the test command runs them
            set names [lmap c [equiv_cases] { dict get $c name }]
            if {[llength $rest]} { set names $rest }
            set fail 0
            foreach c [equiv_cases] {
                if {[dict get $c name] ni $names} continue
                lassign [equiv_judge $c [equiv [dict get $c name] {}]] ok text
                puts "[expr {$ok ? {EQUIV PASS} : {EQUIV FAIL}}]  [dict get $c name]: $text"
                if {!$ok} { incr fail }
            }
            exit [expr {$fail ? 1 : 0}]
        }
        records {
            foreach r [records [expr {"-pex" in $rest}]] { puts [join $r \t] }
        }
        default { flow::die "usage: tclsh flow/layout.tcl cdl|gds|drc|lvs|case|gate|pex|equiv|test|records ..." }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lay::main $argv
}
