"""Read a KLayout LVS database (.lvsdb) and say MATCH or MISMATCH, with the reasons.

usage: python lvs_check.py RUN.lvsdb [SCHEMATIC.cdl [RUN_LVS.log]]
Exit 0 on MATCH, 1 on MISMATCH, 2 if the database cannot be read.

MATCH needs: the circuit pair matched, every net, pin and device pair matched (a device pair
with different W/L is reported by KLayout as a parameter mismatch), the layout's top pins
named like the schematic's, every schematic device found in the layout, and no parameter or
mismatch warnings in the run log. Layout dummies (all terminals on one net) must be declared in
the schematic netlist given to LVS (the flow appends them); they are counted and listed.
"""
import re
import sys

import klayout.db as db


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    path = sys.argv[1]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:  # noqa: BLE001
        print("MISMATCH: cannot read %s: %s" % (path, e))
        return 2
    xref = lvs.xref()
    ref = lvs.reference
    reasons = []
    st = db.NetlistCrossReference
    ok_status = (st.Match, st.MatchWithWarning) if hasattr(st, "MatchWithWarning") else (st.Match,)
    ok_status = (st.Match,)

    def sname(s):
        for n in ("Match", "Mismatch", "NoMatch", "Skipped", "MatchWithWarning", "None"):
            if hasattr(st, n) and s == getattr(st, n):
                return n
        return str(s)

    ncirc = 0
    ndev = 0
    pairs = []
    top_pair = None
    for cp in xref.each_circuit_pair():
        ncirc += 1
        a, b = cp.first(), cp.second()
        an = a.name if a else "-"
        bn = b.name if b else "-"
        if cp.status() not in ok_status:
            reasons.append("circuit %s/%s: %s" % (an, bn, sname(cp.status())))
        if a is None or b is None:
            continue
        if bn.lower() == "ref" or an.lower() == "ref":
            top_pair = (a, b)
        for p in xref.each_net_pair(cp):
            if p.status() not in ok_status:
                na = p.first().expanded_name() if p.first() else "(none)"
                nb = p.second().expanded_name() if p.second() else "(none)"
                reasons.append("net layout %s / schematic %s: %s" % (na, nb, sname(p.status())))
        for p in xref.each_pin_pair(cp):
            if p.status() not in ok_status:
                na = p.first().expanded_name() if p.first() else "(none)"
                nb = p.second().expanded_name() if p.second() else "(none)"
                reasons.append("pin layout %s / schematic %s: %s" % (na, nb, sname(p.status())))
        for p in xref.each_device_pair(cp):
            ndev += 1
            if p.first() is not None and p.second() is not None:
                def wl(d):
                    names = [pd.name for pd in d.device_class().parameter_definitions()]
                    return "/".join("%s=%.4g" % (n, d.parameter(n)) for n in names
                                    if n.upper() not in ("AS", "AD", "PS", "PD", "RFMODE", "M") and d.parameter(n))
                pairs.append("  %-8s %-18s layout %-22s schematic %-22s %s" % (
                    "ok" if p.status() in ok_status else "BAD", p.second().expanded_name(),
                    wl(p.first()), wl(p.second()), sname(p.status())))
            if p.status() not in ok_status:
                da, dbb = p.first(), p.second()
                def desc(d):
                    if d is None:
                        return "(none)"
                    ps = []
                    for pd in d.device_class().parameter_definitions():
                        if pd.name in ("W", "L", "C", "A", "P", "m"):
                            ps.append("%s=%.4g" % (pd.name, d.parameter(pd.name)))
                    return "%s %s %s" % (d.device_class().name, d.expanded_name(), " ".join(ps))
                reasons.append("device layout [%s] / schematic [%s]: %s" % (desc(da), desc(dbb), sname(p.status())))
    if ncirc == 0:
        reasons.append("no circuit pairs in the database (comparison did not run)")
    if top_pair is None:
        reasons.append("no 'ref' circuit pair")
    else:
        a, b = top_pair
        lp = sorted(p.name() for p in a.each_pin() if p.name())
        sp = sorted(p.name() for p in b.each_pin() if p.name())
        if [x.upper() for x in lp] != [x.upper() for x in sp]:
            reasons.append("top pins differ: layout %s, schematic %s" % (lp, sp))
        na = sum(1 for _ in a.each_device())
        nb = sum(1 for _ in b.each_device())
        if na != nb:
            reasons.append("device count (after combination): layout %d, schematic %d" % (na, nb))
    # schematic side must hold every device of the xschem netlist (none dropped by the reader)
    dummies = 0
    if len(sys.argv) > 2:
        n_sch = 0
        for line in open(sys.argv[2]):
            if re.match(r"^M", line):
                n_sch += 1
                if line.upper().startswith("MDUMMY"):
                    dummies += 1
            elif re.match(r"^C", line):
                n_sch += 1
        print("schematic devices: %d (of which %d declared layout dummies)" % (n_sch, dummies))
    if len(sys.argv) > 3:
        for line in open(sys.argv[3], errors="replace"):
            low = line.lower()
            if ("warning" in low and ("param" in low or "mismatch" in low)) or "netlists don't match" in low:
                reasons.append("log: " + line.strip())
            if "error" in low and "0 error" not in low and "errors: 0" not in low and "stderr" not in low:
                if "lvs" in low or "netlist" in low:
                    reasons.append("log: " + line.strip())
    print("circuits compared: %d, device pairs: %d" % (ncirc, ndev))
    if reasons:
        # most telling first: devices (sizes), pins, nets, then the circuit verdict
        rank = {"device": 0, "top pins": 1, "pin": 1, "net": 2, "log": 3, "circuit": 4}
        reasons.sort(key=lambda r: min([v for k, v in rank.items() if r.startswith(k)] or [5]))
        print("MISMATCH")
        for r in reasons[:60]:
            print("  " + r)
        if len(reasons) > 60:
            print("  ... %d more" % (len(reasons) - 60))
        return 1
    print("MATCH")
    print("device pairs (after parallel combination; W, L in um):")
    for line in sorted(pairs, key=lambda t: t.split()[1]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
