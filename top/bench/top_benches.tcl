# Top-level bench of the fuse read path: top/top.sch (reference, bias distributor, fuse sense, Kelvin fuse
# mux, shadow latch, input buffers) with the fuses and the digital sequencer as bench elements, one ngspice
# transient per PVT point. run_all returns records {id cond value unit note}; cond is
# "corner/temp/vdd/res_<r>" (the resistor corner of the fuses and the fuse-sense replica is part of it).
#
#   top::setup                  netlists top.sch (whole hierarchy), checks its pins, puts a 0 V ammeter into
#                               the VDD pin of every block and of every input buffer (in the bench's copy of
#                               the netlist), builds the sequencer (blocks/seq/fuse_read_dig.v +
#                               fuse_read_seq.v) with Verilator for d_cosim
#   top::run_all form ?only?    one transient per PVT point (top::conditions; short: 3, full: 135) and the
#                               input buffers' count deck per MOS/T/VDD point (blocks/inbuf/bench),
#                               flow::jobs (FLOW_JOBS, else one per core) ngspice processes at a time
#   top::plan form              what a form simulates (for flow/spec_check.tcl; runs nothing)
#   top::equiv_cases, top::equiv NAME RECS   the test command's equivalence cases (the two-phase transient
#                               against one transient from 0 V; the energy by block against half the step)
#
# One power-up and read per point, simulated in two phases (top::deck, top::run_points): phase 1 from 0 V
# to a hand-off 2.5 us before pgood at a coarse step, writing every node voltage; phase 2 from them to
# the end at tmax. On the time axis of the whole:
#   0 .. 1 us    VDD ramps 0 -> VDD from the all-zero state; rst_n (chip reset) released at 0.5 us
#   t_pg         power-good (the chip's supply supervisor, a bench source) rises pg_delay after VDD
#                crosses 1.08 V; the sequencer (10 MHz) enables the bias, settles 8 cycles and reads the
#                8 fuses (margin-low, margin-high, normal each; normal loaded into the latch), then done
#   after done   bias EN = 0: idle window, mean supply current
# The sequencer's outputs reach the macro's 22 digital input pins through kit standard cells
# (sg13g2_buf_1, the sequencer's output gates) on their own supply VDRV; the macro buffers each input
# (blocks/inbuf) on VDD. No behavioural source sits between the sequencer and the macro.
# Records:
#   TOP_READ  pass/fail: latched byte = the pattern's normal reads (the marginal bit not judged on its
#             value), marginal flag on the marginal bit(s) only, marginal_any and done set, every Q and
#             every comparator decision resolved (beyond 20/80 % of VDD where the sequencer samples it)
#   RD_TIME   pgood rising to done (us)
#   RD_EPB    (integral of I(VDD) from pgood to done - I(idle after done) x that time) x VDD / 8 (pJ/bit):
#             the whole macro on VDD, its input buffers included. Judged only when its second measurement
#             agrees (else the figure is "fail", the two measurements in the note):
#               (a) the sum over the per-block ammeters (reference, bias, fuse sense, latch, each input
#                   buffer; the fuse mux has no supply pin) of the same integral, within xchk_sum of the
#                   total: the energy by block accounts for the whole supply;
#               (b) the input buffers' switching energy against a count from another deck: each buffer's
#                   ammeter over the read above idle, less its static current while its input is high
#                   (measured in place) times the time it is high, against the rising and falling edges
#                   of its input during the read (this deck) times the energy per edge of that buffer as
#                   drawn (the input buffers' count deck, blocks/inbuf/bench); each input group (EN, SEN,
#                   STB, TRIP, SEL, LD, CLR) within xchk_buf of the count.
#   RD_EPB_NOBUF (info) the same for the analog blocks alone (RD_EPB without the input buffers' ammeters)
#   RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF (info) the energy by block (pJ/bit), each ammeter's charge
#             above its own idle current, integrated by the simulator's own steps (top::cint)
#   RD_EPB_DRV (info) the sequencer's output gates on VDRV over the same window (beside RD_EPB, not in it;
#             the sequencer's logic itself is a Verilator model here and draws nothing)
#   SUB_IQ    I(VDD) after done: reference + bias (EN=0) + fuse sense + mux + latch + input buffers (uA)
#
# Resistor corner (the fuse models and the fuse-sense replica are kit resistors): the full form runs every
# resistor corner at every MOS/T/VDD point; the short form pairs them as the fuse-sense short form does
# (flow::res_conditions, flow::res_reason).

source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. blocks inbuf bench inbuf_benches.tcl]

