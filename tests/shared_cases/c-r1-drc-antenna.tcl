# Case c-r1-drc-antenna (../shared/cases/c-r1-drc-antenna): the kit's full DRC deck with its antenna
# rules on the reference layout that the project generates from the committed schematic and sizes.
#
# 1. The layout is generated into the check's build folder (lay::gds, the project's generator).
# 2. The kit's runner is called as the case calls it, not through the flow: run_drc.py --path=ref.gds
#    --topcell=ref --antenna --no_density. Its lyrdb is read by KLayout's own report database
#    (klayout.rdb in PYTHON_EXE), every category, not by the project's reader.
# 3. The flow's LAY_DRC figure (lay::drc on the same GDS, the deck and reader the checker uses) must
#    equal that count: a flow that leaves the antenna rules out, or a reader that drops items, fails.
# 4. The claims: while any item remains, LAY_DRC ref must not read PASS in the committed summary and
#    block datasheet, and tests/cases/known_failures.tsv must list it; with none, they read 0 errors.

source [file join [file dirname [info script]] case_lib.tcl]
case::args $argv
source [file join $case::root flow layout.tcl]

set b $case::build
set kit [lay::kit]

# 1. the layout
if {[catch {lay::gds [file join $b gds ref.gds]} gds]} {
    case::tally 0 "the reference layout generates: $gds"
    case::finish
}

# 2. the kit's deck as the case runs it, read by KLayout's report database
set rd [file join $b kit_drc]
file delete -force $rd
file mkdir $rd
set py [lay::python]
set status [catch {exec $py [file join $kit libs.tech klayout tech drc run_drc.py] --path=$gds --run_dir=$rd \
                       --topcell=ref --antenna --no_density 2>@1} out opts]
set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
set dbs [glob -nocomplain -directory $rd *.lyrdb]
if {$code ni {0 1} || [llength $dbs] != 1} {
    case::tally 0 "the kit's DRC runner ran (exit $code, [llength $dbs] lyrdb): [string range $out end-800 end]"
    case::finish
}
set reader {
import sys
import klayout.db
import klayout.rdb as rdb
db = rdb.ReportDatabase("")
db.load(sys.argv[1])
names = {}
def walk(cats, prefix):
    for c in cats:
        names[c.rdb_id()] = prefix + c.name()
        walk(c.each_sub_category(), prefix + c.name() + ".")
walk(db.each_category(), "")
counts = {}
for it in db.each_item():
    n = names[it.category_id()].strip("'")
    counts[n] = counts.get(n, 0) + 1
ant = [n for n in names.values() if n.strip("'").startswith("Ant.")]
print("CATEGORIES %d ANTENNA %d" % (len(names), len(ant)))
for n in sorted(counts):
    print("RULE %s %d" % (n, counts[n]))
print("ITEMS %d" % sum(counts.values()))
}
if {[catch {exec $py -c $reader [lindex $dbs 0] 2>@1} rep]} {
    case::tally 0 "KLayout's report database reads the kit's lyrdb: $rep"
    case::finish
}
if {![regexp -line {^ITEMS (\d+)$} $rep -> items] || ![regexp -line {^CATEGORIES (\d+) ANTENNA (\d+)$} $rep -> ncat nant]} {
    case::tally 0 "KLayout's report database reads the kit's lyrdb: no count in '$rep'"
    case::finish
}
set rules [lmap {- r n} [regexp -all -line -inline {^RULE (\S+) (\d+)$} $rep] { string cat "$r $n" }]
case::tally [expr {$nant > 0}] "the kit's run with --antenna lists the antenna rules ($nant of $ncat categories)"
puts "kit deck (run_drc.py --antenna --no_density), read by klayout.rdb: $items item(s)[expr {[llength $rules] ? ": [join $rules {, }]" : ""}]"

# 3. the flow's figure on the same layout
if {[catch {lay::drc $gds [file join $b flow_drc]} res]} {
    case::tally 0 "the flow's DRC (lay::drc) reads the same layout: $res"
    case::finish
}
set flow_n [lindex $res 0]
case::tally [expr {$flow_n == $items}] "LAY_DRC as the flow measures it ($flow_n) equals the kit deck's count read by KLayout ($items)"

# 4. the claims
set root $case::root
foreach {label r} [case::block_rows LAY_DRC ref {blocks ref}] {
    set says_pass [expr {[lsearch -exact $r PASS] >= 0}]
    if {$items > 0} {
        case::tally [expr {!$says_pass}] "$label: LAY_DRC ref does not read PASS while the kit deck finds $items item(s)"
    } else {
        set zero [expr {[lsearch -glob $r "0 errors*"] >= 0}]
        case::tally [expr {$says_pass && $zero}] "$label: LAY_DRC ref reads 0 errors, PASS, as the kit deck finds ([join $r { | }])"
    }
}
set listed [case::listed LAY_DRC block ref]
if {$items > 0} {
    case::tally $listed "known_failures.tsv lists LAY_DRC block ref while the kit deck finds $items item(s)"
} else {
    case::tally [expr {!$listed}] "known_failures.tsv does not list LAY_DRC block ref (the kit deck finds none)"
}
case::finish
