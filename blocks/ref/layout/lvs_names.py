"""Net names for an extracted netlist, from a KLayout LVS database (.lvsdb).

usage: python lvs_names.py RUN.lvsdb [CIRCUIT]
Prints one line "LAYOUT_NET SCHEMATIC_NET" for each matched net pair of CIRCUIT (default ref)
whose layout net has no name of its own (an anonymous net "$NN"): the name the schematic gives it.
Exit 1 when a net pair of the circuit is not matched (the names would be guesses), 2 when the
database cannot be read.
"""
import sys

import klayout.db as db


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    circuit = sys.argv[2] if len(sys.argv) > 2 else "ref"
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(sys.argv[1])
    except Exception as e:  # noqa: BLE001
        print("lvs_names.py: cannot read %s: %s" % (sys.argv[1], e), file=sys.stderr)
        return 2
    xref = lvs.xref()
    found = False
    bad = []
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        if not lay or lay.name != circuit:
            continue
        found = True
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            if not a or not b or np_.status() != db.NetlistCrossReference.Match:
                bad.append("%s/%s" % (a.expanded_name() if a else "-", b.expanded_name() if b else "-"))
                continue
            name = a.expanded_name()
            if name.startswith("$"):
                print(name, b.expanded_name().lower())
    if not found:
        print("lvs_names.py: no circuit %s in %s" % (circuit, sys.argv[1]), file=sys.stderr)
        return 1
    if bad:
        print("lvs_names.py: net pairs not matched: %s" % " ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
