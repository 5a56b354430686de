# Benches of the read path between reference and latch: bias distributor (blocks/bias) and fuse sense
# (blocks/fsense), driven from Tcl through ngspice, around the real reference netlist.
# Each bench returns records {id cond value unit note}; the checker holds them against
# spec/fuse_reader_spec.tsv.
#
#   fsense::setup                 netlists ref, bias and fsense (xschem, through flow::netlist)
#   fsense::run_all form ?only?   every bench below, in dependency order; returns the records
#
#   fsense::plan form             what a form simulates (for flow/spec_check.tcl; runs nothing)
#
# Records: FS_RTRIP_SPREAD (mc: sigma/mu per trip level, global + mismatch at tt/27/1.20; pvt: trip +- 3 sigma
# against the nominal trip), FS_MARGIN (resistance margin of intact and blown to the trips at -3/+3 sigma),
# where sigma is the mismatch-only sigma/mu measured at that PVT point (a mismatch Monte Carlo per point:
# the corners already hold the global spread), FS_MARGINAL (marginal fuse
# flagged, intact and blown never), FS_TRIP (margin-low and margin-high trip over the normal trip at each
# point). Supporting figures (no spec row; the spec's SUB_IQ and RD_EPB come from
# the top bench): FS_RTRIP (the trip resistance of each level at each PVT point, in ohm: the figure the
# README and about.md state, held against tests/cases/stated_figures.tsv by flow/stated.tcl), FS_IQ (reference + bias distributor + fuse sense, read path idle), FS_EPB (bias distributor
# + fuse sense energy of an 8-bit read above idle, per bit), BIAS_I (PG diode current, which sets the unit
# current) and BIAS_RATIO (its ratio to the reference current under MC).
#
# Conditions: "corner/temp/vdd/res_<corner>" for the PVT points (the resistor corner is part of the
# condition), "mc/tt/27/1.20/<level>/n=N" for Monte Carlo. Short form (flow::res_conditions, flow::res_reason):
# tt/27/1.20 (res_typ), ss/-40/1.08 (res_bcs: lowest trip) and ff/125/1.32 (res_wcs: highest trip), 10
# global + mismatch samples and 10 mismatch samples at each point. Full form: 5 MOS corners x 3 T x 3 VDD x
# 3 resistor corners, 100 global + mismatch samples, mm_n mismatch samples at each point.
#
# The trip resistance is found by bisection on a swept bench resistor (the fuse) at each point and each
# trip level: one sense (STB edge with SEN high) per step, OUT read after the decision.

source [file join [file dirname [info script]] .. .. .. flow common.tcl]

namespace eval fsense {
    variable here [file normalize [file dirname [info script]]]
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]
    variable nets {}
    # FS_MC_N (MC samples, for development) may be set in the environment
    # trip levels: name, TRIP1 TRIP0, nominal trip (ohm) for the search bracket
    variable levels {normal {0 0} 1400 mlow {0 1} 933 mhigh {1 0} 1867}
    variable pins_bias {VDD VSS PBIAS EN PG}
    variable pins_fs {VDD VSS PG FORCE SENSE SEN STB TRIP1 TRIP0 OUT}
    variable pins_mux {FORCE SENSE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 F7 F6 F5 F4 F3 F2 F1 F0 VSS}
    variable seed 20
    # MC samples per ngspice process (chunks keep the samples independent of the job count)
    variable mc_chunk 5
    # Monte Carlo sizes: mc_n (global + mismatch at tt/27/1.20, the FS_RTRIP_SPREAD mc row) and mm_n (mismatch
    # only, at every PVT point: its sigma is the one of that point's FS_RTRIP_SPREAD pvt envelope and FS_MARGIN)
    variable mc_n {short 10 full 100}
    # (full: 10 at each of the 135 points, 16..21 s CPU a sample: about 7 h CPU, ~70 min of the main job on 6 cores)
    variable mm_n {short 10 full 10}
    # Trip search (ctl_bisect): one sense at the level's nominal resistance gives an estimate; the comparator's
    # decision is bisected over est/window..est*window in steps senses of tsim with transient step tstep; a
    # decision that does not change inside the window falls back to a checked wide search.
    # search_pvt: the PVT trips and the global + mismatch MC (+-8 %, 6 steps: 0.24 % resolution).
    # search_mm: the per-point mismatch MC (+-3 %, 4 steps: 0.37 %): the estimate's error under mismatch is
    # ~1.1 % sigma, so +-3 % rarely falls back; on the same 10 samples at ss/-40/1.08/res_bcs it gives the
    # mismatch sigma/mu within 4.3 % of a 0.18 %-resolution wide bisection at 71 -> 20 s CPU a sample
    # (blocks/fsense/about.md, "Per-point mismatch sigma").
    variable search_pvt {window 1.08 steps 6 tstep 0.1n}
    variable search_mm {window 1.03 steps 4 tstep 0.1n}
    # full form: one mismatch MC per MOS/T/VDD point shared by its three resistor corners (1), or one per
    # point (0). Per point: at tt/27/1.20 on the same 10 samples res_bcs moves the mismatch sigma/mu by up to
    # +19 % against res_typ (blocks/fsense/about.md, "Per-point mismatch sigma").
    variable mm_share_res 0
    # the kit's resistors_mod_mismatch.lib draws nsmm_* = gauss(1, 1, 1): mean +1 sigma. 1: use mean 0.
    variable res_mm_fix 1
    # fuse-node capacitance (8:1 mux and wiring) and sequencer clock for the timing/energy bench
    variable cfuse 200f
    variable tclk 100e-9
    # one sense: STB rises at 1 ns, the hold opens ~8 ns later (tt), OUT is read 1 ns before the end
    variable tsim 20e-9
    # results kept for the datasheet writer
    variable trips {}
    variable rfuse {}
    variable mc {}
    variable reads {}
    variable energy {}
    variable bias {}
}

proc fsense::setup {} {
    variable nets
    variable root
    flow::require_kit
    set refnet ""
    if {[namespace exists ::ref] && [info exists ::ref::netlist] && $::ref::netlist ne "" && [file exists $::ref::netlist]} {
        set refnet $::ref::netlist
    } else {
        set refnet [flow::netlist [file join $root blocks ref ref.sch]]
    }
    # private copies: another run netlisting the same schematics cannot pull a file from under a job
    set dir [flow::mkdir $flow::build sim fsense_nets]
    dict set nets ref [file join $dir ref.spice]
    file copy -force $refnet [dict get $nets ref]
    foreach {b sch} {bias bias/bias.sch fsense fsense/fsense.sch fmux fsense/fmux.sch} {
        set n [flow::netlist [file join $root blocks $sch]]
        dict set nets $b [file join $dir $b.spice]
        file copy -force $n [dict get $nets $b]
    }
    foreach {b want} [list ref {VDD VSS VREF PBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} bias $fsense::pins_bias fsense $fsense::pins_fs fmux $fsense::pins_mux] {
        set got [flow::subckt_pins [dict get $nets $b]]
        if {$got ne $want} { flow::die "$b netlist pins are '$got', the benches expect '$want'" }
    }
}

# PVT points of a form as {corner temp vdd rescorner} (flow::res_conditions, shared with the top bench).
proc fsense::conditions {form} {
    if {$form ni {short full}} { flow::die "unknown form '$form' (short or full)" }
    return [flow::res_conditions $form]
}

proc fsense::cond {c t v r} { return "$c/$t/$v/res_$r" }

