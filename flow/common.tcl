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
    variable corners {tt ss ff sf fs}
    variable kit ""
    variable verbose 1
    # Planted fault applied to every netlist this run makes (see tests/cases/*.fault), and how many
    # instance lines it changed over the run (a fault that changes nothing is an error: flow::fault_used)
    variable fault ""
    variable fault_hits 0
    # parallel ngspice runs: FLOW_JOBS, else one per core (each run is single-threaded)
    variable jobs [expr {[info exists ::env(FLOW_JOBS)] ? $::env(FLOW_JOBS) : [flow::ncores]}]
}

proc flow::die {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc flow::note {msg} {
    variable verbose
    if {$verbose} { puts stderr $msg; flush stderr }
}

# The kit must be there before anything runs: say where it was looked for.
proc flow::require_kit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set; it must name the folder holding ihp-sg13g2 (for example /opt/pdk)"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach need {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/xschem/xschemrc} {
        if {![file exists [file join $kit $need]]} {
            die "the IHP SG13G2 kit is missing or incomplete: no $kit/$need"
        }
    }
    # The machine default may name another kit; the .spiceinit and xschemrc read PDK.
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

proc flow::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Netlist an xschem schematic as a subcircuit. Returns the path of the .spice file.
# kind: spice (simulation) or lvs (M/R lines for KLayout LVS).
proc flow::netlist {sch {kind spice}} {
    variable build
    variable kit
    if {![file exists $sch]} { die "no schematic $sch" }
    set name [file rootname [file tail $sch]]
    set out [mkdir $build netlist $kind]
    set target [file join $out $name.spice]
    file delete -force $target
    set rc [file join $kit libs.tech xschem xschemrc]
    # a hierarchy may span block folders (top.sch places every block, latch.sch its bit cell): each
    # block folder goes on xschem's symbol path
    variable root
    set libs ""
    foreach d [lsort [glob -nocomplain -type d [file join $root blocks *]]] { append libs ":$d" }
    set tcl "append XSCHEM_LIBRARY_PATH $libs"
    if {$kind eq "lvs"} { append tcl "; set lvs_netlist 1" }
    # xschem exits 10 without a word on an unconnected pin, and hangs on some Tcl errors: time-box it
    # and read the result, not the message.
    set cmd [list timeout 120 xschem -n -s -q -x --rcfile $rc -o $out --tcl $tcl $sch]
    # xschem finds a block's own symbols (bit cells) in the folder it runs in
    set old [pwd]
    cd [file dirname [file normalize $sch]]
    set status [catch {exec {*}$cmd 2>@1} msg opts]
    cd $old
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
    }
    if {$code != 0 || ![file exists $target]} {
        die "xschem could not netlist $sch (exit $code; 10 means an unconnected pin or a missing symbol)\n$msg"
    }
    set text [read_file $target]
    if {[regexp -line {^\*.*IS MISSING.*$} $text bad]} { die "netlist of $sch: $bad" }
    if {![regexp -line {^(?:\*\*)?\.subckt (\S+)(.*)$} $text -> sub pins]} {
        die "xschem netlist of $sch has no .subckt header (no pins drawn?)"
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
    variable fault
    if {$fault ne ""} { set text [apply_fault $text $fault] }
    write_file $target $text
    return $target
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

# A planted fault is a small Tcl-list file: "scale INSTGLOB PARAM FACTOR" or "open INSTGLOB PIN NET"
# (pin index 0 = first terminal). It is applied to the netlist text, never to the source.
proc flow::apply_fault {text faultfile} {
    set hit 0
    foreach line [split [read_file $faultfile] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set op [lindex $line 0]
        set out {}
        foreach l [split $text \n] {
            set inst [lindex [split $l] 0]
            if {[string match -nocase [lindex $line 1] $inst]} {
                switch -- $op {
                    scale {
                        set p [lindex $line 2]
                        set k [lindex $line 3]
                        if {[regsub "(\\s$p=)('?)(\[^ '\]+)('?)" $l "\\1'(\\3)*$k'" l]} { incr hit }
                    }
                    open {
                        set words [split $l]
                        set idx [expr {1 + [lindex $line 2]}]
                        lset words $idx [lindex $line 3]
                        set l [join $words]
                        incr hit
                    }
                    default { die "fault file $faultfile: unknown operation '$op'" }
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

# The kit's .spiceinit (OSDI models, source path) for a run folder, with one model-evaluation thread:
# ngspice otherwise evaluates the PSP models on two OpenMP threads whatever OMP_NUM_THREADS says, and
# the parallel runs of a bench would ask for twice the cores there are.
proc flow::spiceinit {dir} {
    variable kit
    write_file [file join $dir .spiceinit] "[read_file [file join $kit libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
}

# Run one ngspice deck (text) in its own folder under build/sim; returns stdout.
proc flow::ngspice {name deck} {
    variable build
    variable kit
    set dir [mkdir $build sim $name]
    spiceinit $dir
    set path [file join $dir $name.cir]
    write_file $path $deck
    set old [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path 2>@1} out]
    cd $old
    if {[regexp -line {^(Error:.*|.*fatal error.*|.*singular matrix.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$} $out -> bad]} {
        die "ngspice failed on $path: $bad"
    }
    return $out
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

proc flow::fmt {v {digits 4}} {
    if {[string is double -strict $v]} { return [format "%.${digits}g" $v] }
    return $v
}

# Run ngspice decks in parallel, up to flow::jobs at a time. decks: list of {name text}; each runs in
# build/sim/<group>/<name>/. Returns dict name -> output. The outputs are judged only after every run
# has ended (dying earlier would leave ngspice runs behind); a measure that finds no crossing is a
# result for the bench to judge, not a simulator failure.
proc flow::run_parallel {group decks} {
    variable jobs
    variable kit
    variable build
    variable par_outs {}
    variable par_running 0
    variable par_paths {}
    set ::env(OMP_NUM_THREADS) 1
    set pending $decks
    set n [llength $decks]
    set done 0
    while {[llength $pending] || $par_running} {
        while {$par_running < $jobs && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job name text
            set dir [mkdir $build sim $group $name]
            spiceinit $dir
            set path [file join $dir $name.cir]
            write_file $path $text
            file delete -force [file rootname $path].log
            dict set par_paths $name $path
            set old [pwd]
            cd $dir
            set fh [open |[list ngspice -b $path 2>@1] r]
            cd $old
            fconfigure $fh -blocking 0
            dict set par_outs $name ""
            fileevent $fh readable [list flow::par_collect $fh $name]
            incr par_running
        }
        vwait flow::par_running
        incr done
        note "    $group: $done of $n runs done"
    }
    dict for {name out} $par_outs {
        set path [dict get $par_paths $name]
        write_file [file rootname $path].log $out
        # gmin stepping recovers from a singular matrix and says so as a warning; a run that does not
        # recover aborts, which the pattern below still catches
        set chk [regsub -all -line {^(Error: measure |Warning: singular matrix).*$} $out ""]
        if {[regexp -line {^(Error:.*|.*fatal error.*|.*singular matrix.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$} $chk -> bad]} {
            die "ngspice failed on $path: $bad (log: [file rootname $path].log)"
        }
    }
    return $par_outs
}

proc flow::par_collect {fh name} {
    variable par_outs
    variable par_running
    dict append par_outs $name [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        incr par_running -1
    }
}