namespace eval top {
    variable here [file normalize [file dirname [info script]]]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable netlist ""
    variable so ""
    variable pins {VDD VSS F7 F6 F5 F4 F3 F2 F1 F0 EN SEN STB TRIP1 TRIP0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2
        SEL1 SEL0 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR OUT Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VREF
        TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
    # the pattern file (tests/cases); TOP_PATTERN in the environment names another one
    variable pattern_file [file join $root tests cases top_pattern.txt]
    # timing (s)
    variable t_ramp 1e-6
    variable t_rst 0.5e-6
    variable tclk 100e-9
    # Power-good delay after VDD crosses 1.08 V. The reference has no enable and starts with the supply:
    # its start-up (VDD crossing 1.08 V to Vref within 1 %, REF_TSTART) measured worst 28.8 us over the
    # full PVT grid (ss/-40/1.08, blocks/ref/datasheet.md). The sequencer then needs only the bias to
    # settle (SETTLE_CYC = 8 cycles), so pgood must wait for the reference: 35 us = 28.8 us + ~20 %
    # margin for reference sizing changes and mismatch (its start-up is not spread in Monte Carlo).
    variable pg_delay 35e-6
    # sequencer cycles from the first clock edge that sees pgood to done (blocks/seq/README.md), used only
    # to size the transient; done itself is measured
    variable seq_cycles 115
    # after done: bias off settling, then the idle window
    variable t_idle_wait 1.5e-6
    variable t_idle 2e-6
    # transient maximum step. 10 ns (the step study in top/README.md, made at tt/27 C only) read the
    # comparator right everywhere but latched wrong bits at 10 of the 45 full-grid points (tt/-40/1.08,
    # ss/-40/1.32, ff/-40/1.32, ...): steps across the latch load. 2 ns latches A5 there (3.3 min a point).
    variable tmax 2e-9
    # the clock starts this long before pgood
    variable clk_lead 1e-6
    # the supply current before pgood (SUB_IQ's note) is averaged over this window
    variable t_pre 2e-6
    # Two-phase transient (top::deck, top::handoff). Phase 1 runs from the all-zero state to the hand-off
    # at a coarse step and writes every node voltage there; phase 2 starts from them (.ic) at tmax and
    # runs to the end. Before pgood nothing switches: the supply has ramped (1 us), the sequencer is
    # held in reset, its clock has not started, and the analog top only settles (the reference's
    # start-up, tens of us). Phase 1 needs no more than to follow that settling; the step study in
    # top/README.md gives its step and the figures of both methods.
    # tmax1: phase 1's maximum step, 10 times tmax. The slowest thing phase 1 follows is the reference's
    #   start-up (28.8 us worst); 20 ns is 1/1400 of it, and the 1 us supply ramp gets 50 steps besides
    #   the breakpoints of its source. 100 ns (the first choice) stopped the main job at
    #   ff/-40/1.08/res_bcs ("Timestep too small" at 0.25 us, in the supply ramp; full form of d287a56);
    #   50 ns ran there; 20 ns ran phase 1 at all 135 points of the full form (working tree of 2026-12-18,
    #   about 10 CPU-s a point against 4).
    # t_settle: phase 2 starts this long before the earlier of the clock's start and the window of the
    #   supply current before pgood, so that the released .ic settles before anything is measured.
    variable tmax1 20e-9
    variable t_settle 0.5e-6
    # The energy by block (RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF, _DRV): each block's ammeter current is
    # integrated by the simulator itself, a current-controlled current source into a capacitor of
    # cint (top::deck), instead of the trapezoidal sum of its saved points (meas integ). ngspice takes a
    # backward-Euler step after each breakpoint (every clock and bridge edge, where the blocks switch);
    # the trapezoidal sum of such a step is not the charge the step moved, and the error is a share of
    # each edge's charge that depends on where the steps fall: the latch, buffers and output gates
    # moved 3..56 % between 2, 1 and 0.5 ns (top/README.md). The capacitor is integrated with the
    # circuit's own steps, so it holds the charge the block's capacitances took. 1 nF keeps its node
    # below 1 V (rshunt's 1e12 ohm leaks under 1 pA from it).
    variable cint 1e-9
    # per-fuse-pad capacitance (pad, wiring)
    variable cpad 50f
    variable results {}
    # the sequencer's digital outputs that drive the macro's input pins (d_cosim port -> top pin)
    variable drives {biasen_d EN sen_d SEN stb_d STB tr1_d TRIP1 tr0_d TRIP0 s7_d SEL7 s6_d SEL6 s5_d SEL5
        s4_d SEL4 s3_d SEL3 s2_d SEL2 s1_d SEL1 s0_d SEL0 l7_d LD7 l6_d LD6 l5_d LD5 l4_d LD4 l3_d LD3
        l2_d LD2 l1_d LD1 l0_d LD0 clr_d CLR}
    # the ammeters: block instance of top.sch -> meter name (top level), and each input buffer's
    # (meter name -> {instance input}), filled by top::meter
    variable blockmeters {XREF REF XBIAS BIAS XFS FS XLAT LATCH XBUF BUF}
    variable bufmeters {}
    # Second measurement of RD_EPB.
    # (a) The per-block sum against the total (relative). It is the same supply split by ammeters, so it
    #     differs only by the solver's current error (1 % is wide): it shows a load on VDD that no ammeter
    #     sees, and is not a second physical measurement.
    # (b) The independent one: each input group's measured switching energy against the count deck's. It
    #     holds the buffers in place (real gates as load, whose input charge moves with the state of the
    #     gate's other inputs) against one edge in isolation on a rated capacitor: measured/counted came
    #     out at 0.80..1.17 over the short form's points for the groups with 15..48 edges, so 40 % holds
    #     them and still fails a factor of 2 either way (a buffer at four times its size measured 3.4 x
    #     its count; one whose supply is not VDD, nothing). The absolute floor, about one edge of one
    #     buffer, is for the groups with one edge per read (EN, CLR): in place the CLR buffer's ammeter
    #     also returns charge while the latch it clears is written (-4.3 fC over the read at ss/-40/1.08
    #     against its 3.35 fC falling edge), so those two are held to about one edge: a buffer at three
    #     times its size or more fails there, a missing one does not.
    variable xchk_sum 0.01
    variable xchk_buf 0.40
    variable xchk_floor 5e-15
}

# The sequencer for d_cosim: Verilator through ngspice's vlnggen script, rebuilt when a source is newer.
# The build is a job (flow::run_jobs), so that it goes into the test's job queue like the decks.
proc top::build_dig {} {
    variable root
    variable so
    set srcs [list [file join $root blocks seq fuse_read_dig.v] [file join $root blocks seq fuse_read_seq.v]]
    foreach s $srcs { if {![file exists $s]} { flow::die "no Verilog source $s" } }
    if {[auto_execok verilator] eq ""} { flow::die "verilator is not on PATH (needed for the d_cosim sequencer)" }
    set dir [flow::mkdir $flow::build top dig]
    set so [file join $dir fuse_read_dig.so]
    set stale [expr {![file exists $so]}]
    foreach s $srcs { if {!$stale && [file mtime $s] > [file mtime $so]} { set stale 1 } }
    if {!$stale} { return $so }
    flow::note "top: building the sequencer for d_cosim (Verilator, vlnggen).."
    file delete -force $so [file join $dir fuse_read_dig_obj_dir]
    set res [flow::run_jobs "top build" [list [list vlnggen [list ngspice -- vlnggen --top-module fuse_read_dig {*}$srcs] $dir]]]
    lassign [dict get $res vlnggen] code msg
    if {![file exists $so]} { flow::die "building $so with vlnggen failed (exit code $code):\n$msg" }
    return $so
}

proc top::setup {} {
    variable root
    variable netlist
    variable pins
    flow::require_kit
    if {[info exists ::env(TOP_PATTERN)]} { set top::pattern_file [file normalize $::env(TOP_PATTERN)] }
    set net [flow::netlist [file join $root top top.sch]]
    # a private copy: another run netlisting the same schematic cannot pull the file from under a job
    set netlist [file join [flow::mkdir $flow::build sim top_nets] top.spice]
    file copy -force $net $netlist
    set got [flow::subckt_pins $netlist]
    if {$got ne [regexp -all -inline {\S+} $pins]} { flow::die "top netlist pins are '$got', the bench expects '[join $pins]'" }
    # the blocks inside must be there with the pins the top was drawn against
    foreach {sub want} {
        ref {VDD VSS VREF PBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
        bias {VDD VSS PBIAS EN PG}
        fsense {VDD VSS PG FORCE SENSE SEN STB TRIP1 TRIP0 OUT}
        fmux {FORCE SENSE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 F7 F6 F5 F4 F3 F2 F1 F0 VSS}
        latch {VDD VSS D LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0}
        inbuf {VDD VSS EN SEN STB TRIP1 TRIP0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR EN_BUF SEN_BUF STB_BUF TRIP1_BUF TRIP0_BUF SEL7_BUF SEL6_BUF SEL5_BUF SEL4_BUF SEL3_BUF SEL2_BUF SEL1_BUF SEL0_BUF LD7_BUF LD6_BUF LD5_BUF LD4_BUF LD3_BUF LD2_BUF LD1_BUF LD0_BUF CLR_BUF}
    } {
        if {![regexp -line "^\\.subckt $sub (.*)\$" [joined [flow::read_file $netlist]] -> p]} { flow::die "top netlist has no subcircuit $sub" }
        set p [regexp -all -inline {\S+} $p]
        if {$p ne $want} { flow::die "top netlist: $sub pins are '$p', the top expects '$want'" }
    }
    flow::write_file $netlist [meter [flow::read_file $netlist]]
    # the input buffers' count deck (the second measurement of RD_EPB)
    inbuf::setup
    read_pattern
    build_dig
}

# Netlist text with continuation lines joined.
proc top::joined {text} {
    return [regsub -all {\n\+} $text { }]
}

# The bench's copy of the top netlist with a 0 V ammeter in the VDD pin of each block instance of the top
# (VM_<name> inside .subckt top) and of each input buffer (VM_B<k> inside .subckt inbuf). A block must have
# its VDD pin on VDD; an input buffer whose VDD pin is elsewhere gets no ammeter and counts as drawing
# nothing from VDD, which the second measurement of RD_EPB (the count) shows.
proc top::meter {text} {
    variable blockmeters
    variable bufmeters
    set text [joined $text]
    # VDD pin position of each subcircuit
    set vpos {}
    foreach {- sub pins} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $text] {
        set i [lsearch -exact [regexp -all -inline {\S+} $pins] VDD]
        if {$i >= 0} { dict set vpos $sub $i }
    }
    set out {}
    set in ""
    set bufmeters {}
    set k 0
    foreach l [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $l -> in]} { lappend out $l; continue }
        if {[string match .ends* $l]} { set in ""; lappend out $l; continue }
        set w [regexp -all -inline {\S+} $l]
        set inst [lindex $w 0]
        # the subcircuit an instance line calls: its last word that is not a parameter
        set sub [lindex [lsearch -all -inline -not $w *=*] end]
        if {$in eq "top" && [dict exists $blockmeters $inst] && [dict exists $vpos $sub]} {
            set p [expr {1 + [dict get $vpos $sub]}]
            if {[lindex $w $p] eq "VDD"} {
                set m [dict get $blockmeters $inst]
                lset w $p vdd_m_$m
                lappend out "VM_$m VDD vdd_m_$m 0" [join $w]
                continue
            }
        }
        if {$in eq "inbuf" && $sub eq "inbuf_cell"} {
            incr k
            if {[lindex $w 1] eq "VDD"} {
                lset w 1 vdd_m_b$k
                lappend out "VM_B$k VDD vdd_m_b$k 0"
                dict set bufmeters B$k [list $inst [lindex $w 3]]
            } else {
                dict set bufmeters B$k [list $inst [lindex $w 3] nometer]
            }
            lappend out [join $w]
            continue
        }
        lappend out $l
    }
    foreach {inst m} $blockmeters {
        if {![regexp -line "^VM_$m " [join $out \n]]} { flow::die "top netlist: no block instance $inst with its VDD pin on VDD (ammeter VM_$m)" }
    }
    if {$k != 22} { flow::die "top netlist: $k input buffers in .subckt inbuf, 22 expected" }
    return [join $out \n]
}