# What a form simulates, from the lists and counts run_all uses (flow/spec_check.tcl reads it; runs nothing).
# FS_RTRIP_SPREAD: its mc row is the global + mismatch MC at tt/27/1.20; its pvt envelope and FS_MARGIN
# take the mismatch-only MC of each point (mc FS_MARGIN).
proc fsense::plan {form} {
    variable seed
    set d [dict create ids {FS_RTRIP_SPREAD FS_MARGIN FS_MARGINAL FS_TRIP} \
               points [lmap cd [conditions $form] { cond {*}$cd }] \
               mc [dict create FS_RTRIP_SPREAD [mc_count $form mc] FS_MARGIN [mc_count $form mm]] \
               mc_seed [dict create FS_RTRIP_SPREAD $seed FS_MARGIN $seed] \
               mc_kind [dict create FS_RTRIP_SPREAD global+mismatch FS_MARGIN mismatch] \
               sweeps [dict create FS_RTRIP_SPREAD {envelope_sigma per-point-mismatch} FS_MARGIN {envelope_sigma per-point-mismatch}]]
    if {$form eq "short"} { dict set d res_reason $flow::res_reason }
    return $d
}

# ---------------------------------------------------------------- decks
proc fsense::includes {} {
    variable nets
    variable root
    set s ".include [file join $root blocks ref ref_sizes.spice]\n.include [dict get $nets ref]\n"
    append s ".include [file join $root blocks bias bias_sizes.spice]\n.include [dict get $nets bias]\n"
    append s ".include [file join $root blocks fsense fsense_sizes.spice]\n.include [dict get $nets fsense]\n.include [dict get $nets fmux]\n"
    append s ".include [file join $root tests cases fuse_models.spice]\n"
    return $s
}

# Fuse node: a swept bench resistor and the three fuse models, each behind a bench selector resistor
# (1 mohm on, 1 Tohm off). Separate copies of the models carry 50 uA to measure their resistance.
proc fsense::fuse_lines {} {
    return [join {
        "RSS fuse nsw 1e-3"
        "RF nsw vss 1k"
        "RSI fuse nfi 1e12"
        "XFI nfi vss vss fuse_intact"
        "RSB fuse nfb 1e12"
        "XFB nfb vss vss fuse_blown"
        "RSM fuse nfm 1e12"
        "XFM nfm vss vss fuse_marginal"
        "IMI 0 mi 50u"
        "XMI mi vss vss fuse_intact"
        "IMB 0 mb 50u"
        "XMB mb vss vss fuse_blown"
        "IMM 0 mm 50u"
        "XMM mm vss vss fuse_marginal"
    } \n]
}

# op: how each analysis finds its operating point. direct: ngspice's default (a direct Newton iteration,
# which on these decks does not converge: ~100 iterations lost, then dynamic gmin stepping), used by every
# deck. gmin: straight to gmin stepping (.option noopiter), ~1/3 fewer operating-point iterations, but
# rejected: on two mismatch samples at ff/125/1.32/res_wcs it reached a slightly different operating point
# and moved the normal trip (0.37 % and 0.04 %; blocks/fsense/about.md, "Cheaper trip search"). Kept only
# to repeat that comparison.
proc fsense::deck {c t v r stim control {moslib ""} {reslib ""} {op direct}} {
    variable here
    variable cfuse
    if {$op ni {direct gmin}} { flow::die "deck: op '$op' must be direct or gmin" }
    if {$moslib eq ""} { set moslib [flow::corner_lib $c] }
    if {$reslib eq ""} { set reslib ".lib cornerRES.lib res_$r" }
    set tb [flow::read_file [file join $here tb_fsense.spice]]
    set tb [string map [list @TRIM@ [flow::ref_trim_ties vdd vss] @LIB@ $moslib @RESLIB@ $reslib @INCLUDES@ [includes] @VDD@ $v @TEMP@ $t \
                            @FUSE@ [fuse_lines] @CFUSE@ $cfuse @STIM@ $stim] $tb]
    # rshunt: a planted open (floating gate) must still simulate, and read as a failure
    return "$tb\n.option noinit rshunt=1e12[expr {$op eq "gmin" ? " noopiter" : ""}]\n.control\n$control\n.endc\n.end\n"
}

# One sense per tran: SEN and EN high from the operating point, STB rising at 1 ns; OUT read at 14 ns.
proc fsense::stim_sweep {} {
    return "VEN en 0 {vsup}\nVSEN sen 0 {vsup}\nVSTB stb 0 PWL(0 0 1n 0 1.1n {vsup})\nVT1 trip1 0 0\nVT0 trip0 0 0"
}

proc fsense::sel {which} {
    set s ""
    foreach {el name} {RSS sweep RSI intact RSB blown RSM marginal} {
        append s "alter [string tolower $el] = [expr {$name eq $which ? "1e-3" : "1e12"}]\n"
    }
    return $s
}

proc fsense::set_level {lvl v} {
    variable levels
    foreach {name bits nom} $levels { if {$name eq $lvl} { lassign $bits t1 t0 } }
    return "alter vt1 dc = [expr {$t1 * $v}]\nalter vt0 dc = [expr {$t0 * $v}]\n"
}

