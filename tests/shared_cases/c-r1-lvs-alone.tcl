# Case c-r1-lvs-alone (../shared/cases/c-r1-lvs-alone): the reference layout against its schematic
# alone.
#
# 1. The layout is generated into the check's build folder (lay::gds, the project's generator).
# 2. The schematic netlist is the one xschem writes for LVS from blocks/ref/ref.sch (lay::xschem_lvs),
#    with the sizes of ref_sizes.spice put in as numbers (lay::cdl); it must hold exactly xschem's
#    instances, nothing added (no device taken from the generator's output).
# 3. The kit's runner is called as the case calls it, not through the flow: run_lvs.py --layout
#    --netlist --topcell=ref --run_mode=deep. Its lvsdb is read by KLayout (klayout.db
#    LayoutVsSchematic): every circuit pair, and in the top pair every net, pin and device, must be
#    a Match (a MatchWithWarning, a property off, is no match).
# 4. The flow's LAY_LVS verdict (lay::lvs on the same files) must agree; the claims (the committed
#    summary and block datasheet, tests/cases/known_failures.tsv) say PASS only for a match.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow layout.tcl]

set b $case::build
set kit [lay::kit]
set py [lay::python]

if {[catch {lay::gds [file join $b gds ref.gds]} gds]} {
    case::tally 0 "the reference layout generates: $gds"
    case::finish
}

# 2. xschem's LVS netlist, sizes as numbers, nothing added
set xnet [lay::xschem_lvs]
set cdl [file join $b ref.cdl]
file copy -force [lay::cdl] $cdl
proc devices {path} {
    set out {}
    foreach line [split [flow::read_file $path] \n] {
        if {[regexp {^([MCRDQXmcrdqx]\S*)\s} $line -> n]} { lappend out [string toupper $n] }
    }
    return [lsort $out]
}
set dx [devices $xnet]
set dc [devices $cdl]
case::tally [expr {[llength $dx] > 0 && $dx eq $dc}] "the compared netlist holds xschem's [llength $dx] instances of ref.sch and nothing else ([llength $dc] device lines)"

# 3. the kit's LVS as the case runs it, read by KLayout
set rd [file join $b kit_lvs]
file delete -force $rd
file mkdir $rd
set status [catch {exec $py [file join $kit libs.tech klayout tech lvs run_lvs.py] --layout=$gds --netlist=$cdl \
                       --run_dir=$rd --topcell=ref --run_mode=deep 2>@1} out opts]
set dbs [glob -nocomplain -directory $rd *.lvsdb]
if {[llength $dbs] != 1} {
    case::tally 0 "the kit's LVS runner wrote its lvsdb ([llength $dbs] found): [string range $out end-800 end]"
    case::finish
}
set reader {
import sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
ok = db.NetlistCrossReference.Match
bad = []
pairs = 0
top = None
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    name = (a or b).name
    if cp.status() != ok:
        bad.append("circuit %s %s" % (name, cp.status()))
    if a is not None and a.name.lower() == "ref":
        top = cp
if top is None:
    bad.append("no circuit pair of ref")
else:
    for kind, it in (("net", xref.each_net_pair(top)), ("pin", xref.each_pin_pair(top)), ("device", xref.each_device_pair(top))):
        for p in it:
            if kind == "device":
                pairs += 1
            if p.status() != ok:
                f, s = p.first(), p.second()
                bad.append("%s %s/%s %s" % (kind, f.expanded_name() if f else "(none)", s.expanded_name() if s else "(none)", p.status()))
print("DEVICE_PAIRS %d" % pairs)
for x in bad[:20]:
    print("BAD " + x)
print("VERDICT " + ("match" if not bad and pairs > 0 else "mismatch"))
}
if {[catch {exec $py -c $reader [lindex $dbs 0] 2>@1} rep]} {
    case::tally 0 "KLayout reads the kit's lvsdb: $rep"
    case::finish
}
if {![regexp -line {^VERDICT (match|mismatch)$} $rep -> verdict] || ![regexp -line {^DEVICE_PAIRS (\d+)$} $rep -> npairs]} {
    case::tally 0 "KLayout reads the kit's lvsdb: no verdict in '$rep'"
    case::finish
}
set why [lmap {- x} [regexp -all -line -inline {^BAD (.*)$} $rep] { set x }]
puts "kit LVS (run_lvs.py --run_mode=deep) against the schematic alone, read by klayout.db: $verdict, $npairs device pairs[expr {[llength $why] ? "; [join $why {; }]" : ""}]"
case::tally [expr {$verdict eq "match"}] "the layout matches its schematic alone (kit LVS, every net, pin and device a Match)"

# 4. the flow's verdict on the same files, and the claims
if {[catch {lay::lvs $gds [file join $b flow_lvs] $cdl} res]} {
    case::tally 0 "the flow's LVS (lay::lvs) runs on the same files: $res"
    case::finish
}
set flow_ok [lindex $res 0]
case::tally [expr {$flow_ok == ($verdict eq "match")}] "LAY_LVS as the flow judges it ([expr {$flow_ok ? "pass" : "fail"}]) agrees with the kit's LVS against the schematic alone ($verdict)"
set root $case::root
foreach {label r} [case::block_rows LAY_LVS ref {blocks ref}] {
    set says_pass [expr {[lsearch -exact $r PASS] >= 0}]
    case::tally [expr {$says_pass == ($verdict eq "match")}] "$label: LAY_LVS ref reads [expr {$says_pass ? "PASS" : "no PASS"}], the kit's LVS against the schematic alone says $verdict"
}
set listed [case::listed LAY_LVS block ref]
case::tally [expr {$listed == ($verdict ne "match")}] "known_failures.tsv [expr {$listed ? "lists" : "does not list"}] LAY_LVS block ref; the kit's LVS against the schematic alone says $verdict"
case::finish