# The ngspice current vector of an ammeter: a block's (top level) or an input buffer's.
proc top::meter_vec {m} {
    if {[regexp {^B\d+$} $m]} { return "i(v.xtop.xbuf.vm_[string tolower $m])" }
    return "i(v.xtop.vm_[string tolower $m])"
}

# Pattern file: "F<i> model" per fuse, every pad once. Returns dict pad-index -> model.
proc top::read_pattern {} {
    variable pattern_file
    variable pattern
    if {![file exists $pattern_file]} { flow::die "no pattern file $pattern_file" }
    set pattern {}
    set n 0
    foreach line [split [flow::read_file $pattern_file] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![regexp {^F([0-7])$} [lindex $line 0] -> i]} {
            flow::die "$pattern_file line $n: expected 'F<0..7> intact|blown|marginal', got '$line'"
        }
        set m [lindex $line 1]
        if {$m ni {intact blown marginal}} { flow::die "$pattern_file line $n: unknown fuse model '$m' (intact, blown, marginal)" }
        if {[dict exists $pattern $i]} { flow::die "$pattern_file line $n: F$i given twice" }
        dict set pattern $i $m
    }
    for {set i 0} {$i < 8} {incr i} {
        if {![dict exists $pattern $i]} { flow::die "$pattern_file: no line for F$i" }
    }
    return $pattern
}

# PVT points of a form as {corner temp vdd rescorner} (flow::res_conditions, shared with the fuse sense).
proc top::conditions {form} {
    if {$form ni {short full}} { flow::die "unknown form '$form' (short or full)" }
    return [flow::res_conditions $form]
}

proc top::cond {c t v r} { return "$c/$t/$v/res_$r" }

# What a form simulates, from the lists run_all uses (flow/spec_check.tcl reads it; runs nothing).
proc top::plan {form} {
    set pts [lmap cd [conditions $form] { cond {*}$cd }]
    set d [dict create ids {TOP_READ RD_TIME RD_EPB SUB_IQ} points $pts mc {} mc_seed {} mc_kind {} sweeps {}]
    if {$form eq "short"} { dict set d res_reason $flow::res_reason }
    return $d
}

proc top::includes {} {
    variable root
    variable netlist
    set s ""
    # sizes: reference first (the bias distributor's sizes refer to it), then the others
    set sizes [list [file join $root blocks ref ref_sizes.spice]]
    foreach f [lsort [glob -nocomplain [file join $root blocks * *_sizes.spice]]] {
        if {$f ni $sizes} { lappend sizes $f }
    }
    foreach f $sizes { append s ".include $f\n" }
    append s ".include $netlist\n.include [file join $root tests cases fuse_models.spice]\n"
    return $s
}

# Times of one point: VDD crossing 1.08 V, pgood, expected done, stop.
proc top::times {v} {
    variable t_ramp
    variable pg_delay
    variable tclk
    variable seq_cycles
    variable t_idle_wait
    variable t_idle
    if {$v < 1.08} { flow::die "VDD $v V never crosses the 1.08 V power-good threshold" }
    set tx [expr {$t_ramp * 1.08 / $v}]
    set tpg [expr {$tx + $pg_delay}]
    # done is expected ~seq_cycles clocks after pgood; leave 10 cycles of slack before the idle window
    set tdone_max [expr {$tpg + ($seq_cycles + 10) * $tclk}]
    set tstop [expr {$tdone_max + $t_idle_wait + $t_idle}]
    return [list $tx $tpg $tdone_max $tstop]
}

# The clock's first period starts here (the clock starts clk_lead before pgood, in the phase of a clock
# running from t = 0).
proc top::clock_start {v} {
    variable tclk
    variable clk_lead
    lassign [times $v] tx tpg
    return [expr {max(0.0, floor(($tpg - $clk_lead) / $tclk) * $tclk)}]
}

# The hand-off of the two-phase transient (s, on the time axis of one transient from 0 V): t_settle before
# the earlier of the clock's start and the window of the supply current before pgood. It must come after
# the supply ramp and after the chip reset's release, and phase 2 (which gives the sequencer its chip
# reset again from its own start: a fresh model) must release that reset before the clock starts.
proc top::handoff {v} {
    variable t_pre
    variable t_settle
    variable t_ramp
    variable t_rst
    lassign [times $v] tx tpg
    set tck0 [clock_start $v]
    set th [expr {min($tck0, $tpg - $t_pre) - $t_settle}]
    if {$th <= max($t_ramp, $t_rst + 1e-9) || $t_rst + 1e-9 >= $tck0 - $th} {
        flow::die "top: hand-off at [expr {$th * 1e6}] us does not fit the timing (supply ramp, chip reset, clock start)"
    }
    return $th
}

# Node voltages phase 1 wrote at the hand-off (ngspice wrnodev: ".ic v(node) = value" lines and the time
# they were recorded at, both to 6 significant digits): dict node -> V. Internal device nodes (names
# with #) are left out: ngspice makes them anew and solves them from the others.
proc top::handoff_read {path th} {
    if {![file exists $path]} { flow::die "top: phase 1 wrote no node voltages ($path)" }
    set text [flow::read_file $path]
    if {![regexp -line {^\* Recorded at simulation time: (\S+)$} $text -> tr] || ![string is double -strict $tr] \
            || abs($tr - $th) > 1e-5 * $th} {
        flow::die "top: $path is not at the hand-off ([expr {$th * 1e6}] us)"
    }
    set ic {}
    foreach {- n x} [regexp -all -inline -line {^\.ic v\((\S+)\) = (\S+)$} $text] {
        if {![string is double -strict $x]} { flow::die "top: $path gives node $n '$x'" }
        if {[string first # $n] < 0} { dict set ic [string tolower $n] $x }
    }
    if {[dict size $ic] < 100} { flow::die "top: $path holds [dict size $ic] node voltages" }
    return $ic
}

# The nodes a source drives in a deck: its top-level voltage sources' nodes, the analog outputs of its
# dac_bridges, and the ammeters' nodes inside the top netlist. phase 2 gives them no .ic: the source
# sets them (an .ic against a source is a conflict in the operating point).
proc top::driven_nodes {tb} {
    variable blockmeters
    variable bufmeters
    set nodes {}
    foreach l [split [joined $tb] \n] {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        if {[string match v* [lindex $w 0]]} { lappend nodes [lindex $w 1] [lindex $w 2] }
        if {[regexp {^a\S+\s+\[[^\]]*\]\s+\[([^\]]*)\]\s+(dac_\S+)$} [string tolower $l] -> outs]} { lappend nodes {*}$outs }
    }
    foreach m [dict values $blockmeters] { lappend nodes "xtop.vdd_m_[string tolower $m]" }
    foreach {m d} $bufmeters { if {[llength $d] == 2} { lappend nodes "xtop.xbuf.vdd_m_[string tolower $m]" } }
    return [lsort -unique $nodes]
}

