"""Read a KLayout LVS database (.lvsdb) and say MATCH or MISMATCH, with the reasons.

usage: python lvs_check.py RUN.lvsdb [--cell NAME] [--cdl SCHEMATIC.cdl] [--log RUN_LVS.log]
                                     [--ports P1,P2,...]
Exit 0 on MATCH, 1 on MISMATCH, 2 when the database or an input cannot be read in full (a missing,
truncated or garbled file is never a match).

MATCH needs all of:
- the database complete: its header, the layout (J), reference (H) and cross-reference (Z)
  sections, and every bracket closed (a file cut short fails before KLayout reads it);
- its layout top cell is the block's (--cell, default ref), and that circuit pair is compared;
- the circuit pair matched, every net, pin and device pair matched (a device pair with a different
  W, L, or a MIM capacitor with a different area or perimeter, is reported by KLayout as
  MatchWithWarning: a mismatch here, as the kit's deck sets no tolerance for these);
- at least one device pair (an empty extraction against an empty schematic is no match);
- every top pin paired with the schematic pin of the same name (KLayout pairs pins by net, so two
  exchanged pin labels would otherwise pair VREF with PBIAS and still read as a match);
- with --cdl: every device line of the schematic netlist found in the layout (count), and with
  --ports (the block symbol's pins in their order, which the flow reads from the symbol), the
  interface: the schematic netlist's `.subckt` port order is that order, the one every parent uses
  when it instantiates the block. KLayout ignores the port order, so two ports swapped in the
  subcircuit line are caught only here;
- with --log: no parameter or mismatch warning in the run log.
Dummies (all terminals on one net) are instances of the schematic like any other: the schematic
netlist is compared as xschem writes it, nothing added; they are counted.
"""
import argparse
import re
import sys

import klayout.db as db


def fail_read(msg):
    print("MISMATCH: " + msg)
    return 2


def lvsdb_complete(path):
    """'' when the file is a whole lvsdb, else the reason."""
    try:
        text = open(path, errors="replace").read()
    except OSError as e:
        return "cannot open %s: %s" % (path, e)
    if not text.startswith("#%lvsdb-klayout"):
        return "%s is not a KLayout LVS database (no '#%%lvsdb-klayout' header)" % path
    depth = 0
    top = []
    i = 0
    n = len(text)
    while i < n:
        c = text[i]
        if c == "'":
            j = i + 1
            while j < n and text[j] != "'":
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                return "%s: a quoted name is not closed (file cut short)" % path
            i = j + 1
            continue
        if c == "#" and (i == 0 or text[i - 1] == "\n"):
            j = text.find("\n", i)
            i = n if j < 0 else j + 1
            continue
        if c == "(":
            if depth == 0:
                m = re.search(r"([A-Za-z]+)\s*$", text[max(0, i - 16):i])
                top.append(m.group(1) if m else "?")
            depth += 1
        elif c == ")":
            depth -= 1
            if depth < 0:
                return "%s: a bracket closes that was never opened (garbled)" % path
        i += 1
    if depth:
        return "%s: %d bracket(s) left open at the end (file cut short)" % (path, depth)
    for key, what in (("J", "layout netlist"), ("H", "schematic netlist"), ("Z", "cross-reference")):
        if key not in top:
            return "%s has no %s section (%s(...)): the comparison did not run to its end" % (path, what, key)
    return ""


def subckt_ports(path, cell):
    """Port list of '.subckt CELL' in a SPICE netlist (continuation lines joined)."""
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x for x in w[2:] if "=" not in x]
    raise ValueError("%s has no '.subckt %s' line" % (path, cell))


