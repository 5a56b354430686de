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
#
# One transient per point:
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
#   RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF (info) the energy by block (pJ/bit), each ammeter's integral
#             above its own idle current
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
    set old [pwd]
    cd $dir
    set st [catch {exec ngspice -- vlnggen --top-module fuse_read_dig {*}$srcs 2>@1} msg]
    cd $old
    if {![file exists $so]} { flow::die "building $so with vlnggen failed:\n$msg" }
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

proc top::deck {c t v r} {
    variable here
    variable so
    variable pattern
    variable t_ramp
    variable t_rst
    variable tclk
    variable tmax
    variable clk_lead
    variable cpad
    variable t_idle
    lassign [times $v] tx tpg tdone_max tstop
    set fuses ""
    for {set i 7} {$i >= 0} {incr i -1} {
        append fuses "XF$i f$i vss vss fuse_[dict get $pattern $i]\nCF$i f$i vss $cpad\n"
    }
    set half [expr {$tclk / 2}]
    # The clock starts clk_lead before pgood: before pgood the sequencer is held in reset and none of its
    # outputs move, so an earlier clock changes nothing in the analog top; it would only cost ~1000
    # clock edges of simulation. The clock phase is that of a clock running from t = 0.
    set tck0 [expr {max(0.0, floor(($tpg - $clk_lead) / $tclk) * $tclk)}]
    set stim "VCLK clk_a 0 PULSE(0 1 [expr {$tck0 + $half}] 0.2n 0.2n [expr {$half - 0.2e-9}] $tclk)\n"
    append stim "VRST rst_a 0 PWL(0 0 $t_rst 0 [expr {$t_rst + 1e-9}] 1)\n"
    append stim "VPG pg_a 0 PWL(0 0 $tpg 0 [expr {$tpg + 1e-9}] 1)\n"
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
                            @VDD@ $v @TEMP@ $t @TRAMP@ $t_ramp @FUSES@ $fuses \
                            @SO@ $so @STIM@ $stim @TRIM@ [flow::ref_trim_ties vdd vss]] $tb]
    set h [expr {$v / 2.0}]
    set ta [expr {$tstop - $t_idle}]
    set tend [expr {$tstop - 1e-9}]
    # one core per point: ngspice evaluates the OSDI (PSP) models with OpenMP and does not follow
    # OMP_NUM_THREADS (two threads by default); the points run in parallel instead
    set ctl "tran 1n $tstop 0 $tmax\n"
    append ctl "let tdone = -1\nmeas tran tdone when v(done)=0.5 rise=1\n"
    append ctl "meas tran iidle avg i(vdd) from=$ta to=$tstop\n"
    append ctl "meas tran ipre avg i(vdd) from=[expr {$tpg - 2e-6}] to=$tpg\n"
    append ctl "meas tran vrpg find v(vref) at=$tpg\nmeas tran vrend find v(vref) at=$tend\n"
    append ctl "if tdone > 0\n meas tran qrd integ i(vdd) from=$tpg to=\$&tdone\nelse\n let qrd = 0\nend\n"
    # the energy by block: each ammeter's charge over the read and its idle current; the output gates' supply
    variable blockmeters
    variable bufmeters
    set meters [concat [dict values $blockmeters] [lmap {m d} $bufmeters { if {[llength $d] > 2} continue; set m }]]
    append ctl "if tdone > 0\n"
    foreach m [concat $meters DRV] {
        set vec [expr {$m eq "DRV" ? "i(vdrv)" : [meter_vec $m]}]
        append ctl " meas tran qm_$m integ $vec from=$tpg to=\$&tdone\n meas tran im_$m avg $vec from=$ta to=$tstop\n"
        append ctl " echo \"TOPMETER $m \$&qm_$m \$&im_$m\"\n"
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
    # the macro's inputs come from the output gates: no behavioural source anywhere in the deck
    if {[regexp -line -nocase {^B\S*\s} $tb bl]} { flow::die "top deck: a behavioural source ('$bl'): the macro's inputs must come from the standard-cell output gates" }
    return "$tb\n.option noinit rshunt=1e12\n.control\n$ctl.endc\n.end\n"
}