# The nodes whose levels phase 2 must find as phase 1 left them (checked before the clock starts): the
# macro's 22 digital inputs, and the sequencer's flags and done.
proc top::level_nodes {} {
    variable drives
    set n [lmap {d pin} $drives { string tolower $pin }]
    return [concat $n {m7 m6 m5 m4 m3 m2 m1 m0 many done}]
}

# One point's deck. phase: p1 (two-phase transient, 0 to the hand-off at tmax1; writes the node voltages,
# handoff.ic in its run folder), p2 (from the hand-off to the end at tmax, from the node voltages ic,
# dict node -> V; its time axis starts at the hand-off), single (one transient from 0 V at tmax: the
# method before the two-phase one, kept for the equivalence cases only, top::equiv). step: phase 2's (or
# the single run's) maximum step when not tmax (the step cases of top::equiv only).
proc top::deck {c t v r {phase p2} {ic {}} {step ""}} {
    variable here
    variable so
    variable pattern
    variable t_ramp
    variable t_rst
    variable tclk
    variable tmax
    variable tmax1
    variable t_pre
    variable cint
    variable cpad
    variable t_idle
    if {$phase ni {p1 p2 single}} { flow::die "top::deck: phase '$phase' (p1, p2, single)" }
    lassign [times $v] tx tpg tdone_max tstop
    set tck0 [clock_start $v]
    # the time origin of this deck on the axis of one transient from 0 V
    set s [expr {$phase eq "p2" ? [handoff $v] : 0.0}]
    set fuses ""
    for {set i 7} {$i >= 0} {incr i -1} {
        append fuses "XF$i f$i vss vss fuse_[dict get $pattern $i]\nCF$i f$i vss $cpad\n"
    }
    set half [expr {$tclk / 2}]
    # The clock starts clk_lead before pgood: before pgood the sequencer is held in reset and none of its
    # outputs move, so an earlier clock changes nothing in the analog top; it would only cost ~1000
    # clock edges of simulation. The clock phase is that of a clock running from t = 0.
    # Chip reset: low for t_rst from the deck's start. Phase 2 starts a fresh sequencer model, so it
    # gives it the same inputs the model of one transient sees before its first clock edge: reset low,
    # then high, pgood low, clock low (the clear CLR follows pgood low all the while; nothing in the
    # analog top sees the reset itself).
    set stim "VCLK clk_a 0 PULSE(0 1 [expr {$tck0 - $s + $half}] 0.2n 0.2n [expr {$half - 0.2e-9}] $tclk)\n"
    append stim "VRST rst_a 0 PWL(0 0 $t_rst 0 [expr {$t_rst + 1e-9}] 1)\n"
    append stim "VPG pg_a 0 PWL(0 0 [expr {$tpg - $s}] 0 [expr {$tpg - $s + 1e-9}] 1)\n"
    # the supplies ramp from 0 V; in phase 2 they have ramped long before
    set vsup [expr {$phase eq "p2" ? "DC {vsup}" : "PWL(0 0 $t_ramp {vsup})"}]
    set tb [flow::read_file [file join $here tb_top.spice]]
    # the sequencer's output gates: one kit standard cell per macro input, on VDRV
    variable drives
    set drv ""
    foreach {d pin} $drives {
        set n [string tolower $pin]
        append drv "XDRV_$n $n ${n}_g vdrv vss sg13g2_buf_1\n"
    }
    set tb [string map [list @LIB@ [flow::corner_lib $c] @RESLIB@ ".lib cornerRES.lib res_$r" \
                            @INCLUDES@ [includes] @STDCELL@ [flow::stdcell_spice] @DRIVERS@ $drv \
                            @VDD@ $v @TEMP@ $t @VSUP@ $vsup @FUSES@ $fuses \
                            @SO@ $so @STIM@ $stim @TRIM@ [flow::ref_trim_ties vdd vss]] $tb]
    # the macro's inputs come from the output gates: no behavioural source anywhere in the deck
    if {[regexp -line -nocase {^B\S*\s} $tb bl]} { flow::die "top deck: a behavioural source ('$bl'): the macro's inputs must come from the standard-cell output gates" }
    if {$phase eq "p1"} {
        # to the hand-off only; v(vref) is the one vector kept (wrnodev writes the circuit's state)
        set ctl "save v(vref)\ntran 1n [handoff $v] 0 $tmax1\nwrnodev handoff.ic\n"
        return "$tb\n.option noinit rshunt=1e12\n.control\n$ctl.endc\n.end\n"
    }
    if {$phase eq "p2"} {
        # every node at its voltage at the hand-off, but those a source sets
        set drivenn [driven_nodes $tb]
        foreach n $drivenn {
            if {[string match xtop.* $n] && ![dict exists $ic $n]} { flow::die "top: phase 1 wrote no voltage for the ammeter node $n" }
        }
        set icl ""
        dict for {n x} $ic {
            if {$n ni $drivenn} { append icl ".ic v($n)=$x\n" }
        }
        append tb "\n* phase 2: the node voltages of phase 1 at the hand-off ([expr {$s * 1e6}] us)\n$icl"
        # the times below on this deck's axis
        set tpg [expr {$tpg - $s}]
        set tstop [expr {$tstop - $s}]
        set tck0 [expr {$tck0 - $s}]
    }
    # the energy by block: each block's ammeter current (and the output gates' supply current) into an
    # integrator, a current-controlled current source into cint (top::cint), from 0 V at the start (its
    # operating point would be the current times rshunt)
    variable blockmeters
    append tb "\n* integrators of the block ammeters' currents (the energy by block)\n"
    foreach m [concat [dict values $blockmeters] DRV] {
        set lm [string tolower $m]
        set src [expr {$m eq "DRV" ? "vdrv" : "v.xtop.vm_$lm"}]
        append tb "FQINT_$lm 0 qint_$lm $src 1\nCQINT_$lm qint_$lm 0 $cint\n.ic v(qint_$lm)=0\n"
    }
    # and the whole supply's (VDD delivers: negative), printed beside RD_EPB
    append tb "FQINT_vdd 0 qint_vdd vdd 1\nCQINT_vdd qint_vdd 0 $cint\n.ic v(qint_vdd)=0\n"
    set h [expr {$v / 2.0}]
    set ta [expr {$tstop - $t_idle}]
    set tend [expr {$tstop - 1e-9}]
    # one core per point: ngspice evaluates the OSDI (PSP) models with OpenMP and does not follow
    # OMP_NUM_THREADS (two threads by default); the points run in parallel instead
    set ctl "tran 1n $tstop 0 [expr {$step eq "" ? $tmax : $step}]\n"
    if {$phase eq "p2"} {
        # the levels the fresh sequencer model sets, where its clock starts (top::run_points holds them
        # against phase 1's at the hand-off); first, before a measure below names a vector like a node
        foreach n [level_nodes] {
            append ctl "meas tran lv find v($n) at=$tck0\necho \"TOPLVL $n \$&lv\"\n"
        }
    }
    append ctl "let tdone = -1\nmeas tran tdone when v(done)=0.5 rise=1\n"
    append ctl "meas tran iidle avg i(vdd) from=$ta to=$tstop\n"
    append ctl "meas tran ipre avg i(vdd) from=[expr {$tpg - $t_pre}] to=$tpg\n"
    append ctl "meas tran vrpg find v(vref) at=$tpg\nmeas tran vrend find v(vref) at=$tend\n"
    append ctl "if tdone > 0\n meas tran qrd integ i(vdd) from=$tpg to=\$&tdone\nelse\n let qrd = 0\nend\n"
    append ctl "if tdone > 0\n meas tran qa_vdd find v(qint_vdd) at=$tpg\n meas tran qb_vdd find v(qint_vdd) at=\$&tdone\n let qw_vdd = (qb_vdd - qa_vdd) * $cint\n echo \"TOPMETERQ VDD \$&qw_vdd\"\nend\n"
    # the energy by block: each ammeter's charge over the read and its idle current; the output gates' supply
    variable blockmeters
    variable bufmeters
    set meters [concat [dict values $blockmeters] [lmap {m d} $bufmeters { if {[llength $d] > 2} continue; set m }]]
    append ctl "if tdone > 0\n"
    foreach m [concat $meters DRV] {
        set vec [expr {$m eq "DRV" ? "i(vdrv)" : [meter_vec $m]}]
        append ctl " meas tran qm_$m integ $vec from=$tpg to=\$&tdone\n meas tran im_$m avg $vec from=$ta to=$tstop\n"
        append ctl " echo \"TOPMETER $m \$&qm_$m \$&im_$m\"\n"
        # the energy by block: its integrator's charge from pgood to done
        if {$m eq "DRV" || $m in [dict values $blockmeters]} {
            set qn qint_[string tolower $m]
            append ctl " meas tran qa_$m find v($qn) at=$tpg\n meas tran qb_$m find v($qn) at=\$&tdone\n"
            append ctl " let qw_$m = (qb_$m - qa_$m) * $cint\n echo \"TOPMETERQ $m \$&qw_$m\"\n"
        }
    }
    # each input buffer's static current with its input high, in place: the second half of the input's first
    # high phase after pgood (from its first rising edge after pgood to the falling edge after it); an
    # input that only falls after pgood (CLR, high from reset on) takes the 20 ns before pgood. Every input
    # is low at idle, so the idle window gives the static current with the input low.
    foreach {m d} $bufmeters {
        if {[llength $d] > 2} continue
        set n [string tolower [lindex $d 1]]
        append ctl " let tr = -1\n let tf = -1\n let ih = 0\n meas tran tr when v($n)=$h rise=1 td=$tpg\n"
        append ctl " if tr > 0\n  meas tran tf when v($n)=$h fall=1 td=\$&tr\n end\n"
        append ctl " if tr > 0 & tf > tr + 4e-9\n  let t1 = tr + 0.5 * (tf - tr)\n  let t2 = tf - 1e-9\n"
        append ctl " else\n  let t1 = [expr {$tpg - 21e-9}]\n  let t2 = [expr {$tpg - 1e-9}]\n end\n"
        append ctl " meas tran ih avg [meter_vec $m] from=\$&t1 to=\$&t2\n"
        append ctl " let tw = t2 - t1\n echo \"TOPHIGH $m \$&ih \$&tw\"\n"
    }
    # each macro input's rising and falling edges during the read (pgood to done)
    append ctl " let w = (time ge $tpg) * (time le \$&tdone)\n let nn = length(w)\n let ww = w\[1,nn-1\]\n"
    foreach {d pin} $drives {
        set n [string tolower $pin]
        append ctl " let a = v($n) gt $h\n let da = a\[1,nn-1\] - a\[0,nn-2\]\n"
        append ctl " let r = (da gt 0.5) * ww\n let f = (da lt -0.5) * ww\n let nr = mean(r) * length(r)\n let nf = mean(f) * length(f)\n"
        # the time it is high during the read (its buffer's static current differs high and low)
        append ctl " let hi = a * w\n meas tran th integ hi from=$tpg to=\$&tdone\n"
        append ctl " echo \"TOPEDGE $pin \$&nr \$&nf \$&th\"\n"
    }
    append ctl "end\n"
    append ctl "echo \"TOPRES \$&tdone \$&iidle \$&ipre \$&qrd \$&vrpg \$&vrend\"\n"
    foreach i {7 6 5 4 3 2 1 0} {
        append ctl "meas tran q$i find v(q$i) at=$tend\nmeas tran m$i find v(m$i) at=$tend\n"
    }
    append ctl "meas tran many find v(many) at=$tend\nmeas tran dn find v(done) at=$tend\n"
    append ctl "echo \"TOPQ \$&q7 \$&q6 \$&q5 \$&q4 \$&q3 \$&q2 \$&q1 \$&q0\"\n"
    append ctl "echo \"TOPM \$&m7 \$&m6 \$&m5 \$&m4 \$&m3 \$&m2 \$&m1 \$&m0 \$&many \$&dn\"\n"
    # the 24 comparator decisions: OUT where the sequencer samples it (the clock edge one cycle after
    # the strobe falls; 2 ns before that edge), and the first OUT edge after each strobe rise
    append ctl "let k = 1\nwhile k <= 24\n let ts = -1\n let tsr = -1\n"
    append ctl " meas tran ts when v(stb)=$h fall=\$&k\n meas tran tsr when v(stb)=$h rise=\$&k\n"
    append ctl " if ts > 0\n  let tq = ts + [expr {$tclk - 2e-9}]\n  meas tran vo find v(out) at=\$&tq\n else\n  let vo = -1\n end\n"
    append ctl " echo \"TOPCMP \$&k \$&tsr \$&ts \$&vo\"\n let k = k + 1\nend\n"
    append ctl "let nstb = -1\nmeas tran nstb when v(stb)=$h rise=25\necho \"TOPSTB25 \$&nstb\"\n"
    return "$tb\n.option noinit rshunt=1e12\n.control\n$ctl.endc\n.end\n"
}

