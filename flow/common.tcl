# Shared flow procedures: kit checks, xschem netlisting, ngspice runs, result parsing.
# Sourced by every bench driver and by the checker; nothing here prints unless asked.

# Sourced by several scripts in one run: define once, so that a fault or setting made by the first
# script is not reset by a later source.
if {[info exists ::flow::root]} { return }

namespace eval flow {}
proc flow::ncores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} { return 2 }
    return $n
}

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # FLOW_BUILD moves all generated files (netlists, decks, results) elsewhere, so that parallel
    # runs (a sizing sweep beside a checker run) do not share folders
    variable build [expr {[info exists ::env(FLOW_BUILD)] ? [file normalize $::env(FLOW_BUILD)] : [file join $root build]}]
    # the build folder of the whole run: a task of the job queue (flow/queue.tcl) runs in a folder of
    # its own (flow::build), and reads what the run's other steps made (the hand analysis) from here
    variable build_root $build
    # the klayout-pex venv (make pex-setup): in the build folder, or one shared through PEX_VENV
    # (the Makefile exports the same)
    variable pex_venv [expr {[info exists ::env(PEX_VENV)] && $::env(PEX_VENV) ne "" ? [file normalize $::env(PEX_VENV)] : [file join $build pex-venv]}]
    variable corners {tt ss ff sf fs}
    variable kit ""
    variable verbose 1
    # Planted fault applied to every netlist this run makes (see tests/cases/*.fault), and how many
    # instance lines it changed over the run (a fault that changes nothing is an error: flow::fault_used)
    variable fault ""
    variable fault_hits 0
    variable netlist_calls 0
    # A wall-clock limit on one ngspice run only stops a hung simulator (the longest deck takes
    # minutes), with the message "ngspice hung on X: stopped after N s"; it never decides a figure.
    variable ngspice_hung_after 3600
    # parallel ngspice runs: FLOW_JOBS, else one per core (each run is single-threaded)
    variable jobs [expr {[info exists ::env(FLOW_JOBS)] ? $::env(FLOW_JOBS) : [flow::ncores]}]
    # the cores this process may use, read once (nproc also reads OMP_NUM_THREADS, which the runs set to 1)
    variable cores [flow::ncores]
}

proc flow::die {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc flow::note {msg} {
    variable verbose
    if {$verbose} { puts stderr $msg; flush stderr }
}

# The kit must be there before anything runs: say where it was looked for. This design is on
# ihp-sg13g2 only. PDK unset or ihp-sg13g2: use it. PDK naming another kit that is installed under
# PDK_ROOT (the machine default names sky130A): use ihp-sg13g2 and say so in one line. PDK naming a
# kit that is not there is a typo or a wrong machine: stop. The same rules are in
# blocks/ref/hand/kitsim.py (kit_root).
proc flow::require_kit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set; it must name the folder holding ihp-sg13g2 (for example /opt/pdk)"
    }
    set pdk_root $::env(PDK_ROOT)
    if {![file isdirectory $pdk_root]} {
        die "PDK_ROOT=$pdk_root is not a folder; it must name the folder holding ihp-sg13g2 (for example /opt/pdk)"
    }
    set kit [file join $pdk_root ihp-sg13g2]
    if {![file isdirectory $kit]} {
        set there [lsort [glob -nocomplain -tails -type d -directory $pdk_root *]]
        die "PDK_ROOT=$pdk_root holds no ihp-sg13g2 kit (it holds: [expr {[llength $there] ? [join $there {, }] : {nothing}}]); set PDK_ROOT to the folder that holds ihp-sg13g2"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    if {$pdk ne "" && $pdk ne "ihp-sg13g2"} {
        if {[regexp {[/\\]} $pdk] || $pdk in {. ..} || ![file isdirectory [file join $pdk_root $pdk]]} {
            die "PDK=$pdk names no kit installed under PDK_ROOT=$pdk_root (no folder $pdk_root/$pdk); this design needs PDK=ihp-sg13g2 (or PDK unset)"
        }
        # printed once: the environment below carries ihp-sg13g2 to every later call and child process
        puts stderr "kit: PDK=$pdk names another installed kit; this design is on ihp-sg13g2: using PDK=ihp-sg13g2"
        flush stderr
    }
    foreach need {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/xschem/xschemrc} {
        if {![file exists [file join $kit $need]]} {
            die "the IHP SG13G2 kit is missing or incomplete: no $kit/$need"
        }
    }
    # the kit's .spiceinit and xschemrc read PDK
    set ::env(PDK) ihp-sg13g2
    foreach tool {ngspice xschem} {
        if {[auto_execok $tool] eq ""} { die "$tool is not on PATH" }
    }
    return $kit
}