# Control text: the trip at each level; prints "FSTRIP <tag> <level> <ohm>" (-1: OUT never BLOWN in the
# wide bracket, -2: always BLOWN) and "FSEST <tag> <level> <ohm>" (the estimate below). One sense at the
# nominal trip gives the held fuse and replica voltages; since V(fuse) is nearly proportional to R,
# R(nominal) x V(replica)/V(fuse) is the trip but for the comparator's offset (a few % sigma under
# mismatch), so the comparator's own decision is bisected over est/window..est*window (search: dict window
# steps tstep; search_pvt by default: +-8 %, 6 steps, 0.24 %). Where the decision does not change inside
# that window (an offset beyond it, a broken input), the search falls back to the wide bracket
# nominal/2.5..nominal*2.5: its two ends are checked first, and only a bracket that holds the trip is
# bisected (10 steps).
# method carry (the default): the first level (normal) is searched as above; each later level starts from
# the offset found before it. The comparator sees the same replica voltage at every level (one replica unit
# into the same resistor), so its offset, the trip's ratio to the estimate, carries from level to level.
# With that ratio the bisection's own grid cell (est/window x window^(2j/2^steps) .. one cell up) is
# predicted and only its two ends are sensed: INTACT at the lower, BLOWN at the upper is the bisection's
# final bracket, the same trip (for a decision monotone in R) in 2 senses instead of steps. Where an end reads
# otherwise, the next cell on that side is tried with one more sense (its other end is known), up to
# steps - 3 cells away (1 for search_mm, 3 for search_pvt: always fewer senses than the bisection); a cell at
# the window's edge (where the bisection would fall back) or no hit within that reach goes to the full search
# above. method bisect: the full search at every level (kept for the equivalence case, fsense::equiv).
proc fsense::ctl_bisect {v {tag ""} {search ""} {method carry}} {
    variable levels
    variable tsim
    variable search_pvt
    if {$search eq ""} { set search $search_pvt }
    if {$method ni {carry bisect}} { flow::die "trip search: method '$method' must be carry or bisect" }
    set window [dict get $search window]
    set steps [dict get $search steps]
    set tstep [dict get $search tstep]
    if {!($window > 1.0) || ![string is integer -strict $steps] || $steps < 1} {
        flow::die "trip search: window '$window' must be > 1 and steps '$steps' a count >= 1"
    }
    set half [expr {$v / 2.0}]
    # the bisection's grid: 2^steps cells of log width cw over est/window..est*window
    set lnw [expr {log($window)}]
    set ncell [expr {1 << $steps}]
    set cw [expr {2.0 * $lnw / $ncell}]
    set reach [expr {max(1, $steps - 3)}]
    set sense "tran $tstep $tsim\nmeas tran vo find v(out) at=[expr {$tsim - 1e-9}]\n"
    set s "setplot const\n[sel sweep]let crat = 0\n"
    set first 1
    foreach {lvl bits nom} $levels {
        append s [set_level $lvl $v]
        # estimate
        # (est lives in the const plot; the measures live in the tran plot, so the test runs there: from the
        # const plot vsf is not visible and est would stay at the nominal)
        append s "setplot const\nlet est = $nom\nalter rf = $nom\ntran $tstep $tsim\n"
        append s "meas tran tsh when v(xfs.smp)=$half fall=1\nmeas tran vsf find v(xfs.sf) at=tsh\nmeas tran vsr find v(xfs.sr) at=tsh\n"
        append s "if vsf > 1e-3\n let est = $nom * vsr / vsf\nend\ndestroy tran1\nsetplot const\n"
        append s "echo \"FSEST $tag $lvl \$&est\"\n"
        set full 1
        if {$method eq "carry" && !$first} {
            # the cell the carried offset predicts; its two ends sensed (full = 0: the cell holds the trip)
            set full 0
            append s "let full = 1\nlet dir = 0\nlet j = -1\nif crat > 0\n let j = floor((ln(crat) + $lnw) / $cw)\n if j >= 1\n  if j <= [expr {$ncell - 2}]\n   let full = 0\n  end\n end\nend\n"
            set cell "est * exp(j * $cw - $lnw)"
            set cellup "est * exp((j + 1) * $cw - $lnw)"
            append s "if full = 0\n let lo = $cell\n let hi = $cellup\n let dir = 0\n"
            append s " alter rf = \$&lo\n $sense if vo > $half\n  let dir = -1\n end\n destroy tran1\n setplot const\n"
            append s " if dir = 0\n  alter rf = \$&hi\n  $sense  if vo < $half\n   let dir = 1\n  end\n  destroy tran1\n  setplot const\n end\n"
            # an end that reads otherwise: the next cell on that side, one more sense each (its other end is
            # known), up to reach cells away (reach = steps - 3: fewer senses than the bisection's steps)
            append s " let w = 0\n while dir < 0\n  let j = j - 1\n  let hi = lo\n  let lo = $cell\n  if j < 1\n   let full = 1\n   let dir = 0\n  else\n"
            append s "   alter rf = \$&lo\n   $sense   if vo < $half\n    let dir = 0\n   else\n    let w = w + 1\n    if w >= $reach\n     let full = 1\n     let dir = 0\n    end\n   end\n   destroy tran1\n   setplot const\n  end\n end\n"
            append s " while dir > 0\n  let j = j + 1\n  let lo = hi\n  let hi = $cellup\n  if j > [expr {$ncell - 2}]\n   let full = 1\n   let dir = 0\n  else\n"
            append s "   alter rf = \$&hi\n   $sense   if vo > $half\n    let dir = 0\n   else\n    let w = w + 1\n    if w >= $reach\n     let full = 1\n     let dir = 0\n    end\n   end\n   destroy tran1\n   setplot const\n  end\n end\nend\n"
            # FSCARRY <tag> <level> <full> <j>: full 0: cell j held the trip, 1: the full search ran
            append s "echo \"FSCARRY $tag $lvl \$&full \$&j\"\nlet tr = sqrt(lo*hi)\nif full > 0\n"
        }
        # narrow bisection; movedlo/movedhi tell whether the decision changed inside the window
        set b "let lo = est / $window\nlet hi = est * $window\nlet movedlo = 0\nlet movedhi = 0\nlet k = 0\n"
        append b "while k < $steps\n setplot const\n let mid = sqrt(lo*hi)\n alter rf = \$&mid\n $sense"
        append b " if vo > $half\n  let hi = mid\n  let movedhi = 1\n else\n  let lo = mid\n  let movedlo = 1\n end\n"
        append b " destroy tran1\n let k = k + 1\nend\nsetplot const\nlet tr = sqrt(lo*hi)\n"
        # fallback: wide bracket, ends checked before bisecting it
        append b "if movedlo * movedhi = 0\n let lo = [expr {$nom / 2.5}]\n let hi = [expr {$nom * 2.5}]\n let ok = 1\n"
        append b " alter rf = \$&lo\n $sense if vo > $half\n  let ok = -2\n end\n destroy tran1\n"
        append b " if ok > 0\n  alter rf = \$&hi\n  $sense  if vo < $half\n   let ok = -1\n  end\n  destroy tran1\n end\n"
        append b " let k = 0\n if ok < 0\n  let k = 10\n end\n"
        append b " while k < 10\n  setplot const\n  let mid = sqrt(lo*hi)\n  alter rf = \$&mid\n  $sense"
        append b "  if vo > $half\n   let hi = mid\n  else\n   let lo = mid\n  end\n  destroy tran1\n  let k = k + 1\n end\n"
        append b " setplot const\n let tr = sqrt(lo*hi)\n if ok < 0\n  let tr = ok\n end\nend\n"
        if {$full} {
            append s $b
        } else {
            append s " [string map {\n "\n "} [string trimright $b \n]]\nend\nsetplot const\n"
        }
        # the offset is taken from the first level only: the later levels scatter around it (on 5 mismatch
        # samples at tt: within one cell of normal's, but up to two cells from each other)
        if {$method eq "carry" && $first} { append s "let crat = 0\nif tr > 0\n let crat = tr / est\nend\n" }
        append s "echo \"FSTRIP $tag $lvl \$&tr\"\n"
        set first 0
    }
    return $s
}

# After an op with EN high: the current of the bias distributor's PG diode MPD (it sets the fuse-sense unit
# current by the MPD : unit W/L ratio) and the reference's supply current, "FSBIAS <tag> <ibias> <iref>".
proc fsense::ctl_bias {tag} {
    return "let ib = abs(@n.xbias.xmpd.nsg13_lv_pmos\[ids\])\nlet ir = -i(vdd)\necho \"FSBIAS $tag \$&ib \$&ir\"\n"
}

proc fsense::parse_bias {out} {
    set d {}
    foreach {- tag ib ir} [regexp -all -inline -line {^FSBIAS (\S+) (\S+) (\S+)$} $out] { dict set d $tag [list $ib $ir] }
    return $d
}

# Reads of the three fuse models at each level: "FSREAD <level> <model> <OUT volts>".
proc fsense::ctl_reads {v} {
    variable levels
    set s ""
    foreach {lvl bits nom} $levels {
        append s [set_level $lvl $v]
        foreach m {intact blown marginal} {
            append s [sel $m]
            append s "tran 0.1n $fsense::tsim\nmeas tran vo find v(out) at=[expr {$fsense::tsim - 1e-9}]\necho \"FSREAD $lvl $m \$&vo\"\ndestroy tran1\n"
        }
    }
    return $s
}