# RD_EPB with its second measurement, RD_EPB_NOBUF and the energy by block, from one point's output (out,
# its log: log) and the input buffers' count deck of its MOS/T/VDD point (cout). e: RD_EPB from the total
# (pJ/bit); qrd, iidle, trd: the total's charge over the read, idle current and read time.
proc top::epb_records {out cond c t v e qrd iidle trd cout log} {
    variable blockmeters
    variable bufmeters
    variable xchk_sum
    variable xchk_buf
    variable xchk_floor
    # each ammeter's energy over the read above its idle current (en) and its idle current (idle)
    set en {}
    set idle {}
    set name [file rootname [file tail $log]]
    foreach {- m q i} [regexp -all -inline -line {^TOPMETER (\S+) (\S+) (\S+)$} $out] {
        if {![string is double -strict $q] || ![string is double -strict $i]} { flow::die "$name: ammeter $m printed '$q $i' (log: $log)" }
        # the ammeters carry current from VDD into the block (positive); VDRV is a source (negative)
        set x [expr {($q - $i * $trd) * $v}]
        dict set en $m [expr {$m eq "DRV" ? -$x : $x}]
        dict set idle $m $i
    }
    set want [concat [dict values $blockmeters] DRV [lmap {m d} $bufmeters { if {[llength $d] > 2} continue; set m }]]
    foreach m $want {
        if {![dict exists $en $m]} { flow::die "$name: ammeter $m printed nothing (log: $log)" }
    }
    # the energy by block: each block's charge from its integrator (top::cint), above its idle current
    set enw {}
    foreach {- m q} [regexp -all -inline -line {^TOPMETERQ (\S+) (\S+)$} $out] {
        if {![string is double -strict $q]} { flow::die "$name: the integrator of ammeter $m printed '$q' (log: $log)" }
        set i [expr {$m eq "VDD" ? -$iidle : [dict get $idle $m]}]
        set x [expr {($q - $i * $trd) * $v}]
        dict set enw $m [expr {$m in {DRV VDD} ? -$x : $x}]
    }
    foreach m [concat [dict values $blockmeters] DRV] {
        if {![dict exists $enw $m]} { flow::die "$name: the integrator of ammeter $m printed nothing (log: $log)" }
    }
    set edges {}
    foreach {- pin nr nf th} [regexp -all -inline -line {^TOPEDGE (\S+) (\S+) (\S+) (\S+)$} $out] {
        foreach x [list $nr $nf $th] {
            if {![string is double -strict $x]} { flow::die "$name: input $pin printed '$nr $nf $th' for its edges and time high (log: $log)" }
        }
        dict set edges $pin [list [expr {round($nr)}] [expr {round($nf)}] $th]
    }
    if {[dict size $edges] != 22} { flow::die "$name: [dict size $edges] of 22 inputs' edges printed (log: $log)" }
    set per [inbuf::count_parse $cout $v [inbuf::count_name $c $t $v] [file tail [file dirname [file dirname $log]]]]
    set pj [expr {1e12 / 8.0}]
    # (a) the per-block sum against the total
    set etot [expr {$e / $pj}]
    set esum 0.0
    foreach m [dict values $blockmeters] { set esum [expr {$esum + [dict get $en $m]}] }
    set why {}
    set dsum [expr {$etot != 0 ? ($esum - $etot) / abs($etot) : 1.0}]
    if {abs($dsum) > $xchk_sum} {
        lappend why [format "the per-block sum %.3f pJ/bit is %+.1f %% off the total (limit %.0f %%)" [expr {$esum * $pj}] [expr {100 * $dsum}] [expr {100 * $xchk_sum}]]
    }
    # (b) each input group's buffers: measured on their ammeters against the edges times the count deck
    set groups {EN {EN} SEN {SEN} STB {STB} TRIP {TRIP1 TRIP0} SEL {SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0}
        LD {LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0} CLR {CLR}}
    # measured: each buffer's energy above idle, less its static current while high (in place) times the
    # time its input is high; counted: its edges times its energy per edge
    set ihigh {}
    foreach {- m i tw} [regexp -all -inline -line {^TOPHIGH (\S+) (\S+) (\S+)$} $out] { dict set ihigh $m $i }
    set meas {}
    set nometer {}
    dict for {m d} $bufmeters {
        lassign $d inst in flag
        if {$flag eq "nometer"} {
            lappend nometer "$inst ($in)"
            set x 0.0
        } else {
            if {![dict exists $ihigh $m] || ![string is double -strict [dict get $ihigh $m]]} { flow::die "$name: no static current of input buffer $inst with its input high (log: $log)" }
            set th [lindex [dict get $edges $in] 2]
            set x [expr {[dict get $en $m] - ([dict get $ihigh $m] - [dict get $idle $m]) * $v * $th}]
        }
        dict set meas $in [expr {([dict exists $meas $in] ? [dict get $meas $in] : 0.0) + $x}]
    }
    set gtxt {}
    set bmeas 0.0
    set bcount 0.0
    foreach {g ins} $groups {
        set gm 0.0
        set gc 0.0
        set nedge 0
        foreach in $ins {
            lassign [dict get $edges $in] nr nf th
            lassign [dict get $per $in] inst m er ef il ih
            set gm [expr {$gm + [dict get $meas $in]}]
            set gc [expr {$gc + $nr * $er + $nf * $ef}]
            incr nedge [expr {$nr + $nf}]
        }
        set bmeas [expr {$bmeas + $gm}]
        set bcount [expr {$bcount + $gc}]
        lappend gtxt [format "%s %.1f/%.1f fJ (%d edges)" $g [expr {$gm * 1e15}] [expr {$gc * 1e15}] $nedge]
        if {abs($gm - $gc) > $xchk_buf * abs($gc) + $xchk_floor} {
            lappend why [format "input group %s: buffers' measured %.1f fJ against the count's %.1f fJ (%d edges; limit %.0f %% + %.0f fJ)" \
                             $g [expr {$gm * 1e15}] [expr {$gc * 1e15}] $nedge [expr {100 * $xchk_buf}] [expr {$xchk_floor * 1e15}]]
        }
    }
    if {[llength $nometer]} { lappend why "input buffers with their VDD pin off VDD (no ammeter, nothing drawn from VDD): [join $nometer {, }]" }
    set note [format "the whole macro on VDD (input buffers included), pgood to done: %.2f pC; idle after done %.3f uA x %.2f us" \
                  [expr {$qrd * 1e12}] [expr {$iidle * 1e6}] [expr {$trd * 1e6}]]
    # beside it, not judged: the same charge integrated by the simulator's own steps (top::cint)
    if {[dict exists $enw VDD]} {
        append note [format " (integrated by the simulator's own steps: %.4f pJ/bit)" [expr {[dict get $enw VDD] * $pj}]]
    }
    append note [format "; second measurement: (a) sum of the per-block ammeters %.3f pJ/bit (%+.2f %% of the total), (b) input buffers measured %.3f pJ/bit, counted %.3f pJ/bit (edges x energy per edge from the count deck; measured/counted by group: %s)" \
                     [expr {$esum * $pj}] [expr {100 * $dsum}] [expr {$bmeas * $pj}] [expr {$bcount * $pj}] [join $gtxt {, }]]
    set recs {}
    if {[llength $why]} {
        lappend recs [list RD_EPB $cond fail pJ/bit "[format %.3f $e] pJ/bit from the total, but the second measurement disagrees: [join $why {; }]; $note"]
    } else {
        lappend recs [list RD_EPB $cond $e pJ/bit $note]
    }
    set nobuf 0.0
    foreach m {REF BIAS FS LATCH} { set nobuf [expr {$nobuf + [dict get $en $m]}] }
    lappend recs [list RD_EPB_NOBUF $cond [expr {$nobuf * $pj}] pJ/bit "the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers"]
    set win "from pgood to done (its current integrated by the simulator's own steps)"
    foreach {m what} {REF {reference} BIAS {bias distributor} FS {fuse sense (comparator, unit sources, replica, sample window)} LATCH {shadow latch} BUF {input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV)}} {
        lappend recs [list RD_EPB_$m $cond [expr {[dict get $enw $m] * $pj}] pJ/bit \
                          [format "%s: its VDD ammeter %s above its own idle current (%.3g uA); by the sum of its saved points (meas integ, as RD_EPB) %.4g pJ/bit" $what $win [expr {[dict get $idle $m] * 1e6}] [expr {[dict get $en $m] * $pj}]]]
    }
    lappend recs [list RD_EPB_DRV $cond [expr {[dict get $enw DRV] * $pj}] pJ/bit \
                      [format "the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) %s above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these; by the sum of its saved points %.4g pJ/bit" $win [expr {[dict get $en DRV] * $pj}]]]
    return $recs
}