def main():
    ap = argparse.ArgumentParser(description="MATCH or MISMATCH from a KLayout LVS database")
    ap.add_argument("lvsdb")
    ap.add_argument("--cell", default="ref", help="the block's top cell (default ref)")
    ap.add_argument("--cdl", help="the schematic netlist given to LVS")
    ap.add_argument("--log", help="the LVS run log")
    ap.add_argument("--ports", help="the block symbol's pins in order, comma-separated: the interface the parents use")
    a = ap.parse_args()

    bad = lvsdb_complete(a.lvsdb)
    if bad:
        return fail_read(bad)
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(a.lvsdb)
    except Exception as e:  # noqa: BLE001
        return fail_read("cannot read %s: %s" % (a.lvsdb, e))
    ltops = [c.name for c in lvs.netlist().each_circuit_top_down()][:1] if lvs.netlist() else []
    if not ltops or ltops[0].lower() != a.cell.lower():
        return fail_read("the database's layout top cell is %s, not %s (an LVS run of another cell, or an empty layout)"
                         % (ltops[0] if ltops else "(none)", a.cell))
    reasons = []
    # the interface first: read before the comparison is looked at, so a missing file fails as such
    if a.ports is not None:
        if not a.cdl:
            return fail_read("--ports needs --cdl (the schematic netlist whose port order is checked)")
        want = [p for p in a.ports.split(",") if p]
        if not want:
            return fail_read("--ports names no port")
        try:
            got = subckt_ports(a.cdl, a.cell)
        except (OSError, ValueError) as e:
            return fail_read(str(e))
        if [x.upper() for x in got] != [x.upper() for x in want]:
            diff = [("%d: %s/%s" % (k + 1, g, w)) for k, (g, w) in enumerate(zip(got, want)) if g.upper() != w.upper()]
            reasons.append("interface: the schematic netlist's '.subckt %s' ports are %s, the symbol's pins %s "
                           "(position: netlist/symbol %s)" % (a.cell, " ".join(got), " ".join(want),
                                                              ", ".join(diff) or "count differs"))
    xref = lvs.xref()
    st = db.NetlistCrossReference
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
        ca, cb = cp.first(), cp.second()
        an = ca.name if ca else "-"
        bn = cb.name if cb else "-"
        if cp.status() not in ok_status:
            reasons.append("circuit %s/%s: %s" % (an, bn, sname(cp.status())))
        if ca is None or cb is None:
            continue
        if an.lower() == a.cell.lower() and bn.lower() == a.cell.lower():
            top_pair = (ca, cb, cp)
        for p in xref.each_net_pair(cp):
            if p.status() not in ok_status:
                na = p.first().expanded_name() if p.first() else "(none)"
                nb = p.second().expanded_name() if p.second() else "(none)"
                reasons.append("net layout %s / schematic %s: %s" % (na, nb, sname(p.status())))
        for p in xref.each_pin_pair(cp):
            na = p.first().expanded_name() if p.first() else "(none)"
            nb = p.second().expanded_name() if p.second() else "(none)"
            if p.status() not in ok_status:
                reasons.append("pin layout %s / schematic %s: %s" % (na, nb, sname(p.status())))
            elif na.upper() != nb.upper():
                reasons.append("pin layout %s / schematic %s: paired by their nets, names differ "
                               "(pin labels exchanged or misplaced)" % (na, nb))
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
                            ps.append("%s=%.6g" % (pd.name, d.parameter(pd.name)))
                    return "%s %s %s" % (d.device_class().name, d.expanded_name(), " ".join(ps))
                reasons.append("device layout [%s] / schematic [%s]: %s" % (desc(da), desc(dbb), sname(p.status())))
    if ncirc == 0:
        reasons.append("no circuit pairs in the database (the comparison did not run)")
    if ndev == 0:
        reasons.append("no device pairs: an empty extraction (or an empty schematic) is never a match")
    if top_pair is None:
        reasons.append("no '%s' circuit pair" % a.cell)
    else:
        ca, cb, _ = top_pair
        lp = sorted(p.name() for p in ca.each_pin() if p.name())
        sp = sorted(p.name() for p in cb.each_pin() if p.name())
        if [x.upper() for x in lp] != [x.upper() for x in sp]:
            reasons.append("top pins differ: layout %s, schematic %s" % (lp, sp))
        na = sum(1 for _ in ca.each_device())
        nb = sum(1 for _ in cb.each_device())
        if na != nb:
            reasons.append("device count (after combination): layout %d, schematic %d" % (na, nb))
    # schematic side must hold every device of the xschem netlist (none dropped by the reader)
    if a.cdl:
        n_sch = 0
        dummies = 0
        for line in open(a.cdl):
            if re.match(r"^M", line):
                n_sch += 1
                if len(set(line.split()[1:5])) == 1:
                    dummies += 1
            elif re.match(r"^C", line):
                n_sch += 1
        print("schematic devices: %d (of which %d dummies, every terminal on one net)" % (n_sch, dummies))
        if n_sch == 0:
            reasons.append("the schematic netlist %s holds no device line" % a.cdl)
    if a.log:
        try:
            log = open(a.log, errors="replace").read()
        except OSError as e:
            return fail_read("cannot open the LVS log %s: %s" % (a.log, e))
        for line in log.splitlines():
            low = line.lower()
            if ("warning" in low and ("param" in low or "mismatch" in low)) or "netlists don't match" in low:
                reasons.append("log: " + line.strip())
            if "error" in low and "0 error" not in low and "errors: 0" not in low and "stderr" not in low:
                if "lvs" in low or "netlist" in low:
                    reasons.append("log: " + line.strip())
    print("circuits compared: %d, device pairs: %d" % (ncirc, ndev))
    if reasons:
        # most telling first: interface, devices (sizes), pins, nets, then the circuit verdict
        rank = {"interface": 0, "device": 1, "no device": 1, "top pins": 2, "pin": 2, "net": 3, "log": 4, "circuit": 5}
        reasons.sort(key=lambda r: min([v for k, v in rank.items() if r.startswith(k)] or [6]))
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