# RD_EPB with its second measurement, RD_EPB_NOBUF and the energy by block, from one point's output (out)
# and the input buffers' count deck of its MOS/T/VDD point (cout). e: RD_EPB from the total (pJ/bit); qrd,
# iidle, trd: the total's charge over the read, idle current and read time.
proc top::epb_records {out cond c t v e qrd iidle trd cout} {
    variable blockmeters
    variable bufmeters
    variable xchk_sum
    variable xchk_buf
    variable xchk_floor
    # each ammeter's energy over the read above its idle current (en) and its idle current (idle)
    set en {}
    set idle {}
    set name [deckname $c $t $v [string range [lindex [split $cond /] 3] 4 end]]
    set log [file join $flow::build sim top $name $name.log]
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
    set edges {}
    foreach {- pin nr nf th} [regexp -all -inline -line {^TOPEDGE (\S+) (\S+) (\S+) (\S+)$} $out] {
        foreach x [list $nr $nf $th] {
            if {![string is double -strict $x]} { flow::die "$name: input $pin printed '$nr $nf $th' for its edges and time high (log: $log)" }
        }
        dict set edges $pin [list [expr {round($nr)}] [expr {round($nf)}] $th]
    }
    if {[dict size $edges] != 22} { flow::die "$name: [dict size $edges] of 22 inputs' edges printed (log: $log)" }
    set per [inbuf::count_parse $cout $v [inbuf::count_name $c $t $v] top]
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
    foreach {m what} {REF {reference} BIAS {bias distributor} FS {fuse sense (comparator, unit sources, replica, sample window)} LATCH {shadow latch} BUF {input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV)}} {
        lappend recs [list RD_EPB_$m $cond [expr {[dict get $en $m] * $pj}] pJ/bit \
                          [format "%s: its VDD ammeter from pgood to done above its own idle current (%.3g uA)" $what [expr {[dict get $idle $m] * 1e6}]]]
    }
    lappend recs [list RD_EPB_DRV $cond [expr {[dict get $en DRV] * $pj}] pJ/bit \
                      "the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) over the read above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these"]
    return $recs
}

proc top::deckname {c t v r} { return "top_${c}_${t}_${v}_$r" }

proc top::line {out tag n} {
    if {![regexp -line "^$tag\\s+(.*)\$" $out -> rest]} { return {} }
    set vals [regexp -all -inline {\S+} $rest]
    if {[llength $vals] != $n} { return {} }
    return $vals
}

proc top::run_all {form {only {}}} {
    variable pattern
    variable results
    variable tclk
    if {![flow::wants $only TOP_READ RD_TIME RD_EPB RD_EPB_NOBUF RD_EPB_REF RD_EPB_BIAS RD_EPB_FS RD_EPB_LATCH RD_EPB_BUF RD_EPB_DRV SUB_IQ]} { return {} }
    set jl {}
    set counts {}
    foreach cd [conditions $form] {
        lassign $cd c t v r
        lappend jl [list [deckname $c $t $v $r] [deck $c $t $v $r]]
        # the input buffers' count deck, once per MOS/T/VDD point (no resistor in it)
        set cn [inbuf::count_name $c $t $v]
        if {$cn ni $counts} {
            lappend counts $cn
            lappend jl [list $cn [inbuf::count_deck $c $t $v]]
        }
    }
    flow::note "top: [expr {[llength $jl] - [llength $counts]}] PVT points and [llength $counts] input-buffer count decks, $flow::jobs at a time"
    set t0 [clock milliseconds]
    set outs [flow::run_parallel top $jl]
    flow::note "  top: [llength $jl] ngspice runs in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    # expected normal reads: intact 0, blown 1, marginal not judged
    set expect {}
    set margs {}
    for {set i 0} {$i < 8} {incr i} {
        set m [dict get $pattern $i]
        dict set expect $i [dict get {intact 0 blown 1 marginal *} $m]
        if {$m eq "marginal"} { lappend margs $i }
    }
    set recs {}
    set results {}
    foreach cd [conditions $form] {
        lassign $cd c t v r
        set name [deckname $c $t $v $r]
        set out [dict get $outs $name]
        set cond [cond $c $t $v $r]
        lassign [times $v] tx tpg tdone_max tstop
        set res [line $out TOPRES 6]
        set qv [line $out TOPQ 8]
        set mv [line $out TOPM 10]
        if {![llength $res] || ![llength $qv] || ![llength $mv]} {
            flow::die "$name: the bench printed no results (log: [file join $flow::build sim top $name $name.log])"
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
            lappend recs {*}[epb_records $out $cond $c $t $v $e $qrd $iidle $trd [dict get $outs [inbuf::count_name $c $t $v]]]
        } else {
            lappend recs [list RD_TIME $cond fail us "done never set"]
            lappend recs [list RD_EPB $cond fail pJ/bit "done never set"]
            lappend recs [list RD_EPB_NOBUF $cond fail pJ/bit "done never set"]
        }
        lappend recs [list SUB_IQ $cond [expr {$iidle * 1e6}] uA \
                          [format "top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood %.3f uA; Vref %.4f V at pgood, %.4f V at end" \
                               [expr {$ipre * 1e6}] $vref $vrefend]]
        dict set results $cond [list tdone $tdone]
    }
    set keep {}
    foreach r $recs { if {[flow::wants $only [lindex $r 0]]} { lappend keep $r } }
    return $keep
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