# ---------------------------------------------------------------- Monte Carlo libraries
# kind total (tt only): MOS: the kit's mos_tt_stat section with the mismatch libraries (as ref::mc_lib);
# resistors: res_typ_stat with resistors_mod_mismatch.lib (global sheet/area spread + per-instance mismatch).
# kind local (mismatch only, at MOS corner c and resistor corner r): the kit's mos_<c>_mismatch section;
# the res_<r> section with resistors_mod_mismatch.lib (per-instance mismatch around that corner).
proc fsense::mc_lib {{kind total} {c tt} {r typ}} {
    if {$kind ni {total local}} { flow::die "unknown MC kind '$kind' (total or local)" }
    flow::check_corner $c
    flow::check_rescorner $r
    if {$kind eq "total" && ($c ne "tt" || $r ne "typ")} { flow::die "the global + mismatch MC runs at tt/res_typ only" }
    variable res_mm_fix
    set mdir [file join $flow::kit libs.tech ngspice models]
    set src [flow::read_file [file join $mdir cornerMOSlv.lib]]
    if {![regexp {(?s)\.LIB mos_tt_stat\n(.*?)\.ENDL mos_tt_stat} $src -> body]} {
        flow::die "cornerMOSlv.lib has no mos_tt_stat section"
    }
    if {[regsub -line {^\s*\.include sg13g2_moslv_mod\.lib\s*$} $body \
             ".include $mdir/sg13g2_moslv_mismatch.lib\n.include $mdir/sg13g2_moslv_mod_mismatch.lib" body] != 1} {
        flow::die "mos_tt_stat: expected one include of sg13g2_moslv_mod.lib"
    }
    regsub -all -line {^(\s*\.include )(sg13g2_\S+)} $body "\\1$mdir/\\2" body
    set rsrc [flow::read_file [file join $mdir cornerRES.lib]]
    set rsec [expr {$kind eq "local" ? "res_$r" : "res_typ_stat"}]
    if {![regexp "(?s)\\.LIB $rsec\n(.*?)\\.ENDL $rsec" $rsrc -> rbody]} {
        flow::die "cornerRES.lib has no $rsec section"
    }
    set rmm [flow::read_file [file join $mdir resistors_mod_mismatch.lib]]
    if {$res_mm_fix} {
        set n [regsub -all {gauss\(1, 1, \(mm_ok != 1 \? 0 : 1\)\)} $rmm {agauss(0, 1, (mm_ok != 1 ? 0 : 1))} rmm]
        if {$n == 0} { flow::die "resistors_mod_mismatch.lib: the nsmm_* draws were not found (kit changed?)" }
    }
    set dir [flow::mkdir $flow::build sim fsense_mc]
    set rmmpath [file join $dir resistors_mod_mismatch[expr {$res_mm_fix ? "_mean0" : ""}].lib]
    flow::write_file $rmmpath $rmm
    if {[regsub -line {^\s*\.include resistors_mod\.lib\s*$} $rbody ".include $rmmpath" rbody] != 1} {
        flow::die "res_typ_stat: expected one include of resistors_mod.lib"
    }
    regsub -all -line {^(\s*\.include )(resistors_stat\.lib)} $rbody "\\1$mdir/\\2" rbody
    set rpath [file join $dir fs_mc_res_$kind[expr {$kind eq "local" ? "_$r" : ""}][expr {$res_mm_fix ? "" : "_kit"}].lib]
    flow::write_file $rpath $rbody
    if {$kind eq "local"} {
        return [list ".lib cornerMOSlv.lib mos_${c}_mismatch" ".include $rpath"]
    }
    set path [file join $dir fs_mc_mos.lib]
    flow::write_file $path $body
    return [list ".include $path" ".include $rpath"]
}

# ---------------------------------------------------------------- benches
# "FSTRIP <tag> <level> <ohm>" lines (or what: FSEST) -> dict tag -> level -> value
proc fsense::parse_trips {out {what FSTRIP}} {
    set d {}
    foreach {- tag lvl val} [regexp -all -inline -line "^$what (\\S*) ?(\\S+) (\\S+)\$" $out] {
        dict set d $tag $lvl $val
    }
    return $d
}

# The points of the trip bench: the form's points, and the nominal tt/27/1.20/res_typ (the envelope's
# reference) where the checker's -corners option left it out.
proc fsense::pvt_points {form} {
    set pts [conditions $form]
    if {{tt 27 1.20 typ} ni $pts} { lappend pts {tt 27 1.20 typ} }
    return $pts
}

# Trip at each PVT point and level, model resistances and model reads.
proc fsense::bench_pvt {form} {
    variable trips
    variable rfuse
    variable reads
    set jl {}
    foreach cd [pvt_points $form] {
        lappend jl [pvt_job {*}$cd]
    }
    flow::note "  FS trip/reads: [llength $jl] PVT points, 3 levels, bisection ($flow::jobs parallel)"
    return $jl
}

# The trip deck of one PVT point: {name text}. op (deck) and method (ctl_bisect): the product's by default;
# the old ones only for the equivalence cases.
proc fsense::pvt_job {c t v r {op direct} {method carry} {prefix pvt}} {
    set ctl "op\n[ctl_bias pvt]let ri = v(mi)/50e-6\nlet rb = v(mb)/50e-6\nlet rm = v(mm)/50e-6\n"
    append ctl "echo \"FSMODEL \$&ri \$&rb \$&rm\"\n[ctl_bisect $v {} {} $method][ctl_reads $v]"
    return [list ${prefix}_${c}_${t}_${v}_$r [deck $c $t $v $r [stim_sweep] $ctl {} {} $op]]
}

proc fsense::parse_pvt {outs form} {
    variable bias
    variable trips
    variable rfuse
    variable reads
    foreach cd [pvt_points $form] {
        lassign $cd c t v r
        set out [dict get $outs pvt_${c}_${t}_${v}_$r]
        set k [cond $c $t $v $r]
        dict set trips $k [dict get [parse_trips $out] {}]
        if {![regexp -line {^FSMODEL (\S+) (\S+) (\S+)$} $out -> ri rb rm]} { flow::die "no fuse-model values in pvt $k" }
        dict set rfuse $k [list $ri $rb $rm]
        dict set bias $k [dict get [parse_bias $out] pvt]
        foreach {- lvl m vo} [regexp -all -inline -line {^FSREAD (\S+) (\S+) (\S+)$} $out] {
            dict set reads $k $lvl $m [expr {$vo > $v / 2.0 ? 1 : 0}]
        }
    }
}

# Monte Carlo decks: n samples at point c/t/v/r, chunks of mc_chunk samples, chunk i seeded seed + i (the
# same seeds at every point: common random numbers). Job names <prefix>_<i>; prints FSBIAS/FSEST/FSTRIP
# with tag mc<i>.<sample>.
# op and method as pvt_job; chunks: the chunk indices to make (all by default).
proc fsense::mc_jobs {prefix n c t v r moslib reslib search {op direct} {method carry} {chunks {}}} {
    variable seed
    variable mc_chunk
    set jl {}
    for {set i 0} {$i * $mc_chunk < $n} {incr i} {
        if {[llength $chunks] && $i ni $chunks} continue
        set m [expr {min($mc_chunk, $n - $i * $mc_chunk)}]
        set ctl "setseed [expr {$seed + $i}]\nreset\nlet smp = 0\nwhile smp < $m\n op\n [string map {\n "\n "} [ctl_bias "mc$i.\$&smp"]]"
        append ctl [string map {\n "\n "} [ctl_bisect $v "mc$i.\$&smp" $search $method]]
        append ctl "\n destroy all\n reset\n let smp = smp + 1\nend\n"
        lappend jl [list ${prefix}_$i [deck $c $t $v $r [stim_sweep] $ctl $moslib $reslib $op]]
    }
    return $jl
}

# Sample counts of a form; FS_MC_N / FS_MM_N in the environment override them (development only).
proc fsense::mc_count {form which} {
    variable mc_n
    variable mm_n
    set n [dict get [expr {$which eq "mm" ? $mm_n : $mc_n}] $form]
    set env [expr {$which eq "mm" ? "FS_MM_N" : "FS_MC_N"}]
    if {[info exists ::env($env)]} { set n $::env($env) }
    if {![string is integer -strict $n] || $n < 2} { flow::die "MC sample count '$n' ($which, $form form) must be a count >= 2" }
    return $n
}

# Global + mismatch MC at tt/27/1.20 (res typ_stat): the FS_RTRIP_SPREAD mc row.
proc fsense::bench_mc {form} {
    variable seed
    set n [mc_count $form mc]
    lassign [mc_lib total] moslib reslib
    set jl [mc_jobs mc_total $n tt 27 1.20 typ $moslib $reslib $fsense::search_pvt]
    flow::note "  FS_RTRIP_SPREAD: Monte Carlo (global + mismatch), $n samples in [llength $jl] chunks, seed $seed.."
    return [list $n $jl]
}