proc top::deckname {c t v r} { return "top_${c}_${t}_${v}_$r" }

proc top::line {out tag n} {
    if {![regexp -line "^$tag\\s+(.*)\$" $out -> rest]} { return {} }
    set vals [regexp -all -inline {\S+} $rest]
    if {[llength $vals] != $n} { return {} }
    return $vals
}

# Simulate points (list of {corner temp vdd rescorner}) in run group `group` (folders
# $flow::build/sim/<group>/<name>) and return their records, every ID. method two: the two-phase transient
# (phase 1 decks and the input buffers' count decks, then phase 2 decks: two flow::run_parallel calls);
# for top::equiv only: half (the same with phase 2 at half of tmax), single (one transient from 0 V per
# point, the method before).
proc top::run_points {group pts method} {
    variable tmax
    if {![dict exists {two {} half {} single {}} $method]} { flow::die "top::run_points: method '$method' (two, half, single)" }
    # run names: <deckname><suffix>, phase 1 <deckname><suffix>_p1
    set suffix [dict get {two "" half _half single _single} $method]
    set step [expr {$method eq "half" ? $tmax / 2.0 : ""}]
    set jl {}
    set counts {}
    foreach cd $pts {
        lassign $cd c t v r
        set name [deckname $c $t $v $r]$suffix
        if {$method eq "single"} {
            lappend jl [list $name [deck $c $t $v $r single]]
        } else {
            lappend jl [list ${name}_p1 [deck $c $t $v $r p1]]
            file delete -force [file join $flow::build sim $group ${name}_p1 handoff.ic]
        }
        # the input buffers' count deck, once per MOS/T/VDD point (no resistor in it)
        set cn [inbuf::count_name $c $t $v]
        if {$cn ni $counts} {
            lappend counts $cn
            lappend jl [list $cn [inbuf::count_deck $c $t $v]]
        }
    }
    set np [llength $pts]
    set what [expr {$method ne "single" ? "phase 1 of $np PVT points (to the hand-off)" : "$np PVT points (one transient each)"}]
    flow::note "top: $what and [llength $counts] input-buffer count decks, $flow::jobs at a time"
    set t0 [clock milliseconds]
    set outs [flow::run_parallel $group $jl]
    set ics {}
    if {$method ne "single"} {
        set jl2 {}
        foreach cd $pts {
            lassign $cd c t v r
            set name [deckname $c $t $v $r]$suffix
            set ic [handoff_read [file join $flow::build sim $group ${name}_p1 handoff.ic] [handoff $v]]
            dict set ics $name $ic
            lappend jl2 [list $name [deck $c $t $v $r p2 $ic $step]]
        }
        flow::note "top: phase 2 of $np PVT points (from the hand-off[expr {$step ne "" ? ", at a $step s step" : ""}]), $flow::jobs at a time"
        set outs [dict merge $outs [flow::run_parallel $group $jl2]]
    }
    flow::note "  top: [dict size $outs] ngspice runs in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set recs {}
    foreach cd $pts {
        lassign $cd c t v r
        set run [deckname $c $t $v $r]$suffix
        if {$method eq "single"} {
            set s 0.0
        } else {
            set s [handoff $v]
            # the fresh sequencer model of phase 2 must set the levels phase 1 left at the hand-off
            set ic [dict get $ics $run]
            set out [dict get $outs $run]
            set log [file join $flow::build sim $group $run $run.log]
            foreach n [level_nodes] {
                if {![regexp -line "^TOPLVL $n (\\S+)\$" $out -> x] || ![string is double -strict $x]} { flow::die "$run: no level of $n printed (log: $log)" }
                if {![dict exists $ic $n]} { flow::die "$run: phase 1 wrote no voltage for $n" }
                if {abs($x - [dict get $ic $n]) > 0.1} {
                    flow::die [format "%s: node %s at %.3f V where the clock starts, %.3f V at the hand-off: phase 2 does not start in the state phase 1 left (log: %s)" $run $n $x [dict get $ic $n] $log]
                }
            }
        }
        lappend recs {*}[point_records [dict get $outs $run] [dict get $outs [inbuf::count_name $c $t $v]] $c $t $v $r \
                             [file join $flow::build sim $group $run $run.log] $s]
    }
    return $recs
}

