# Layout flow of the reference: netlist for LVS, GDS generation, DRC, LVS, PEX, planted layout faults.
#   tclsh flow/layout.tcl cdl                 numeric CDL of ref.sch -> build/lvs/ref.cdl
#   tclsh flow/layout.tcl gds ?-fault F? ?-out P?   KLayout generator -> build/gds/ref.gds
#   tclsh flow/layout.tcl drc ?-gds P? ?-dir D?     kit DRC, full deck without density; count from the .lyrdb
#   tclsh flow/layout.tcl lvs ?-gds P? ?-dir D?     kit LVS (deep) and the lvsdb checker
#   tclsh flow/layout.tcl pex                 klayout-pex 2.5D RC, benches on the extracted netlist
#   tclsh flow/layout.tcl test                clean layout + planted faults through DRC/LVS
#   tclsh flow/layout.tcl records ?-pex?      LAY_DRC, LAY_LVS (and PEX_REF) records, tab-separated
# Global options: -sch FILE, -sizes FILE (defaults blocks/ref/ref.sch, blocks/ref/ref_sizes.spice).
# Library use: source this file, then lay::records ?1? returns {ID cond value unit note} records.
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
    # every block of the read path (a cell that lives inside another block, such as latch_bit, is laid
    # out with it), and those with a layout generator today; the others report LAY_DRC/LAY_LVS "none"
    variable blocks {ref bias fmux fsense latch top}
    variable laid_out {ref}
    # PEX_REF: Vref on the extracted netlist within this many mV of the schematic at tt/27/1.20
    variable pex_vref_mv 2.0
    # the extraction has one (typical) RC corner; the re-simulation runs it at every short-form MOS point
    variable pex_extraction typ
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

# Run a command; returns {exit-code output}.
proc lay::run {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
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
            dict set d [string tolower $k] [si $v]
        }
    }
    if {![dict size $d]} { flow::die "no .param lines in $path" }
    return $d
}

proc lay::si {v} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$} $v -> num suf]} {
        if {$suf eq ""} { return [expr {double($num)}] }
        return [expr {$num * [dict get $scale [string tolower $suf]]}]
    }
    return ""
}