# The points whose mismatch sigma is measured: every PVT point of the form, or (mm_share_res, full form)
# every MOS/T/VDD point at res_typ.
proc fsense::mm_points {form} {
    set out {}
    foreach cd [conditions $form] {
        set m [mm_source $form {*}$cd]
        if {$m ni $out} { lappend out $m }
    }
    return $out
}

# The point whose mismatch MC gives the sigma of point c/t/v/r.
proc fsense::mm_source {form c t v r} {
    variable mm_share_res
    if {$form eq "full" && $mm_share_res} { return [list $c $t $v typ] }
    return [list $c $t $v $r]
}

proc fsense::mm_prefix {c t v r} { return mm_${c}_${t}_${v}_$r }

# Mismatch-only MC at every PVT point (the kit's mos_<c>_mismatch and res_<r> with per-instance mismatch):
# the sigma of that point's FS_RTRIP_SPREAD pvt envelope and FS_MARGIN.
proc fsense::bench_mm {form} {
    variable seed
    variable search_mm
    set n [mc_count $form mm]
    set jl {}
    foreach cd [mm_points $form] {
        lassign $cd c t v r
        lassign [mc_lib local $c $r] moslib reslib
        lappend jl {*}[mc_jobs [mm_prefix $c $t $v $r] $n $c $t $v $r $moslib $reslib $search_mm]
    }
    flow::note "  FS_RTRIP_SPREAD/FS_MARGIN: mismatch Monte Carlo at [llength [mm_points $form]] points, $n samples each in [llength $jl] chunks, seeds $seed.."
    return [list $n $jl]
}

# Samples of the MC jobs <prefix>_0, _1, ...: dict level -> {mu sd good-samples bad-count}, and ratios ->
# the bias ratio of every sample. n: the samples expected (0: no such jobs, an empty result).
proc fsense::mc_samples {outs prefix n} {
    variable levels
    set res {ratios {}}
    if {!$n} { return $res }
    set by {}
    set ratios {}
    for {set i 0} {[dict exists $outs ${prefix}_$i]} {incr i} {
        set out [dict get $outs ${prefix}_$i]
        dict for {tag d} [parse_trips $out] { dict for {lvl val} $d { dict lappend by $lvl $val } }
        dict for {tag bv} [parse_bias $out] { lassign $bv ib ir; lappend ratios [expr {double($ib) / double($ir)}] }
    }
    dict set res ratios $ratios
    foreach {lvl bits nom} $levels {
        set xs [expr {[dict exists $by $lvl] ? [dict get $by $lvl] : {}}]
        if {[llength $xs] != $n} { flow::die "MC $prefix returned [llength $xs] of $n samples at $lvl (logs: [file join $flow::build sim fsense])" }
        set bad [llength [lsearch -all -inline -regexp $xs {^-}]]
        set good [lsearch -all -inline -not -regexp $xs {^-}]
        if {[llength $good] < 2} {
            dict set res $lvl [list 0 0 $good $bad]
        } else {
            lassign [stats $good] mu sd
            dict set res $lvl [list $mu $sd $good $bad]
        }
    }
    return $res
}

# The figures a point reduces to one (make gates holds each against spec::worst on its row, or on
# unequal inputs in both orders):
# FS_MARGIN of a point: the least of its levels' margins (trip -3 sigma / intact, blown / trip +3 sigma)
proc fsense::margin_figure {mlist} { return [tcl::mathfunc::min {*}$mlist] }
# FS_RTRIP_SPREAD pvt of a level: of trip -3 sigma and trip +3 sigma (x nominal), the one farther from 1
# (nearer an edge of the row's range, which is even about 1)
proc fsense::spread_figure {lo hi} { return [expr {abs($lo - 1) > abs($hi - 1) ? $lo : $hi}] }
# FS_EPB, FS_IQ and the decision time of a point: the largest over its reads (the worst fuse)
proc fsense::largest {xs} { return [tcl::mathfunc::max {*}$xs] }

# A margin level's trip over the normal trip (FS_TRIP), in floating point: ngspice echoes a trip that
# lands on a whole number of ohms without a decimal point (1400), and Tcl divides two whole numbers as
# whole numbers (2100 / 1400 = 1).
proc fsense::trip_ratio {tl tn} { return [expr {double($tl) / double($tn)}] }