proc top::run_all {form {only {}}} {
    variable results
    if {![flow::wants $only TOP_READ RD_TIME RD_EPB RD_EPB_NOBUF RD_EPB_REF RD_EPB_BIAS RD_EPB_FS RD_EPB_LATCH RD_EPB_BUF RD_EPB_DRV SUB_IQ]} { return {} }
    set results {}
    set recs [run_points top [conditions $form] two]
    foreach r $recs {
        if {[lindex $r 0] eq "RD_TIME" && [string is double -strict [lindex $r 2]]} {
            lassign [times [lindex [split [lindex $r 1] /] 2]] tx tpg
            dict set results [lindex $r 1] [list tdone [expr {$tpg + [lindex $r 2] * 1e-6}]]
        }
    }
    set keep {}
    foreach r $recs { if {[flow::wants $only [lindex $r 0]]} { lappend keep $r } }
    return $keep
}

# One point's records from its transient's output (out; log: its log file; s: its time origin on the axis
# of one transient from 0 V, the hand-off for phase 2) and its input buffers' count deck's output (cout).
proc top::point_records {out cout c t v r log s} {
    variable pattern
    variable tclk
    # expected normal reads: intact 0, blown 1, marginal not judged
    set expect {}
    set margs {}
    for {set i 0} {$i < 8} {incr i} {
        set m [dict get $pattern $i]
        dict set expect $i [dict get {intact 0 blown 1 marginal *} $m]
        if {$m eq "marginal"} { lappend margs $i }
    }
    set recs {}
    set name [file rootname [file tail $log]]
    set cond [cond $c $t $v $r]
    lassign [times $v] tx tpg tdone_max tstop
    # pgood on this deck's time axis
    set tpg [expr {$tpg - $s}]
    set res [line $out TOPRES 6]
    set qv [line $out TOPQ 8]
    set mv [line $out TOPM 10]
    if {![llength $res] || ![llength $qv] || ![llength $mv]} {
        flow::die "$name: the bench printed no results (log: $log)"
    }
    lassign $res tdone iidle ipre qrd vref vrefend
    set iidle [expr {-$iidle}]
    set ipre [expr {-$ipre}]
    set qrd [expr {-$qrd}]
    set why {}
    # latched byte: resolved bits only
    set byte 0
    set undec {}
    foreach q $qv i {7 6 5 4 3 2 1 0} {
        if {$q > 0.8 * $v} {
            set byte [expr {$byte | (1 << $i)}]
        } elseif {$q >= 0.2 * $v} { lappend undec $i }
    }
    set flags 0
    foreach m [lrange $mv 0 7] i {7 6 5 4 3 2 1 0} {
        if {$m > 0.5} { set flags [expr {$flags | (1 << $i)}] }
    }
    set many [expr {[lindex $mv 8] > 0.5}]
    set dn [expr {[lindex $mv 9] > 0.5}]
    if {$tdone < 0 || !$dn} { lappend why "done never set" }
    if {[llength $undec]} { lappend why "Q bits [join $undec ,] undecided" }
    set wrong {}
    set mflag 0
    for {set i 0} {$i < 8} {incr i} {
        set w [dict get $expect $i]
        if {$w ne "*" && (($byte >> $i) & 1) != $w} { lappend wrong $i }
        if {$i in $margs} { set mflag [expr {$mflag | (1 << $i)}] }
    }
    if {[llength $wrong]} { lappend why "Q bits [join $wrong ,] wrong" }
    if {$flags != $mflag} { lappend why [format "marginal flags %02X, want %02X" $flags $mflag] }
    if {$many != ([llength $margs] > 0)} { lappend why "marginal_any $many" }
    # comparator decisions: 24 strobes, OUT resolved where the sequencer samples it
    set reads {}
    set unres {}
    set tdec {}
    set cmps [regexp -all -inline -line {^TOPCMP (\S+) (\S+) (\S+) (\S+)$} $out]
    foreach {- k tsr ts vo} $cmps {
        if {$ts < 0} { lappend why "strobe $k missing"; continue }
        if {$vo > 0.8 * $v} { append reads 1 } elseif {$vo < 0.2 * $v} { append reads 0 } else { append reads x; lappend unres $k }
    }
    if {[llength $cmps] / 5 != 24} { lappend why "[expr {[llength $cmps] / 5}] of 24 decisions printed" }
    if {[regexp -line {^TOPSTB25 (\S+)$} $out -> n25] && $n25 > 0} { lappend why "more than 24 strobes" }
    if {[llength $unres]} { lappend why "comparator unresolved at strobe [join $unres ,]" }
    # per-bit reads ML/MH/N, bit 0 first in time; printed bit 7 first
    set rb {}
    for {set i 7} {$i >= 0} {incr i -1} { lappend rb "$i:[string range $reads [expr {3 * $i}] [expr {3 * $i + 2}]]" }
    set ok [expr {![llength $why]}]
    set note [format "Q %02X, marginal %02X, any %d, done %d" $byte $flags $many $dn]
    append note "; pattern [join [lmap i {7 6 5 4 3 2 1 0} {string index [dict get $pattern $i] 0}] {}] (i/b/m, bit 7 first)"
    append note "; reads ML/MH/N [join $rb { }]"
    if {!$ok} { append note "; [join $why {; }]" }
    lappend recs [list TOP_READ $cond [expr {$ok ? "pass" : "fail"}] "" $note]
    if {$tdone > 0} {
        set trd [expr {$tdone - $tpg}]
        lappend recs [list RD_TIME $cond [expr {$trd * 1e6}] us \
                          "pgood to done ([format %.0f [expr {$trd / $tclk}]] clocks of [format %.0f [expr {$tclk * 1e9}]] ns)"]
        set e [expr {($qrd - $iidle * $trd) * $v / 8.0 * 1e12}]
        lappend recs {*}[epb_records $out $cond $c $t $v $e $qrd $iidle $trd $cout $log]
    } else {
        lappend recs [list RD_TIME $cond fail us "done never set"]
        lappend recs [list RD_EPB $cond fail pJ/bit "done never set"]
        lappend recs [list RD_EPB_NOBUF $cond fail pJ/bit "done never set"]
    }
    lappend recs [list SUB_IQ $cond [expr {$iidle * 1e6}] uA \
                      [format "top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood %.3f uA; Vref %.4f V at pgood, %.4f V at end" \
                           [expr {$ipre * 1e6}] $vref $vrefend]]
    return $recs
}