# Evaluate a netlist parameter expression ('mp_mir_w', 'mn7_w*2', 3) with the sizes.
proc lay::evalp {expr params} {
    set e [string trim $expr "'\"{} "]
    set n [si $e]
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

# Generate a GDS. fault: "" or mr1_w:2, open:NET, short:A,B, space:UM
proc lay::gds {{fault ""} {out ""}} {
    variable build
    variable gen
    variable sizes
    set kit [kit]
    if {$out eq ""} { set out [file join $build gds ref.gds] }
    set net [xschem_lvs]
    set ::env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
    set ::env(PYTHONPYCACHEPREFIX) [file join $build pycache]
    set cmd [list klayout -zz -r $gen -rd netlist=$net -rd sizes=$sizes -rd out=$out]
    if {$fault ne ""} { lappend cmd -rd fault=$fault }
    lassign [run {*}$cmd] code msg
    if {$code != 0 || ![file exists $out]} { flow::die "layout generator failed (exit $code)\n$msg" }
    flow::note [string trim $msg]
    return $out
}

# DRC: returns the number of violations; writes a summary per rule.
proc lay::drc {gds dir} {
    set kit [kit]
    file delete -force $dir
    file mkdir $dir
    set py [python]
    lassign [run $py [file join $kit libs.tech klayout tech drc run_drc.py] --path=$gds --run_dir=$dir \
                 --topcell=ref --no_density] code msg
    flow::write_file [file join $dir run_drc.out] $msg
    set dbs [glob -nocomplain -directory $dir *.lyrdb]
    if {![llength $dbs]} { flow::die "DRC wrote no .lyrdb in $dir (exit $code)\n[string range $msg end-2000 end]" }
    set script {
import sys, klayout.rdb as rdb
total = 0
for p in sys.argv[1:]:
    db = rdb.ReportDatabase("r"); db.load(p)
    for cat in db.each_category():
        n = cat.num_items()
        if n:
            total += n
            print("  %-28s %d" % (cat.name().strip("'\""), n))
print("TOTAL %d" % total)
}
    lassign [run $py -c $script {*}$dbs] c2 out
    if {![regexp -line {^TOTAL (\d+)$} $out -> total]} { flow::die "cannot read $dbs\n$out" }
    flow::write_file [file join $dir summary.txt] $out
    return [list $total $out]
}

# LVS: returns {match(0/1) report}
proc lay::lvs {gds dir {cdl ""}} {
    variable checker
    set kit [kit]
    if {$cdl eq ""} { set cdl [cdl] }
    file delete -force $dir
    file mkdir $dir
    # the layout's dummies (all terminals on one net) are declared next to the GDS
    set side [file rootname $gds].json
    set net [file join $dir ref_lvs.cdl]
    set text [flow::read_file $cdl]
    set py [python]
    if {[file exists $side]} {
        lassign [run $py -c "import json,sys; print('\\n'.join(json.load(open(sys.argv\[1\]))\['dummies'\]))" $side] c dum
        if {$c == 0 && [string trim $dum] ne ""} {
            regsub -line {^\.ends} $text "* layout dummies (gate, source, drain, body on one net)\n[string trim $dum]\n.ends" text
        }
    }
    flow::write_file $net $text
    lassign [run $py [file join $kit libs.tech klayout tech lvs run_lvs.py] --layout=$gds --netlist=$net \
                 --run_dir=$dir --topcell=ref --run_mode=deep] code msg
    flow::write_file [file join $dir run_lvs.out] $msg
    set dbs [glob -nocomplain -directory $dir *.lvsdb]
    if {![llength $dbs]} { flow::die "LVS wrote no .lvsdb in $dir (exit $code)\n[string range $msg end-2000 end]" }
    lassign [run $py $checker [lindex $dbs 0] $net [file join $dir run_lvs.out]] c3 rep
    flow::write_file [file join $dir check.txt] $rep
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

# Extract build/gds/ref.gds -> build/pex/ref_pex.spice; returns its path.
proc lay::extract {gds} {
    variable build
    variable pexpost
    variable checker
    set kit [kit]
    set exe [kpex_exe]
    set dir [file join $build pex]
    file mkdir $dir
    # schematic for kpex: LVS netlist with the layout dummies, m and fingers expanded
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
    set raw [glob -nocomplain [file join $run * ref_k25d_pex_netlist_reduced.spice]]
    if {$c || ![llength $raw]} { flow::die "kpex failed (exit $c), see [file join $dir kpex.out]\n[string range $msg end-1500 end]" }
    flow::note "  kpex: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    # kpex's own LVS (no device combination) must match too, or its net names are not the schematic's
    set db [glob -nocomplain [file join $run * ref.lvsdb.gz]]
    if {[llength $db]} {
        set plain [file join $dir kpex_lvs.lvsdb]
        exec gzip -dc [lindex $db 0] > $plain
        lassign [run [python] $checker $plain] c rep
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
    lassign [run python3 $pexpost net [lindex $raw 0] $out {*}$namearg VDD VSS VREF PBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4] c msg
    if {$c} { flow::die "pex_post.py net failed\n$msg" }
    flow::note "  $msg"
    return $out
}

# Benches on the schematic and on the extracted netlist; returns the PEX_REF record and a report.
proc lay::pex {{gds ""}} {
    variable build
    variable sch
    variable sizes
    if {$gds eq ""} { set gds [file join $build gds ref.gds] }
    if {![file exists $gds]} { flow::die "no layout $gds (run: make gds)" }
    set net [extract $gds]
    # (sourcing the benches sources common.tcl again, which clears the kit path: require it again;
    # ref::setup below re-points the benches' sizes and netlist, so restore them after)
    set saved_sizes [expr {[info exists ::ref::sizes] ? $::ref::sizes : ""}]
    set saved_net [expr {[info exists ::ref::netlist] ? $::ref::netlist : ""}]
    if {[info procs ::ref::run_all] eq ""} {
        uplevel #0 [list source [file join $flow::root blocks ref bench ref_benches.tcl]]
    }
    flow::require_kit
    set ids {REF_TC REF_LR REF_PSRR100 REF_TSTART}
    set res {}
    set keep $flow::build
    foreach kind {schematic layout} {
        # own netlist and simulation folders, so a concurrent checker run is not disturbed
        set flow::build [file join $keep pex [string range $kind 0 2]]
        if {$kind eq "schematic"} {
            set src [flow::netlist $sch]
        } else {
            set src $net
        }
        set ref::vref_op {}
        ref::setup $sizes $src
        flow::note "PEX: benches on the $kind netlist ($src)"
        # corner benches only (with_mc 0): the MC rows of REF_TC are not re-run on the extracted netlist
        dict set res $kind recs [ref::run_all short $ids 0]
        dict set res $kind vref [dict get $ref::vref_op tt/27/1.20]
    }
    set flow::build $keep
    if {$saved_sizes ne ""} { set ::ref::sizes $saved_sizes }
    if {$saved_net ne ""} { set ::ref::netlist $saved_net }
    set spec [spec_rows $ids]
    set lines {}
    set bad {}
    set srecs [dict get $res schematic recs]
    foreach r [dict get $res layout recs] k [lrange $srecs 0 [expr {[llength [dict get $res layout recs]] - 1}]] {
        lassign $r id cond value unit note
        if {$id ni $ids} continue
        # the benches return their records in a fixed order: pair them by position
        set sv [expr {[lindex $k 0] eq $id && [lindex $k 1] eq $cond ? [lindex $k 2] : "?"}]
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

# ---------------------------------------------------------------------------------------------
# Layout test: the clean layout must pass DRC and LVS; each planted fault (tests/cases/layout/*.fault,
# "# gen: <generator fault>", "# caught-by: LVS" or "DRC ?RULE?") must be caught by its check. A fault
# file's "# planted: <kind> <block>" lines name the specification's planted faults it stands for; each
# gets a line "FAULT <kind> <block> caught|missed <file>" for the test command's list of planted faults.
proc lay::test {} {
    variable build
    variable faults_dir
    set dir [file join $build layout_test]
    file delete -force $dir
    set pass 0
    set fail 0
    set cdl [cdl]
    proc tally {ok text} {
        upvar pass pass fail fail
        if {$ok} { incr pass; puts "TEST PASS  $text" } else { incr fail; puts "TEST FAIL  $text" }
        flush stdout
    }
    # clean layout
    if {[catch {gds "" [file join $dir clean ref.gds]} err]} {
        tally 0 "clean layout generates ($err)"
    } else {
        lassign [drc [file join $dir clean ref.gds] [file join $dir clean drc]] n rep
        tally [expr {$n == 0}] "clean layout: DRC $n violations"
        lassign [lvs [file join $dir clean ref.gds] [file join $dir clean lvs] $cdl] ok rep
        tally $ok "clean layout: LVS [expr {$ok ? {MATCH} : {MISMATCH}}][expr {$ok ? {} : "\n$rep"}]"
    }
    foreach f [lsort [glob -nocomplain -directory $faults_dir *.fault]] {
        set name [file rootname [file tail $f]]
        set gen ""
        set by ""
        set planted {}
        foreach line [split [flow::read_file $f] \n] {
            regexp {^#\s*gen:\s*(\S+)} $line -> gen
            regexp {^#\s*caught-by:\s*(.+)$} $line -> by
            if {[regexp {^#\s*planted:\s*(\S+)\s+(\S+)\s*$} $line -> kind blk]} { lappend planted [list $kind $blk] }
        }
        set p0 $pass
        if {$gen eq "" || $by eq ""} { tally 0 "$name: fault file lacks '# gen:' or '# caught-by:'"; continue }
        set gds [file join $dir $name ref.gds]
        if {[catch {gds $gen $gds} err]} { tally 0 "$name: generator refused fault '$gen': $err"; continue }
        set check [lindex $by 0]
        if {$check eq "LVS"} {
            lassign [lvs $gds [file join $dir $name lvs] $cdl] ok rep
            set why [lindex [split [string trim [lindex [split $rep \n] end]] \n] 0]
            set first ""
            regexp -line {^MISMATCH\n\s+(.*)$} $rep -> first
            foreach l [split $rep \n] { if {[string match "  *" $l]} { set first [string trim $l]; break } }
            tally [expr {!$ok}] "$name ($gen): LVS [expr {$ok ? {MATCH, fault not caught} : "MISMATCH ($first)"}]"
        } elseif {$check eq "DRC"} {
            set rule [lindex $by 1]
            lassign [drc $gds [file join $dir $name drc]] n rep
            set hit [expr {$n > 0}]
            if {$rule ne ""} { set hit [regexp -line "^\\s+[string map {. \\.} $rule]\\s+\\d+" $rep] }
            tally $hit "$name ($gen): DRC $n violations[expr {$rule ne {} ? ", $rule [expr {$hit ? {flagged} : {NOT flagged}}]" : {}}]"
        } else {
            tally 0 "$name: unknown check '$check'"
        }
        foreach pl $planted { puts "FAULT [join $pl { }] [expr {$pass > $p0 ? {caught} : {missed}}] [file tail $f]" }
    }
    puts "$pass passed, $fail failed"
    return $fail
}

# ---------------------------------------------------------------------------------------------
# Records for the checker: {ID cond value unit note}. LAY_DRC (violations), LAY_LVS (pass/fail),
# and with pex 1 also PEX_REF (pass/fail, from lay::pex). Runs on a freshly generated layout.
proc lay::records {{with_pex 0}} {
    variable build
    variable blocks
    variable laid_out
    set gds [gds]
    lassign [drc $gds [file join $build drc]] n rep
    set recs [list [list LAY_DRC ref $n errors "kit DRC, full deck, no density"]]
    lassign [lvs $gds [file join $build lvs run]] ok rep
    set why ""
    if {!$ok} { foreach l [split $rep \n] { if {[string match "  *" $l]} { set why [string trim $l]; break } } }
    lappend recs [list LAY_LVS ref [expr {$ok ? "pass" : "fail"}] "" [expr {$ok ? "MATCH, deep mode" : "MISMATCH: $why"}]]
    # blocks with no layout yet: counted as not signed off, never left out
    foreach b $blocks {
        if {$b in $laid_out} continue
        lappend recs [list LAY_DRC $b none errors "no layout of $b yet"] [list LAY_LVS $b none "" "no layout of $b yet"]
    }
    if {$with_pex} { lappend recs [lindex [pex $gds] 0] }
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

proc lay::run_all {form {only {}}} {
    return [records [expr {[llength $only] == 0 || "PEX_REF" in $only}]]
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
        gds { puts [gds [opt $rest -fault ""] [opt $rest -out ""]] }
        drc {
            set gds [opt $rest -gds [file join $build gds ref.gds]]
            lassign [drc $gds [opt $rest -dir [file join $build drc]]] n rep
            puts $rep
            puts "DRC: $n violations ([opt $rest -dir [file join $build drc]])"
            exit [expr {$n == 0 ? 0 : 1}]
        }
        lvs {
            set gds [opt $rest -gds [file join $build gds ref.gds]]
            lassign [lvs $gds [opt $rest -dir [file join $build lvs run]]] ok rep
            puts $rep
            exit [expr {$ok ? 0 : 1}]
        }
        pex {
            lassign [pex [opt $rest -gds ""]] rec report
            puts $report
            exit [expr {[lindex $rec 2] eq "pass" ? 0 : 1}]
        }
        test { exit [expr {[test] ? 1 : 0}] }
        records {
            foreach r [records [expr {"-pex" in $rest}]] { puts [join $r \t] }
        }
        default { flow::die "usage: tclsh flow/layout.tcl cdl|gds|drc|lvs|pex|test ..." }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lay::main $argv
}