proc fsense::stats {xs} {
    set n [llength $xs]
    set mu [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set var 0.0
    foreach x $xs { set var [expr {$var + ($x - $mu) ** 2}] }
    return [list $mu [expr {$n > 1 ? sqrt($var / ($n - 1)) : 0.0}]]
}

# Timing and energy with the sequencer's timing (10 MHz, SENSE_CYC=2, SETTLE_CYC=8): EN rises at 100 ns,
# the first sense starts 8 cycles later; one bit = margin-low, margin-high, normal (4 cycles each) and
# the latch cycle. One tran per fuse model. Reads OUT where the sequencer samples it.
proc fsense::stim_seq {} {
    variable tclk
    set tc $tclk
    set ten 100e-9
    set t0 [expr {$ten + 8 * $tc}]
    set tr 0.1e-9
    # ML trip 01, MH 10, normal 00 (the sequencer's order)
    set sen "0 0"
    set stb "0 0"
    set samples {}
    foreach {lvl b1 b0} {mlow 0 1 mhigh 1 0 normal 0 0} k {0 1 2} {
        set ts [expr {$t0 + $k * 4 * $tc}]
        append sen " [expr {$ts}] 0 [expr {$ts + $tr}] {vsup} [expr {$ts + 3 * $tc}] {vsup} [expr {$ts + 3 * $tc + $tr}] 0"
        append stb " [expr {$ts + 2 * $tc}] 0 [expr {$ts + 2 * $tc + $tr}] {vsup} [expr {$ts + 3 * $tc}] {vsup} [expr {$ts + 3 * $tc + $tr}] 0"
        lappend samples $lvl [expr {$ts + 4 * $tc - 1e-9}] [expr {$ts + 2 * $tc}]
    }
    # trip bits change with sense_en (piecewise-linear steps)
    set t0a [expr {$t0}]
    set t1a [expr {$t0 + 4 * $tc}]
    set t2a [expr {$t0 + 8 * $tc}]
    set tend [expr {$t0 + 13 * $tc}]
    # EN drops after the bit (the sequencer drops bias_en after done): the idle current is measured after it
    set stim "VEN en 0 PWL(0 0 $ten 0 [expr {$ten + $tr}] {vsup} $tend {vsup} [expr {$tend + $tr}] 0)\n"
    append stim "VSEN sen 0 PWL($sen)\nVSTB stb 0 PWL($stb)\n"
    append stim "VT0 trip0 0 PWL(0 0 [expr {$t0a - 1e-9}] 0 $t0a {vsup} [expr {$t1a - 1e-9}] {vsup} $t1a 0)\n"
    append stim "VT1 trip1 0 PWL(0 0 [expr {$t1a - 1e-9}] 0 $t1a {vsup} [expr {$t2a - 1e-9}] {vsup} $t2a 0)\n"
    return [list $stim $samples $ten $t0 $tend]
}

proc fsense::bench_seq {form} {
    set jl {}
    lassign [stim_seq] stim samples ten t0 tend
    foreach cd [conditions $form] {
        lassign $cd c t v r
        if {$form eq "full" && $r ne "typ"} continue
        set ctl "op\nlet iref = -i(vdd)\necho \"FSREF \$&iref\"\n"
        foreach m {intact blown marginal} {
            append ctl [sel $m]
            append ctl "tran 0.2n [expr {$tend + 400e-9}]\n"
            append ctl "meas tran iidle avg i(vddrp) from=[expr {$tend + 300e-9}] to=[expr {$tend + 400e-9}]\n"
            append ctl "meas tran ion avg i(vddrp) from=[expr {$t0 - 200e-9}] to=[expr {$t0 - 1e-9}]\n"
            append ctl "meas tran qbit integ i(vddrp) from=$t0 to=$tend\n"
            append ctl "meas tran qen integ i(vddrp) from=$ten to=$t0\n"
            append ctl "meas tran pgset find v(pg) at=[expr {$t0 - 1e-9}]\nmeas tran pgfin find v(pg) at=[expr {[lindex $samples end] - 1e-9}]\n"
            set j 0
            foreach {lvl ts tstb} $samples {
                append ctl "meas tran o$j find v(out) at=$ts\n"
                append ctl "let ta$j = -1\nmeas tran ta$j when v(xfs.oai)=[expr {$v / 2.0}] fall=1 from=$tstb\n"
                append ctl "let tb$j = -1\nmeas tran tb$j when v(xfs.obi)=[expr {$v / 2.0}] fall=1 from=$tstb\n"
                incr j
            }
            append ctl "echo \"FSSEQ $m \$&iidle \$&ion \$&qbit \$&qen \$&pgset \$&pgfin \$&o0 \$&o1 \$&o2 \$&ta0 \$&tb0 \$&ta1 \$&tb1 \$&ta2 \$&tb2\"\ndestroy tran1\n"
        }
        lappend jl [list seq_${c}_${t}_${v}_$r [deck $c $t $v $r $stim $ctl]]
    }
    flow::note "  FS_EPB/FS_IQ: [llength $jl] points, sequencer timing"
    return $jl
}

# The wrong reads of the fuse models at point k (intact must never read BLOWN, blown always), from the
# trip decks' reads (parse_pvt); each makes the point's FS_MARGIN 0.
proc fsense::wrong_reads {k} {
    variable reads
    variable levels
    set wrong {}
    foreach {lvl bits nom} $levels {
        if {[dict get $reads $k $lvl intact] != 0} { lappend wrong "intact reads BLOWN at $lvl" }
        if {[dict get $reads $k $lvl blown] != 1} { lappend wrong "blown reads INTACT at $lvl" }
    }
    return $wrong
}

# All benches; returns records. only: spec IDs wanted (empty: all).
proc fsense::run_all {form {only {}}} {
    variable trips
    variable rfuse
    variable reads
    variable mc
    variable energy
    variable bias
    variable levels
    variable tclk
    set trips {}
    set rfuse {}
    set reads {}
    set mc {}
    set energy {}
    set bias {}
    set recs {}
    set jl {}
    set do_trip [flow::wants $only FS_RTRIP_SPREAD FS_MARGIN FS_MARGINAL FS_TRIP]
    # FS_RTRIP (the trips in ohm) needs the trip decks alone, no Monte Carlo
    set do_rtrip [flow::wants $only FS_RTRIP]
    set do_seq [flow::wants $only FS_EPB FS_IQ]
    # the global + mismatch MC is judged only by FS_RTRIP_SPREAD; the envelope and the margins need the
    # mismatch sigma of each point
    set do_mctotal [flow::wants $only FS_RTRIP_SPREAD]
    set nmc 0
    set outs {}
    if {$do_trip && $flow::first_catch} {
        # A planted fault's check (flow::first_catch) runs the trip decks first: where a fuse model reads
        # wrong at a point, its FS_MARGIN is 0 whatever the mismatch sigma (the rule below), so that
        # figure is known before the mismatch MC; where it catches the fault (flow::enough), the check
        # stops there. Otherwise the MC runs after, and the trip decks' outputs are kept.
        set outs [flow::run_parallel fsense [bench_pvt $form]]
        parse_pvt $outs $form
        set early {}
        foreach cd [conditions $form] {
            set k [cond {*}$cd]
            set wrong [wrong_reads $k]
            if {[llength $wrong]} {
                lappend early [list FS_MARGIN $k 0.0 x "[join $wrong {; }]: the margin is 0 whatever the mismatch sigma (the check of a planted fault stopped here, before the mismatch Monte Carlo)"]
            }
        }
        if {[llength $early] && [flow::enough $early]} {
            return [lmap r $early { if {![flow::wants $only [lindex $r 0]]} continue; set r }]
        }
    }
    if {$do_trip} {
        if {$do_mctotal} {
            lassign [bench_mc $form] nmc mcjobs
            lappend jl {*}$mcjobs
        }
        lassign [bench_mm $form] nmm mmjobs
        lappend jl {*}$mmjobs
        if {![dict size $outs]} { lappend jl {*}[bench_pvt $form] }
    } elseif {$do_rtrip} {
        lappend jl {*}[bench_pvt $form]
    }
    if {$do_seq} { lappend jl {*}[bench_seq $form] }
    set t0 [clock milliseconds]
    set outs [dict merge $outs [flow::run_parallel fsense $jl]]
    flow::note "  fsense: [llength $jl] ngspice runs in [expr {([clock milliseconds] - $t0) / 1000.0}] s"

    if {$do_rtrip} {
        parse_pvt $outs $form
        # the trip of each level in ohm at each point (info): what the README and about.md state as the
        # design's trip levels, held against them by flow/stated.tcl
        foreach cd [conditions $form] {
            set k [cond {*}$cd]
            foreach {lvl bits nom} $levels {
                set tr [dict get $trips $k $lvl]
                if {$tr < 0} {
                    lappend recs [list FS_RTRIP $k/$lvl fail ohm "no trip found ([expr {$tr == -1 ? "never BLOWN" : "always BLOWN"}])"]
                    continue
                }
                lappend recs [list FS_RTRIP $k/$lvl $tr ohm "trip resistance of the $lvl level (bisection on the fuse resistor, one sense per step)"]
            }
        }
    }
    if {$do_trip} {
        parse_pvt $outs $form
        # nominal: tt/27/1.20/res_typ (bench_pvt runs it even where -corners leaves tt out)
        set nomk [cond tt 27 1.20 typ]
        # Global + mismatch MC (the judged mc row) and the mismatch-only MC of every point (its sigma is that
        # point's envelope and margin sigma: the corners already hold the global spread).
        set total [mc_samples $outs mc_total $nmc]
        set mm {}
        foreach cd [mm_points $form] {
            lassign $cd c t v r
            dict set mm [cond $c $t $v $r] [mc_samples $outs [mm_prefix $c $t $v $r] $nmm]
        }
        # bias distributor: its current against the reference's, over MC (the ratio the mirrors must hold)
        set ratios {}
        if {$do_mctotal} { dict set ratios total [dict get $total ratios] }
        if {[dict exists $mm $nomk]} { dict set ratios local [dict get $mm $nomk ratios] }
        dict for {kind xs} $ratios {
            lassign [stats $xs] mu sd
            dict set mc bias/$kind [list $mu $sd $xs]
            lappend recs [list BIAS_RATIO mc/tt/27/1.20/$kind/n=[llength $xs] [expr {100.0 * $sd / $mu}] % \
                              "I(MPD, PG diode)/I(reference) mu [format %.4f $mu], sigma/mu ([expr {$kind eq "total" ? "global + mismatch" : "mismatch, at tt/27/1.20/res_typ"}])"]
        }
        foreach cd [conditions $form] {
            lassign $cd c t v r
            lassign [dict get $bias [cond $c $t $v $r]] ib ir
            lappend recs [list BIAS_I [cond $c $t $v $r] [expr {$ib * 1e6}] uA \
                              "PG diode MPD current (EN=1); reference supply [format %.3f [expr {$ir * 1e6}]] uA, ratio [format %.4f [expr {$ib / $ir}]]"]
        }
        # the mismatch sigma/mu of each point and level (1.0, failing every envelope, where a sample found no trip)
        set rel {}
        set relnote {}
        dict for {k d} $mm {
            foreach {lvl bits nom} $levels {
                lassign [dict get $d $lvl] mu sd good bad
                dict set mc mm/$k/$lvl [list $mu $sd $good]
                if {$k eq $nomk} { dict set mc local/$lvl [list $mu $sd $good] }
                if {$bad || $mu <= 0} {
                    dict set rel $k $lvl 1.0
                    dict set relnote $k $lvl "sigma/mu taken as 100 %: no trip in $bad of $nmm mismatch-only MC samples"
                } else {
                    dict set rel $k $lvl [expr {$sd / $mu}]
                    dict set relnote $k $lvl "sigma/mu [format %.2f [expr {100.0 * $sd / $mu}]] % (mismatch-only MC, n=$nmm, seeds $fsense::seed..)"
                }
            }
        }
        if {$do_mctotal} {
            foreach {lvl bits nom} $levels {
                lassign [dict get $total $lvl] mu sd good bad
                dict set mc total/$lvl [list $mu $sd $good]
                if {$bad || $mu <= 0} {
                    lappend recs [list FS_RTRIP_SPREAD mc/tt/27/1.20/$lvl/n=$nmc fail % "no trip found in $bad of $nmc samples"]
                    continue
                }
                set mmtxt ""
                if {[dict exists $rel $nomk $lvl]} {
                    set mmtxt "; mismatch only at tt/27/1.20/res_typ: [dict get $relnote $nomk $lvl]"
                }
                lappend recs [list FS_RTRIP_SPREAD mc/tt/27/1.20/$lvl/n=$nmc [expr {100.0 * $sd / $mu}] % \
                                  "mu [format %.1f $mu] ohm, sigma [format %.1f $sd] ohm (global + mismatch)$mmtxt"]
            }
        }
        foreach cd [conditions $form] {
            lassign $cd c t v r
            set k [cond $c $t $v $r]
            lassign [dict get $rfuse $k] ri rb rm
            set mlist {}
            set mnote {}
            set snote {}
            set mk [cond {*}[mm_source $form $c $t $v $r]]
            foreach {lvl bits nom} $levels {
                set tr [dict get $trips $k $lvl]
                set tn [dict get $trips $nomk $lvl]
                set s [dict get $rel $mk $lvl]
                lappend snote "$lvl [format %.2f [expr {100.0 * $s}]]"
                if {$tr < 0 || $tn < 0} {
                    lappend recs [list FS_RTRIP_SPREAD $k/$lvl fail "x nominal" "no trip found ([expr {$tr == -1 ? "never BLOWN" : "always BLOWN"}])"]
                    lappend mlist 0.0
                    lappend mnote "$lvl: no trip"
                    continue
                }
                set lo [expr {$tr * (1 - 3 * $s) / $tn}]
                set hi [expr {$tr * (1 + 3 * $s) / $tn}]
                set worst [spread_figure $lo $hi]
                lappend recs [list FS_RTRIP_SPREAD $k/$lvl $worst "x nominal" \
                                  "trip [format %.1f $tr] ohm, trip -+3 sigma = [format %.3f $lo]..[format %.3f $hi] x [format %.1f $tn] ohm; sigma at [expr {$mk eq $k ? "this point" : $mk}]: [dict get $relnote $mk $lvl]"]
                set mi [expr {$tr * (1 - 3 * $s) / $ri}]
                set mb [expr {$rb / ($tr * (1 + 3 * $s))}]
                lappend mlist $mi $mb
                lappend mnote "$lvl [format %.2f $mi]/[format %.2f $mb]"
            }
            # margin-read trip levels against the normal trip at this point (FS_TRIP)
            set tnorm [dict get $trips $k normal]
            foreach lvl {mlow mhigh} {
                set tl [dict get $trips $k $lvl]
                if {$tl < 0 || $tnorm < 0} {
                    lappend recs [list FS_TRIP $k/$lvl fail "x normal" "no trip found at [expr {$tl < 0 ? $lvl : {normal}}]"]
                    continue
                }
                lappend recs [list FS_TRIP $k/$lvl [trip_ratio $tl $tnorm] "x normal" \
                                  "$lvl trip [format %.1f $tl] ohm / normal trip [format %.1f $tnorm] ohm"]
            }
            # reads of the fuse models: intact never BLOWN, blown always BLOWN; any wrong read fails the margin
            set wrong [wrong_reads $k]
            set m [margin_figure $mlist]
            if {[llength $wrong]} { set m 0.0 }
            lappend recs [list FS_MARGIN $k $m x \
                              "intact [format %.1f $ri] ohm, blown [format %.0f $rb] ohm; trip-3s/intact / blown/trip+3s: [join $mnote {, }]; sigma/mu (mismatch MC at [expr {$mk eq $k ? "this point" : $mk}], n=$nmm) % [join $snote {, }][expr {[llength $wrong] ? "; [join $wrong {; }]" : ""}]"]
            # marginal: BLOWN at margin-low, INTACT at margin-high; intact and blown agree at all levels
            set ok [expr {[dict get $reads $k mlow marginal] == 1 && [dict get $reads $k mhigh marginal] == 0 && ![llength $wrong]}]
            lappend recs [list FS_MARGINAL $k [expr {$ok ? "pass" : "fail"}] "" \
                              "marginal [format %.0f $rm] ohm reads ML/N/MH = [dict get $reads $k mlow marginal][dict get $reads $k normal marginal][dict get $reads $k mhigh marginal]"]
        }
    }
    if {$do_seq} {
        set ncyc_bias 112
        set seqsamples [lindex [stim_seq] 1]
        foreach cd [conditions $form] {
            lassign $cd c t v r
            set name seq_${c}_${t}_${v}_$r
            if {![dict exists $outs $name]} continue
            set out [dict get $outs $name]
            set k [cond $c $t $v $r]
            regexp -line {^FSREF (\S+)$} $out -> iref
            set iidles {}
            set epb {}
            set tds {}
            set okseq 1
            set rd {}
            foreach {- m iidle ion qbit qen pgset pgfin o0 o1 o2 ta0 tb0 ta1 tb1 ta2 tb2} \
                [regexp -all -inline -line {^FSSEQ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $out] {
                set iidle [expr {-$iidle}]
                lappend iidles $iidle
                set td0 [expr {$ta0 > 0 && $tb0 > 0 ? min($ta0, $tb0) : max($ta0, $tb0)}]
                set td1 [expr {$ta1 > 0 && $tb1 > 0 ? min($ta1, $tb1) : max($ta1, $tb1)}]
                set td2 [expr {$ta2 > 0 && $tb2 > 0 ? min($ta2, $tb2) : max($ta2, $tb2)}]
                set ion [expr {-$ion}]
                set tbit [expr {13 * $tclk}]
                # energies above idle (joule): EN edge and settling, bias on for 112 cycles, one bit's senses
                set e_en [expr {(-$qen - $ion * 8 * $tclk) * $v}]
                set e_bias [expr {($ion - $iidle) * $v * $ncyc_bias * $tclk}]
                set e_bit [expr {(-$qbit - $ion * $tbit) * $v}]
                set e [expr {($e_en + $e_bias + 8 * $e_bit) / 8.0 * 1e12}]
                lappend epb $e
                dict set energy $k $m [list $e [expr {$e_bit * 1e12}] [expr {$e_bias * 1e12}] [expr {$e_en * 1e12}] [expr {($ion - $iidle) * 1e9}]]
                foreach x [list $td0 $td1 $td2] {tstb} [lmap {a b cc} $seqsamples {set cc}] {
                    if {$x > 0} { lappend tds [expr {$x - $tstb}] } else { set okseq 0 }
                }
                set want [dict get {intact {0 0 0} blown {1 1 1} marginal {1 0 *}} $m]
                foreach o [list $o0 $o1 $o2] w $want {
                    set b [expr {$o > $v / 2.0 ? 1 : 0}]
                    if {$w ne "*" && $b != $w} { set okseq 0 }
                    append rd $b
                }
                append rd " "
                dict set energy $k pgerr [expr {($pgset - $pgfin) * 1e3}]
            }
            set e [largest $epb]
            set iidle [largest $iidles]
            set tmax [expr {[llength $tds] ? [largest $tds] * 1e9 : -1}]
            dict set energy $k tdec $tmax
            dict set energy $k iidle $iidle
            dict set energy $k okseq $okseq
            lappend recs [list FS_EPB [join [list $c $t $v] /] $e pJ/bit \
                              "bias + fuse sense, worst fuse; decision [format %.2f $tmax] ns after STB; PG at the first sense [format %+.1f [dict get $energy $k pgerr]] mV from settled; seq-timed reads ML/MH/N intact/blown/marginal = [string trim $rd][expr {$okseq ? "" : " WRONG"}]"]
            lappend recs [list FS_IQ [join [list $c $t $v] /] [expr {($iidle + $iref) * 1e6}] uA \
                              "reference [format %.3f [expr {$iref * 1e6}]] uA + bias distributor and fuse sense idle (EN=0 after a read) [format %.2f [expr {$iidle * 1e9}]] nA"]
        }
    }
    return $recs
}

# ---------------------------------------------------------------- equivalence cases
# Each cheaper method of the benches against the method it replaced, at one point (the test command runs
# them: fsense::equiv_cases lists them, fsense::equiv NAME RECS returns {old X new Y}). The old method is
# reachable only through these cases (the method argument of fsense::ctl_bisect); the short and full forms
# always use the new one.
proc fsense::equiv_cases {} {
    variable mc_chunk
    variable seed
    set nomk [cond tt 27 1.20 typ]
    set cases {}
    # tol 1e-4 relative: where the carried offset predicts the bisection's final cell, the trip is that cell's
    # centre as with the full bisection (agreeing to the printed 6 digits); a wrong cell is a whole 0.24 % off.
    lappend cases [dict create name fs_search_pvt id FS_TRIP cond $nomk/mhigh unit "x normal" kind rel tol 1e-4 \
        what "trip search carrying the comparator's offset from the normal level (2 senses verify the predicted bisection cell) against the full bisection at every level, search_pvt (+-8 %, 6 steps): FS_TRIP margin-high/normal trip at tt/27/1.20/res_typ"]
    # tol 1e-3 relative: the same samples give the same trips to 6 digits, so sigma/mu (~1 % from 5 trips of
    # ~1e3 ohm) agrees to ~1e-4; one sample moved by one search cell (0.37 %) moves it by several %.
    foreach {lvl txt} {mlow margin-low mhigh margin-high} {
        lappend cases [dict create name fs_search_mm_$lvl id FS_RTRIP_SPREAD cond mm/$nomk/$lvl/chunk0/n=$mc_chunk unit % kind rel tol 1e-3 \
            what "trip search carrying the comparator's offset against the full bisection at every level, search_mm (+-3 %, 4 steps): mismatch-only sigma/mu of the $txt trip over Monte Carlo chunk 0 ($mc_chunk samples, seed $seed) at tt/27/1.20/res_typ"]
    }
    return $cases
}

# Outputs of the equivalence decks, by job name (the mm chunk pair serves both fs_search_mm cases).
namespace eval fsense { variable equiv_outs {} }

# reuse: job name -> the short form's job of the same run whose deck may be the same (its folder
# $flow::build/sim/fsense/<name>): where that deck's text is this job's and its log is there, its output is
# taken instead of simulating the same deck again (the test command runs the cases in the block's folder,
# after its short form).
proc fsense::equiv_run {jobs {reuse {}}} {
    variable equiv_outs
    set todo {}
    foreach j $jobs {
        lassign $j name text
        if {[dict exists $equiv_outs $name]} continue
        if {[dict exists $reuse $name]} {
            set s [dict get $reuse $name]
            set cir [file join $flow::build sim fsense $s $s.cir]
            set log [file join $flow::build sim fsense $s $s.log]
            if {[file exists $cir] && [file exists $log] && [flow::read_file $cir] eq $text} {
                flow::note "  equivalence: $name is the short form's deck $s of this run: its output is taken"
                dict set equiv_outs $name [flow::read_file $log]
                continue
            }
        }
        lappend todo $j
    }
    if {[llength $todo]} {
        dict for {name out} [flow::run_parallel fsense_equiv $todo] { dict set equiv_outs $name $out }
    }
    return [lmap j $jobs { dict get $equiv_outs [lindex $j 0] }]
}

proc fsense::equiv_trip_ratio {out lvl} {
    set d [dict get [parse_trips $out] {}]
    set n [dict get $d normal]
    set l [dict get $d $lvl]
    if {$n <= 0 || $l <= 0} { return fail }
    return [trip_ratio $l $n]
}

proc fsense::equiv_record {recs id cond} {
    foreach r $recs { if {[lindex $r 0] eq $id && [lindex $r 1] eq $cond} { return [lindex $r 2] } }
    return ""
}

proc fsense::equiv {name recs} {
    variable search_mm
    variable mc_chunk
    set case ""
    foreach c [equiv_cases] { if {[dict get $c name] eq $name} { set case $c } }
    if {$case eq ""} { flow::die "no fuse-sense equivalence case '$name' (cases: [lmap c [equiv_cases] {dict get $c name}])" }
    set id [dict get $case id]
    set cnd [dict get $case cond]
    switch -- $name {
        fs_search_pvt {
            set jobs [list [pvt_job tt 27 1.20 typ direct bisect eqbisect]]
            set new [equiv_record $recs $id $cnd]
            if {$new eq ""} { lappend jobs [pvt_job tt 27 1.20 typ direct carry eqnew] }
            set outs [equiv_run $jobs]
            set old [equiv_trip_ratio [lindex $outs 0] mhigh]
            if {$new eq ""} { set new [equiv_trip_ratio [lindex $outs 1] mhigh] }
        }
        fs_search_mm_mlow - fs_search_mm_mhigh {
            set lvl [expr {$name eq "fs_search_mm_mlow" ? "mlow" : "mhigh"}]
            lassign [mc_lib local tt typ] moslib reslib
            set jobs [concat [mc_jobs eqmm_bisect $mc_chunk tt 27 1.20 typ $moslib $reslib $search_mm direct bisect 0] \
                          [mc_jobs eqmm_carry $mc_chunk tt 27 1.20 typ $moslib $reslib $search_mm direct carry 0]]
            set res {}
            # the new method's chunk is the short form's chunk 0 at this point (same seed, search and libraries)
            foreach j $jobs out [equiv_run $jobs [dict create eqmm_carry_0 [mm_prefix tt 27 1.20 typ]_0]] {
                lassign [dict get [mc_samples [dict create x_0 $out] x $mc_chunk] $lvl] mu sd good bad
                lappend res [expr {$bad || $mu <= 0 ? "fail" : 100.0 * $sd / $mu}]
            }
            lassign $res old new
        }
    }
    return [dict create old $old new $new]
}

# Curves and samples for the datasheet plots: trips.tsv (condition level ohm), mc.tsv (kind/level value).
proc fsense::dump {dir} {
    variable trips
    variable mc
    file mkdir $dir
    set t {}
    dict for {k d} $trips { dict for {lvl v} $d { lappend t "$k\t$lvl\t$v" } }
    flow::write_file [file join $dir trips.tsv] "[join $t \n]\n"
    set m {}
    dict for {key v} $mc { foreach x [lindex $v 2] { lappend m "$key\t$x" } }
    flow::write_file [file join $dir mc.tsv] "[join $m \n]\n"
}