# Equivalence cases (the test command runs them), each one figure at one point by the bench's method (new:
# the two-phase transient) and by a reference method (old), kind rel: |old - new| <= tol x |old|; abs:
# |old - new| <= tol in unit. TOP_READ is a number here: 1 pass, 0 fail. Reference methods (top::equiv_ref):
#   top_2phase_*  one transient from 0 V at the bench's step (the method before the two-phase one);
#   top_step_*    the two-phase transient with phase 2 at half the bench's step (the energy by block is
#                 converged at the bench's step).
# The figures behind each tolerance are in top/README.md (the step study).
proc top::equiv_cases {} {
    set pt tt/27/1.20/res_typ
    set two "top bench: two-phase transient (0 V to the hand-off at a coarse step, then from its node voltages) against one transient from 0 V"
    set half "top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns)"
    set l {}
    # the read's verdict: the same latched byte, flags and decisions, no margin
    lappend l [dict create name top_2phase_read id TOP_READ cond $pt unit pass=1 kind abs tol 0 what "$two: the read's verdict"]
    # done rises at the same clock edge in both (115 clocks); what can differ is where the crossing of
    # done's bridge output falls between time steps, well under 1 ns of 11.45 us (1e-4 is 1.1 ns; the
    # three short-form points agreed to 7 digits)
    lappend l [dict create name top_2phase_time id RD_TIME cond $pt unit us kind rel tol 1e-4 what "$two: pgood to done"]
    # 0.3 %, as asked of the two-phase method. RD_EPB's meas integ moves with the time steps alone
    # (tt, phase 2 at 2, 1, 0.5 ns: 4.7130, 4.7202, 4.7095 pJ/bit, 0.23 % apart); the two methods were
    # 0.05 % apart here and 0.298 % at ss/-40/1.08 (working tree of 2026-12-18, top/README.md)
    lappend l [dict create name top_2phase_epb id RD_EPB cond $pt unit pJ/bit kind rel tol 3e-3 what "$two: read energy per bit"]
    # the idle current is a 2 us average of a settled circuit: 1e-3 is Newton's relative tolerance
    lappend l [dict create name top_2phase_subiq id SUB_IQ cond $pt unit uA kind rel tol 1e-3 what "$two: supply current after done"]
    # The energy by block, absolute in pJ/bit (the reference's is a difference of two ~6.3 pJ/bit terms
    # near zero, where a relative tolerance means nothing). Each 2.5 to 5 times the largest move from
    # 2 ns to a finer step seen at this point (working tree of 2026-12-18, top/README.md: the two-phase
    # transient at 2, 1, 0.5 ns and one transient at 2 and 1 ns): reference 0.00046 (7e-5 of its 6.27
    # pJ/bit idle term), bias 1.3e-5, fuse sense 0.0036, latch 3.9e-5, buffers 0.0025, output gates
    # 0.0022. By the trapezoidal sum of saved points (meas integ) the same steps moved the latch 0.0048
    # and the output gates 0.029, far beyond their limits; the buffers' 0.0048 is inside theirs.
    foreach {blk tol} {REF 0.0015 BIAS 0.00005 FS 0.01 LATCH 0.0001 BUF 0.006 DRV 0.006} {
        # (where main: the main job runs these beside the full form, the test command does not: a step
        # study of reported figures, not a cheaper method, and a phase 2 at 1 ns costs as much as a point)
        lappend l [dict create name top_step_epb_[string tolower $blk] id RD_EPB_$blk cond $pt unit pJ/bit kind abs tol $tol \
                       what "$half: RD_EPB_$blk" where main]
    }
    return $l
}

# The reference method of an equivalence case (top::run_points method): single or half.
proc top::equiv_ref {name} {
    if {[string match top_2phase_* $name]} { return single }
    if {[string match top_step_* $name]} { return half }
    flow::die "equivalence case $name: no reference method"
}

# One equivalence case of top::equiv_cases: the case's figure at its point by its reference method (old)
# and by the two-phase transient (new). recs: this block's records {id cond value unit note} of the same
# test run; the new figure is taken from there when it holds the case's id and cond, else simulated. Each
# method runs once per point and process (cached in top::equiv_runs), in the run group top_equiv.
# Returns {old NUMBER new NUMBER}.
proc top::equiv {name recs} {
    variable equiv_runs
    if {![info exists equiv_runs]} { set equiv_runs {} }
    set case ""
    foreach c [equiv_cases] { if {[dict get $c name] eq $name} { set case $c } }
    if {$case eq ""} { flow::die "no equivalence case '$name' (cases: [lmap c [equiv_cases] {dict get $c name}])" }
    set id [dict get $case id]
    set cond [dict get $case cond]
    if {![regexp {^([a-z]+)/(-?\d+)/([\d.]+)/res_([a-z]+)$} $cond -> c t v r]} { flow::die "equivalence case $name: condition '$cond'" }
    set got {}
    foreach {which method} [list old [equiv_ref $name] new two] {
        set rec ""
        if {$which eq "new"} { set rec [lsearch -inline -glob $recs [list $id $cond *]] }
        if {$rec eq ""} {
            if {![dict exists $equiv_runs $method $cond]} {
                dict set equiv_runs $method $cond [run_points top_equiv [list [list $c $t $v $r]] $method]
            }
            set rec [lsearch -inline -glob [dict get $equiv_runs $method $cond] [list $id $cond *]]
        }
        if {$rec eq ""} { flow::die "equivalence case $name: the $method method gives no $id at $cond" }
        set x [lindex $rec 2]
        if {$id eq "TOP_READ"} { set x [expr {$x eq "pass" ? 1 : 0}] }
        if {![string is double -strict $x]} { flow::die "equivalence case $name: the $method method gives $id $x ([lindex $rec 4])" }
        dict set got $which $x
    }
    return $got
}

# stand-alone: tclsh top/bench/top_benches.tcl ?short|full? ?ID,ID?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set form [expr {[llength $::argv] ? [lindex $::argv 0] : "short"}]
    if {$form ni {short full}} { flow::die "usage: top_benches.tcl ?short|full? ?ID,ID?" }
    set only [expr {[llength $::argv] > 1 ? [split [lindex $::argv 1] ,] : {}}]
    top::setup
    foreach r [top::run_all $form $only] {
        lassign $r id cond value unit note
        puts [format "%-12s %-22s %10s %-7s %s" $id $cond [flow::fmt $value] $unit $note]
    }
}