proc flow::check_corner {c} {
    variable corners
    if {$c ni $corners} { die "unknown MOS corner '$c' (known: $corners)" }
    return $c
}

proc flow::mkdir {args} {
    set d [file join {*}$args]
    file mkdir $d
    return $d
}

proc flow::read_file {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Run a command to its end, its output (stdout and stderr) collected: {exit-code output}; a command
# that could not be started or was killed gives -1. exec's own words on a non-zero exit are not part of
# the output.
proc flow::exec_status {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $code $out]
}

# A copy of what the checker's own tests read (flow/, spec/, the bench scripts) in dst, for a planted
# test bug to be applied to (make gates, the case c-r1-worst-swap).
proc flow::copy_checker {dst} {
    variable root
    file delete -force $dst
    file mkdir $dst
    foreach d {flow spec} { file copy [file join $root $d] [file join $dst $d] }
    foreach f [concat [glob -nocomplain -directory $root blocks/*/bench/*.tcl] [glob -nocomplain -directory $root top/bench/*.tcl]] {
        set rel [string range $f [string length $root]+1 end]
        file mkdir [file dirname [file join $dst $rel]]
        file copy $f [file join $dst $rel]
    }
}

proc flow::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A records file written by the checker (check.tcl -out): one judged line per figure, tab-separated
# {id check cond value unit limit paper result note}; lines starting with "#" say which run made it.
proc flow::read_records {path} {
    set out {}
    foreach l [split [read_file $path] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        lappend out [split $l \t]
    }
    return $out
}

# The header a records file carries: form and commit of the tree that ran ("+changes" where the work
# tree differs from that commit), and the date.
proc flow::records_header {form} {
    variable root
    set commit unknown
    if {![catch {exec git -C $root rev-parse --short=7 HEAD 2>/dev/null} c]} {
        set commit $c
        if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""} {
            append commit "+changes"
        }
    }
    return "# records: form $form, commit $commit, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]"
}

# The form, commit and date a records file names in its header: dict form commit date ("" unknown).
proc flow::records_origin {path} {
    set d [dict create form "" commit "" date ""]
    foreach l [split [read_file $path] \n] {
        if {[regexp {^# records: form (\S+), commit (\S+), (\S+)} $l -> f c dt]} { return [dict create form $f commit $c date $dt] }
    }
    return $d
}

# HOME for xschem runs: its own folder under the build folder, so that xschem neither reads the
# user's ~/.xschem (a user xschemrc) nor writes there. The .xschem folder must exist before several
# xschem runs start at once, or some exit 1 with no netlist.
proc flow::xschem_home {} {
    variable build
    set home [file join $build home_xschem]
    file mkdir [file join $home .xschem]
    return $home
}

# Netlist an xschem schematic as a subcircuit. Returns the path of the .spice file.
# kind: spice (simulation) or lvs (M/R lines for KLayout LVS).
proc flow::netlist {sch {kind spice}} {
    variable build
    variable kit
    if {![file exists $sch]} { die "no schematic $sch" }
    # xschem runs in the schematic's folder (below): a relative path would not reach it from there
    set sch [file normalize $sch]
    set name [file rootname [file tail $sch]]
    # xschem writes into a folder of this call's own; the netlist then replaces build/netlist/<kind>/<name>.spice
    # in one rename, so that a run reading the old one (another task of the queue) never sees it half written
    set final [file join [mkdir $build netlist $kind] $name.spice]
    variable netlist_calls
    set out [mkdir $build netlist tmp [pid]_[incr netlist_calls]_[clock clicks]]
    set target [file join $out $name.spice]
    set rc [file join $kit libs.tech xschem xschemrc]
    # a hierarchy may span block folders (top.sch places every block, latch.sch its bit cell): each
    # block folder goes on xschem's symbol path
    variable root
    set libs ""
    foreach d [lsort [glob -nocomplain -type d [file join $root blocks *]]] { append libs ":$d" }
    # undo in memory: xschem runs started in the same second otherwise share undo files and some
    # exit 1 with no netlist (several benches netlist at once)
    set tcl "append XSCHEM_LIBRARY_PATH $libs; set undo_type memory"
    if {$kind eq "lvs"} { append tcl "; set lvs_netlist 1" }
    # xschem exits 10 on an unconnected pin or a net that only inputs see (it still writes the
    # netlist), and hangs on some Tcl errors: time-box it (a netlist takes under a second; the limit
    # only stops a hung xschem). Its own messages depend on what its standard input is, so it gets
    # none, and the reason of a failure is read from the netlist it wrote (flow::connection_problems).
    variable xschem_hung_after 120
    set cmd [list timeout $xschem_hung_after env HOME=[xschem_home] xschem -n -s -q -x --rcfile $rc -o $out --tcl $tcl $sch]
    # xschem finds a block's own symbols (bit cells) in the folder it runs in
    set old [pwd]
    cd [file dirname $sch]
    set status [catch {exec {*}$cmd </dev/null 2>@1} msg opts]
    cd $old
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
    }
    set msg [string trim [regsub -all -line {^child process exited abnormally$} $msg ""]]
    if {$code == 124} { die "xschem hung on $sch: stopped after $xschem_hung_after s" }
    set failed "xschem could not netlist $sch (exit $code; 10 means an unconnected pin, a net that only inputs see, or a missing symbol)"
    if {![file exists $target]} { file delete -force $out; die "$failed[expr {$msg ne "" ? "\n$msg" : ""}]" }
    set text [read_file $target]
    if {[regexp -line {^\*.*IS MISSING.*$} $text bad]} { die "netlist of $sch: $bad" }
    if {![regexp -line {^(?:\*\*)?\.subckt (\S+)(.*)$} $text -> sub pins]} {
        die "xschem netlist of $sch has no .subckt header (no pins drawn?)[expr {$code ? "\n$failed" : ""}]"
    }
    # xschem comments the top-level .subckt (with its continuation lines) and .ends out; the benches
    # instantiate the block
    set lines {}
    set inhdr 0
    foreach l [split $text \n] {
        if {[regsub {^\*\*\.subckt } $l {.subckt } l]} {
            set inhdr 1
        } elseif {!($inhdr && [regsub {^\*\+ } $l {+ } l])} {
            set inhdr 0
        }
        regsub {^\*\*\.ends} $l {.ends} l
        if {$l ne ".end"} { lappend lines $l }
    }
    set text [join $lines \n]
    # before a planted fault: a fault may dangle a net on purpose
    set problems [connection_problems $text $sch]
    if {[llength $problems] > 10} { set problems [list {*}[lrange $problems 0 9] "... and [expr {[llength $problems] - 10}] more"] }
    if {$code} {
        die "$failed[expr {[llength $problems] ? "\n[join $problems \n]" : ""}][expr {$msg ne "" ? "\n$msg" : ""}]"
    }
    if {[llength $problems]} { die [join $problems \n] }
    variable fault
    if {$fault ne ""} { set text [apply_fault $text $fault] }
    write_file $target $text
    file rename -force $target $final
    file delete -force $out
    return $final
}

# Terminal names of the kit devices, for the messages of flow::connection_problems.
namespace eval flow {
    variable terminal_names {
        sg13_lv_nmos {drain gate source bulk} sg13_lv_pmos {drain gate source bulk}
        sg13_hv_nmos {drain gate source bulk} sg13_hv_pmos {drain gate source bulk}
        rsil {1 2 bulk} rppd {1 2 bulk} rhigh {1 2 bulk}
    }
}

# Connection check of a netlist xschem made of schematic sch (text: every .subckt of the hierarchy).
# xschem stops (exit 10) on a net that only inputs see, but a MOS drain or source left without a
# wire becomes a net of its own ("net1") and the netlist is written with exit 0; a pin that reaches
# no device passes too. Returns one line per problem, naming the schematic, the net and the instance
# terminal: in any subcircuit, a net that is not a pin reaching only one device terminal, or a pin
# reaching none.
proc flow::connection_problems {text sch} {
    variable terminal_names
    # one line per element: continuation lines joined
    set lines {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    # subcircuits: name -> {schematic pins elements}; element = {instance nodes model}
    set subs [dict create]
    set globals {0}
    set cur ""
    set from $sch
    set incontrol 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set first [string tolower [lindex $w 0]]
        if {[regexp {^\*\* sch_path: (.*)$} $l -> path]} { set from [string trim $path]; continue }
        if {$first eq ".control"} { set incontrol 1; continue }
        if {$first eq ".endc"} { set incontrol 0; continue }
        if {$incontrol || [string index $first 0] eq "*"} continue
        if {$first eq ".global"} { lappend globals {*}[lrange $w 1 end]; continue }
        if {$first eq ".subckt"} {
            set cur [lindex $w 1]
            set pins {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
            dict set subs $cur [list $from $pins {}]
            continue
        }
        if {$first eq ".ends"} { set cur ""; set from $sch; continue }
        if {[string index $first 0] eq "." || $cur eq ""} continue
        # instance nodes... model params...: the nodes end before the model, the word before the first name=value
        set eq [lsearch -glob $w *=*]
        if {$eq < 0} { set eq [llength $w] }
        set nodes [lrange $w 1 [expr {$eq - 2}]]
        set model [lindex $w [expr {$eq - 1}]]
        lassign [dict get $subs $cur] f p els
        lappend els [list [lindex $w 0] $nodes $model]
        dict set subs $cur [list $f $p $els]
    }
    set problems {}
    dict for {name body} $subs {
        lassign $body from pins els
        # net -> list of "instance terminal"
        set seen [dict create]
        foreach el $els {
            lassign $el inst nodes model
            set tnames {}
            if {[dict exists $terminal_names $model]} {
                set tnames [dict get $terminal_names $model]
            } elseif {[dict exists $subs $model]} {
                set tnames [lindex [dict get $subs $model] 1]
            }
            set k 0
            foreach n $nodes {
                set t [expr {$k < [llength $tnames] ? [lindex $tnames $k] : "terminal [expr {$k + 1}]"}]
                dict lappend seen $n "$inst $t"
                incr k
            }
        }
        foreach p $pins {
            if {![dict exists $seen $p] && $p ni $globals} {
                lappend problems "schematic $from: pin '$p' of subcircuit $name connects to nothing inside"
            }
        }
        dict for {net terms} $seen {
            if {$net in $pins || $net in $globals || [string index $net end] eq "!"} continue
            if {[llength $terms] == 1} {
                lappend problems "schematic $from: net '$net' (subcircuit $name) connects only one device terminal, [lindex $terms 0]: a MOS terminal left floating (a wire or label missing)"
            }
        }
    }
    return $problems
}

# A planted fault file must change at least one instance of the given schematics (empty: every block
# schematic, blocks/*/*.sch and top/*.sch), checked before any bench runs: each schematic is netlisted
# into a scratch folder (flow::build/fault_precheck) and the fault applied to its text. The run's own
# fault count (flow::fault_hits) is left as it was.
proc flow::fault_precheck {faultfile {schematics {}}} {
    variable build
    variable fault
    variable fault_hits
    if {![file exists $faultfile]} { die "no fault file $faultfile" }
    if {![llength $schematics]} { set schematics [block_schematics] }
    if {![llength $schematics]} { die "fault precheck: no schematic to apply $faultfile to" }
    variable kit
    if {$kit eq ""} { require_kit }
    set keep [list $build $fault $fault_hits]
    set build [file join [lindex $keep 0] fault_precheck]
    set fault ""
    set hits 0
    set names {}
    foreach sch $schematics {
        set fault_hits 0
        apply_fault [read_file [netlist $sch]] $faultfile
        incr hits $fault_hits
        lappend names [file tail $sch]
    }
    lassign $keep build fault fault_hits
    if {!$hits} { die "fault file $faultfile matched no instance in [join $names {, }]" }
    return $hits
}

# A planted fault must have changed something over the run: called by the checker at its end.
proc flow::fault_used {} {
    variable fault
    variable fault_hits
    if {$fault ne "" && !$fault_hits} { die "fault file $fault matched no instance in any netlist of this run" }
}

# A block's netlist for its benches: xschem's of the schematic, or an override (an extracted netlist),
# checked for the pins the benches expect.
proc flow::block_netlist {sch pins {override ""}} {
    if {$override ne ""} {
        if {![file exists $override]} { die "no netlist $override" }
        set net $override
    } else {
        set net [netlist $sch]
    }
    set got [subckt_pins $net]
    if {$got ne $pins} { die "[file tail $net]: pins are '$got', the benches expect '$pins'" }
    return $net
}

# Trim inputs of the reference as bench sources "VTRIMk trimk <node> 0": bit k of code on node hi, else lo.
proc flow::trim_lines {code hi lo bits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        die "trim code '$code' is not in 0..[expr {(1 << $bits) - 1}]"
    }
    set out {}
    for {set k 0} {$k < $bits} {incr k} { lappend out "VTRIM$k trim$k [expr {($code >> $k) & 1 ? $hi : $lo}] 0" }
    return [join $out \n]
}

# The reference's nominal trim code and its number of bits, from a sizes file the hand analysis wrote
# (.param trim_nominal, one .param mp2_t<k>_w per trim unit).
proc flow::ref_trim {{sizes ""}} {
    variable root
    if {$sizes eq ""} { set sizes [file join $root blocks ref ref_sizes.spice] }
    set text [read_file $sizes]
    if {![regexp -line {^\.param trim_nominal=(\d+)} $text -> code]} { die "[file tail $sizes] has no trim_nominal (run: make hand)" }
    return [list $code [llength [regexp -all -line -inline {^\.param mp2_t\d+_w=} $text]]]
}

# The kit's standard-cell SPICE library (instantiated by the benches as the sequencer's output gates).
proc flow::stdcell_spice {} {
    variable kit
    set f [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $f]} { die "the kit has no standard-cell SPICE library $f" }
    return $f
}

# The reference's trim inputs tied to its nominal code, each bit on node hi or lo.
proc flow::ref_trim_ties {hi lo} {
    lassign [ref_trim] code bits
    return [trim_lines $code $hi $lo $bits]
}

# Whether a bench should measure any of the spec IDs in args, given the checker's -only list (empty: all).
proc flow::wants {only args} {
    if {![llength $only]} { return 1 }
    foreach id $args { if {$id in $only} { return 1 } }
    return 0
}

# PVT points of a form as {corner temp vdd}: short = typical and the two extremes, full = the grid;
# only the MOS corners the checker's -corners option selected (all without it).
proc flow::conditions {form} {
    variable corners
    if {$form eq "short"} {
        set all {{tt 27 1.20} {ss -40 1.08} {ff 125 1.32}}
    } else {
        set all {}
        foreach c $corners { foreach t {-40 27 125} { foreach v {1.08 1.20 1.32} { lappend all [list $c $t $v] } } }
    }
    return [lmap p $all { if {![corner_ok [lindex $p 0]]} continue; set p }]
}

# Resistor corners of the kit (cornerRES.lib), and the one each short-form point of a bench with kit
# resistors (fuse sense, top) takes, with the reason (flow/spec_check.tcl shows it).
namespace eval flow {
    variable rescorners {typ bcs wcs}
    variable res_short {tt typ ss bcs ff wcs}
    variable res_reason "one resistor corner per point: the read trip follows the replica's sheet resistance (res_bcs about -13 %, res_wcs about +13 % at every MOS point of the full form, several times what the MOS corner, temperature and supply move it), so the low extreme ss/-40/1.08 takes res_bcs and the high extreme ff/125/1.32 takes res_wcs: both ends of the trip envelope, and the full form's lowest FS_MARGIN (ff/125/1.32/res_wcs)"
}

# PVT points with a resistor corner, {corner temp vdd rescorner}: the short form's points with the
# resistor corner of res_short, the full form's grid with every resistor corner (flow::conditions
# applies the -corners selection).
proc flow::res_conditions {form} {
    variable rescorners
    variable res_short
    set out {}
    foreach p [conditions $form] {
        if {$form eq "short"} {
            if {![dict exists $res_short [lindex $p 0]]} { die "no resistor corner for short-form MOS corner [lindex $p 0]" }
            lappend out [list {*}$p [dict get $res_short [lindex $p 0]]]
        } else {
            foreach r $rescorners { lappend out [list {*}$p $r] }
        }
    }
    return $out
}

proc flow::check_rescorner {r} {
    variable rescorners
    if {$r ni $rescorners} { die "unknown resistor corner '$r' (known: $rescorners)" }
    return $r
}

# The checker's -corners option: keep only these MOS corners (each must be a kit corner).
proc flow::select_corners {list} {
    variable selected_corners
    if {![llength $list]} { die "-corners: name at least one MOS corner" }
    foreach c $list { check_corner $c }
    set selected_corners $list
}

# Whether a bench should simulate points of MOS corner c (the -corners selection; all without it).
proc flow::corner_ok {c} {
    variable selected_corners
    return [expr {![info exists selected_corners] || ![llength $selected_corners] || $c in $selected_corners}]
}

# Every schematic a checker run may netlist (the blocks and the top), for checks made before any bench.
proc flow::block_schematics {} {
    variable root
    return [lsort [concat [glob -nocomplain [file join $root blocks * *.sch]] [glob -nocomplain [file join $root top *.sch]]]]
}

# Pins of the first subcircuit of a netlist, in order (header continuation lines included).
proc flow::subckt_pins {netlist} {
    set text [read_file $netlist]
    if {![regexp -line -indices {^\.subckt \S+ (.*)$} $text -> idx]} { die "$netlist: no .subckt line" }
    set pins [string range $text {*}$idx]
    foreach l [split [string range $text [expr {[lindex $idx 1] + 2}] end] \n] {
        if {![regexp {^\+(.*)$} $l -> more]} break
        append pins " $more"
    }
    return [regexp -all -inline {\S+} $pins]
}

# A planted fault is a small Tcl-list file of edits, applied to the text of a copy of a netlist, never
# to the source:
#   scale INSTGLOB PARAM FACTOR    the parameter times FACTOR
#   offset INSTGLOB PARAM DELTA    the parameter plus DELTA (SI, e.g. 5n: one 5 nm grid step); a
#                                  number stays a number (20.0000u -> 20.0050u), an expression
#                                  becomes '(expr)+delta'
#   open INSTGLOB PIN NET          terminal PIN (0 = first) moved to NET
#   swap_ports SUBCKT A B          ports A and B exchanged in the '.subckt SUBCKT' line
proc flow::apply_fault {text faultfile} {
    set hit 0
    foreach line [split [read_file $faultfile] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set op [lindex $line 0]
        if {$op ni {scale offset open swap_ports}} { die "fault file $faultfile: unknown operation '$op'" }
        set out {}
        foreach l [split $text \n] {
            set inst [lindex [split $l] 0]
            if {$op eq "swap_ports"} {
                lassign [lrange $line 1 3] sub a b
                set words [split $l]
                if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $sub]} {
                    set ia [lsearch -exact $words $a]
                    set ib [lsearch -exact $words $b]
                    if {$ia < 2 || $ib < 2} { die "fault file $faultfile: '.subckt $sub' has no port $a or $b" }
                    lset words $ia $b
                    lset words $ib $a
                    set l [join $words]
                    incr hit
                }
            } elseif {[string match -nocase [lindex $line 1] $inst]} {
                switch -- $op {
                    scale {
                        set p [lindex $line 2]
                        set k [lindex $line 3]
                        if {[regsub "(\\s$p=)('?)(\[^ '\]+)('?)" $l "\\1'(\\3)*$k'" l]} { incr hit }
                    }
                    offset {
                        set p [lindex $line 2]
                        set d [si_number [lindex $line 3]]
                        if {$d eq ""} { die "fault file $faultfile: offset '[lindex $line 3]' is not a number" }
                        if {[regexp "\\s$p=('?)(\[^ '\]+)('?)" $l -> q1 v q2]} {
                            set n [si_number $v]
                            if {$n ne "" && $q1 eq ""} {
                                set new [expr {$n + $d}]
                                set new [expr {[string match -nocase *u $v] ? [format %.4fu [expr {$new * 1e6}]] : [format %.10g $new]}]
                            } else {
                                # a plain decimal: no letter that a netlist reader could take for a name
                                set new "'($v)+[string trimright [format %.15f $d] 0]'"
                            }
                            regsub "(\\s$p=)'?\[^ '\]+'?" $l "\\1$new" l
                            incr hit
                        }
                    }
                    open {
                        set words [split $l]
                        set idx [expr {1 + [lindex $line 2]}]
                        lset words $idx [lindex $line 3]
                        set l [join $words]
                        incr hit
                    }
                }
            }
            lappend out $l
        }
        set text [join $out \n]
    }
    variable fault_hits
    incr fault_hits $hit
    return $text
}

# A SPICE number with an optional SI suffix (20u, 5n, 1.5e-6) -> its value; "" when not a number.
proc flow::si_number {v} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$} $v -> num suf]} {
        if {$suf eq ""} { return [expr {double($num)}] }
        return [expr {$num * [dict get $scale [string tolower $suf]]}]
    }
    return ""
}

# The kit's .spiceinit (OSDI models, source path) for a run folder, with one model-evaluation thread:
# ngspice otherwise evaluates the PSP models on two OpenMP threads whatever OMP_NUM_THREADS says, and
# the parallel runs of a bench would ask for twice the cores there are.
proc flow::spiceinit {dir} {
    variable kit
    write_file [file join $dir .spiceinit] "[read_file [file join $kit libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
}

# "name = value" lines printed by ngspice's print/meas; returns a dict.
proc flow::scalars {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_][\w().\[\]:-]*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}

proc flow::get {d key} {
    set key [string tolower $key]
    if {![dict exists $d $key]} { die "expected '$key' in the simulator output; it is not there" }
    return [dict get $d $key]
}

# wrdata file with wr_singlescale: rows of numbers.
proc flow::wrdata {path} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] ne ""} { lappend rows [regexp -all -inline {\S+} $line] }
    }
    return $rows
}

# Library lines for a corner; MC decks build their own (see ref_benches.tcl).
proc flow::corner_lib {corner} {
    check_corner $corner
    return ".lib cornerMOSlv.lib mos_$corner"
}

# Whether a check may stop before its remaining benches: a planted fault's check stops at the first
# figure that catches it (flow/check.tcl, first catch); a block's run_all asks after each bench. recs:
# the records so far. Never, unless the check says otherwise.
proc flow::enough {recs} { return 0 }
# (1 in such a check: a bench may then run first what can catch the fault on its own, fsense::run_all)
namespace eval flow { variable first_catch 0 }

proc flow::fmt {v {digits 4}} {
    # (NaN, which format refuses, prints as it came)
    if {[string is double -strict $v] && ![catch {format "%.${digits}g" $v} f]} { return $f }
    return $v
}

# Run ngspice decks in parallel, up to flow::jobs at a time. decks: list of {name text}; each runs in
# build/sim/<group>/<name>/. Returns dict name -> output. The outputs are judged only after every run
# has ended (dying earlier would leave ngspice runs behind); a measure that finds no crossing is a
# result for the bench to judge, not a simulator failure.
proc flow::run_parallel {group decks} {
    variable build
    variable ngspice_hung_after
    set ::env(OMP_NUM_THREADS) 1
    set paths {}
    set joblist {}
    foreach job $decks {
        lassign $job name text
        set dir [mkdir $build sim $group $name]
        spiceinit $dir
        set path [file join $dir $name.cir]
        write_file $path $text
        file delete -force [file rootname $path].log
        dict set paths $name $path
        lappend joblist [list $name [list timeout $ngspice_hung_after ngspice -b $path] $dir]
    }
    set outs {}
    dict for {name res} [run_jobs $group $joblist] {
        lassign $res code out
        dict set outs $name $out
        set path [dict get $paths $name]
        write_file [file rootname $path].log $out
        if {$code == 124} { die "ngspice hung on $path: stopped after $ngspice_hung_after s (log: [file rootname $path].log)" }
        # gmin stepping recovers from a singular matrix and says so as a warning; a run that does not
        # recover aborts, which the pattern below still catches
        set chk [regsub -all -line {^(Error: measure |Warning: singular matrix).*$} $out ""]
        if {[regexp -line {^(Error:.*|.*fatal error.*|.*singular matrix.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$} $chk -> bad]} {
            die "ngspice failed on $path: $bad (log: [file rootname $path].log)"
        }
    }
    return $outs
}

# Run commands side by side, up to flow::jobs at a time. joblist: list of {name command-list ?dir?}
# (dir: the folder the command starts in); each command's output (stdout and stderr) is collected.
# Prints one progress line per finished job (label). Returns dict name -> {exit-code output}, in the
# order of joblist. The commands must stop by themselves; every job is waited for before this returns.
proc flow::run_jobs {label joblist} {
    # inside a task of the one job queue (flow/queue.tcl): the queue runs them, by its priorities, with every
    # other task's runs; this task waits meanwhile
    if {[llength [info commands ::queue_submit]] && [info coroutine] ne ""} {
        ::queue_submit [info coroutine] $label $joblist
        return [yield]
    }
    variable jobs_out {}
    variable jobs_code {}
    variable jobs_running 0
    variable jobs
    set pending $joblist
    set n [llength $pending]
    set done 0
    while {[llength $pending] || $jobs_running} {
        while {$jobs_running < $jobs && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job name cmd dir
            set old [pwd]
            if {$dir ne ""} { cd $dir }
            set fh [open |[list {*}$cmd </dev/null 2>@1] r]
            cd $old
            fconfigure $fh -blocking 0
            dict set jobs_out $name ""
            fileevent $fh readable [list flow::jobs_collect $fh $name]
            incr jobs_running
        }
        vwait flow::jobs_running
        incr done
        if {$n > 1} { note "    $label: $done of $n runs done" }
    }
    set res {}
    foreach job $joblist {
        set name [lindex $job 0]
        dict set res $name [list [dict get $jobs_code $name] [dict get $jobs_out $name]]
    }
    return $res
}

proc flow::jobs_collect {fh name} {
    variable jobs_out
    variable jobs_code
    variable jobs_running
    dict append jobs_out $name [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set code 0
        if {[catch {close $fh} err opts]} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        }
        dict set jobs_code $name $code
        incr jobs_running -1
    }
}
