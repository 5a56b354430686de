# Layout generator of the resistorless reference `ref` (IHP SG13G2, KLayout + kit PCells).
#
# Run (see flow/layout.mk):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r gen.py \
#       -rd netlist=<xschem LVS netlist of ref.sch> -rd sizes=blocks/ref/ref_sizes.spice \
#       -rd out=build/gds/ref.gds
#
# Devices, nets and sizes are never written here: the device list and connectivity come from
# xschem's netlist (parameter names, e.g. w='mp_mir_w'), the numbers from ref_sizes.spice. This file
# only holds the floorplan (which instance goes in which row and in what order) and the drawing
# rules. An instance the floorplan does not name is still drawn, in an extra row at the bottom.
#
# Scheme: rows of devices (kit nmos/pmos PCells, gates vertical), each row inside a p+ guard ring
# (VSS); PMOS groups sit in their own n-well with an n+ ring tied to their body net. Every terminal
# rises in Metal1 to a Metal2 track of its net in the routing channel above the row; nets used in
# more than one row get a vertical Metal3 trunk at the right. The MIM capacitor sits over the rows.
#
# This file draws the design and nothing else: it has no option that draws a broken layout. The
# test command's deliberate layout bugs are patches applied to a copy of this file, or edits of a
# copy of its input netlist (tests/cases/layout/).

import json
import math
import os
import re
import sys

import klayout.db as db

# ----------------------------------------------------------------------------------------------
# Floorplan: rows from the bottom up. A row is a list of segments (kind, [items]). kind "n": NMOS
# in the substrate; "p": PMOS in one n-well (all its devices share the body net). Items:
#   "MP5"       one unit of that instance (an instance with m=k has k units)
#   "MP2/2"     half of that instance's units (rounded up); "MP2/*" all units not yet placed
#   "cc:A,B,C"  all units of A, B, C interleaved about a common centroid
#   "MP3@r"     that instance turned by 90 degrees (gate along the row; single finger only)
#   Dummies are instances of the schematic like any other (MD...: gate, source, drain and body on the
#   segment's body net, sized there as the device beside them); the generator draws no device that
#   the netlist does not hold, so LVS compares the layout with the schematic alone.
FLOORPLAN = [
    # the trim units of MP2 (body a, their own well) and their NMOS switches to x (turned: gate L
    # 0.13 um is too short for a contact over the channel); beside them the antenna protection of the
    # trim inputs (MANTk: an NMOS held off, its drain junction on TRIMk, which otherwise reaches only
    # the gate of MSWk inside the block)
    [("p", ["MDT4", "MP2T4", "MP2T3", "MP2T2", "MP2T1", "MP2T0", "MDT0"]),
     ("n", ["MSW4@r", "MSW3@r", "MSW2@r", "MSW1@r", "MSW0@r", "MANT4", "MANT3", "MANT2", "MANT1", "MANT0"])],
    # MP1 : MP2 = 1 : 8, each with its body on its own source, so three wells: MP2 | MP1 | MP2;
    # then the MR1 series chain (triode MOS resistor), and the start-up current comparator's NMOS
    # mirror side by side: MS5 (diode on k, fed by MS4 in the mirror row) and MS3 (gate k, drain s),
    # then the NMOS diodes MS7, MS8 of the clamp on s
    [("p", ["MDP2A", "MP2/2", "MDP2B"]), ("p", ["MDP1A", "MP1", "MDP1B"]), ("p", ["MDP2C", "MP2/*", "MDP2D"]),
     ("n", ["MDR1A", "MR1A", "MR1B", "MR1C", "MR1D", "MDR1B"]), ("n", ["MS5", "MS3", "MS7", "MS8"])],
    # output stack: MN3 and MN6 at the ends, unit devices MN4 (x3), MN5 (x2), MN7 interleaved
    [("n", ["MDN3", "MN3", "cc:MN4,MN5,MN7", "MN6", "MDN6"])],
    # loop pairs mirrored about the row centre; beside them the start-up source followers MS2
    # (drain VDD, gate s, source on the loop node d) and MS9 (source on VREF), and the inverter MS10
    [("n", ["MDN8A", "MN8A", "MN8C", "MN1A", "MN2A", "MN2B", "MN1B", "MN8D", "MN8B", "MDN8B"]),
     ("n", ["MS2", "MS9", "MS10"])],
    # PMOS mirror, reference MP5 in the middle, dummies at both ends; the start-up copy MS4 (gate
    # PBIAS, drain k), the clamp diode MS6 (body VDD), MS1A/B, the inverter's pull-up MS11 and the
    # PMOS kick MS12A/B (these turned: W 0.15 um) share the VDD well; MP3
    # (one finger, as in the schematic) turned, in its own well (body g)
    [("p", ["MDP10", "MP10", "MP8", "MP6", "MP5", "MP7", "MP9", "MDP9", "MS4", "MS6", "MS1A@r", "MS1B@r",
             "MS11@r", "MS12A@r", "MS12B@r"]),
     ("p", ["MP3@r"])],
]
# Fingers: every device is drawn with the ng of the schematic (1 here). Splitting MP3 (20 um) into
# 4 x 5 um fingers moved the simulated box TC from 448 to 790 ppm/C (PSP width dependence), so the
# layout never folds a device on its own; a folded device needs ng in the schematic.
FINGERS = {}
PIN_NETS = ["VDD", "VSS", "VREF", "PBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
SUPPLY = {"VDD", "VSS"}

# ----------------------------------------------------------------------------------------------
# Drawing rules (um). Kit minimum in brackets.
G = 0.005                # grid
DEV_GAP = 0.50           # Activ to Activ between devices [Act.b 0.21]
RING_W = 0.36            # tap ring Activ width (Cont 0.16 + 2 x 0.10)
RING_M1 = 0.26
DEV_RING = 0.60          # device Activ to ring Activ
NW_ENC_TAP = 0.24        # [NW.e 0.24]
NW_RING = 0.50           # NWell to the p+ ring Activ [NW.f 0.24]
SEG_GAP = 2.00           # between segments (NWell of different nets [NW.b1 1.8])
PSD_ENC = 0.10           # pSD over p+ Activ of rings [pSD.c1 0.03]
PAD_POLY = 0.45          # gate poly raised above Activ to carry the gate contact
TOP_CLEAR = 0.35         # gate pad top to ring
TRACK_W = 0.30
TRACK_W_SUP = 0.80
TRACK_SP = 0.30          # [M2.b 0.21, M2.e 0.24]
STUB_W = 0.26            # Metal1 riser width at a via / gate riser
V1 = 0.19
TRUNK_W = 0.40
TRUNK_W_CAP = 0.70       # cap nets: the via_stack pads are 0.70 wide
TRUNK_W_SUP = 2.00
TRUNK_SP = 0.40
CAP_MARGIN = 1.50

L_ACT = (1, 0); L_GAT = (5, 0); L_CONT = (6, 0); L_PSD = (14, 0); L_NW = (31, 0)
L_M1 = (8, 0); L_V1 = (19, 0); L_M2 = (10, 0); L_V2 = (29, 0); L_M3 = (30, 0)
L_M3PIN = (30, 2); L_M3TXT = (30, 25); L_M5 = (67, 0); L_TM1 = (126, 0)


def arg(name, otherwise=None):
    v = globals().get(name)
    return otherwise if v in (None, "") else v


def die(msg):
    sys.stderr.write("gen.py: error: " + msg + "\n")
    sys.exit(2)


def snap(v):
    return round(round(v / G) * G, 6)


# ----------------------------------------------------------------------------------------------
# Inputs
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", text, re.I)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * (SI[m.group(2).lower()] if m.group(2) else 1.0)


def read_sizes(path):
    params = {}
    for line in open(path):
        m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if m:
            params[m.group(1).lower()] = si_value(m.group(2))
    if not params:
        die("no .param lines in " + path)
    return params


def evaluate(expr, params):
    expr = expr.strip().strip("'\"{}")
    try:
        return si_value(expr)
    except ValueError:
        pass
    def sub(m):
        name = m.group(0).lower()
        if name not in params:
            die("netlist uses parameter '%s', which %s does not define" % (m.group(0), SIZES))
        return repr(params[name])
    py = re.sub(r"[A-Za-z_]\w*", sub, expr)
    return float(eval(py, {"__builtins__": {}}, {}))


class Dev:
    def __init__(self, name, kind, nets, w, l, ng, m):
        self.name, self.kind, self.nets = name, kind, nets
        self.w, self.l, self.ng, self.m = w, l, ng, m
        self.placed = 0


def read_netlist(path, params):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    devs = {}
    sub = None
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            sub = line.split()[1]
            continue
        if low.startswith(".ends"):
            break
        if sub is None:
            continue
        words = line.split()
        kv = dict((k.lower(), v) for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line))
        if words[0][0] in "Mm":
            model = words[5].lower()
            kind = "n" if "nmos" in model else "p" if "pmos" in model else None
            if kind is None:
                die("unknown MOS model " + model)
            nets = dict(zip("DGSB", words[1:5]))
            d = Dev(words[0][1:], kind, nets, evaluate(kv["w"], params), evaluate(kv["l"], params),
                    int(round(evaluate(kv.get("ng", "1"), params))), int(round(evaluate(kv.get("m", "1"), params))))
        elif words[0][0] in "Cc":
            if words[3].lower() != "cap_cmim":
                die("unknown capacitor model " + words[3])
            d = Dev(words[0][1:], "c", {"T": words[1], "B": words[2]},
                    evaluate(kv["w"], params), evaluate(kv["l"], params), 1, int(round(evaluate(kv.get("m", "1"), params))))
        else:
            die("cannot lay out netlist line: " + line)
        devs[d.name] = d
    if not devs:
        die("no devices in " + path)
    return sub, devs


NETLIST = arg("netlist") or die("pass -rd netlist=<xschem LVS netlist of ref.sch>")
SIZES = arg("sizes") or die("pass -rd sizes=<ref_sizes.spice>")
OUT = arg("out", "build/gds/ref.gds")

PARAMS = read_sizes(SIZES)
TOP, DEVS = read_netlist(NETLIST, PARAMS)
if TOP != "ref":
    die("netlist subcircuit is '%s', expected 'ref'" % TOP)

for d in DEVS.values():
    if d.kind in "np":
        w_nm = d.w * 1e9
        if abs(w_nm - round(w_nm / 5) * 5) > 1e-3 or abs(d.l * 1e9 - round(d.l * 1e9 / 5) * 5) > 1e-3:
            die("%s: W=%g L=%g not on the 5 nm grid" % (d.name, d.w, d.l))

# ----------------------------------------------------------------------------------------------
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ref")
LAY = {}


def li(spec):
    if spec not in LAY:
        LAY[spec] = ly.layer(spec[0], spec[1])
    return LAY[spec]


def um(v):
    return int(round(snap(v) * 1000))


def box(layer, x0, y0, x1, y1):
    if x1 < x0: x0, x1 = x1, x0
    if y1 < y0: y0, y1 = y1, y0
    top.shapes(li(layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))


PCELLS = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            die("kit PCell library SG13_dev not loaded (run with KLAYOUT_PATH and klayout -zz)")
        PCELLS[key] = c
    return PCELLS[key]


def fmt_u(v):
    return ("%.4f" % (v * 1e6)).rstrip("0").rstrip(".") + "u"


def boxes_of(cell, layer):
    out = []
    it = cell.begin_shapes_rec(li(layer))
    while not it.at_end():
        s = it.shape()
        if not s.is_text():
            b = s.bbox().transformed(it.trans())
            out.append((b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0))
        it.next()
    return sorted(set(out))


MOSGEOM = {}


def mos_geom(kind, w, l, ng, rot=False):
    """Cell and terminal geometry of a kit MOS PCell (local coordinates, um). rot: the device turned
    by 90 degrees (gate horizontal), for a wide single-finger device in a row of short ones."""
    key = (kind, w, l, ng, rot)
    if key in MOSGEOM:
        return MOSGEOM[key]
    c = pcell("nmos" if kind == "n" else "pmos", {"w": fmt_u(w), "l": fmt_u(l), "ng": str(ng), "m": "1"})
    act = boxes_of(c, L_ACT)
    ax0 = min(b[0] for b in act); ax1 = max(b[2] for b in act)
    ay0 = min(b[1] for b in act); ay1 = max(b[3] for b in act)
    gates = [b for b in boxes_of(c, L_GAT)]
    gates = sorted(set(gates))
    m1 = [b for b in boxes_of(c, L_M1)]
    strips = sorted(set(m1), key=lambda b: b[0])
    # dedupe strips at the same x
    uniq = []
    for b in strips:
        if not uniq or abs(uniq[-1][0] - b[0]) > 1e-6:
            uniq.append(b)
    if len(uniq) != ng + 1 or len(gates) != ng:
        die("unexpected PCell geometry for %s W=%g L=%g ng=%d" % (kind, w, l, ng))
    g = dict(cell=c, ax0=ax0, ax1=ax1, ay0=ay0, ay1=ay1, gates=gates, strips=uniq,
             ytop=ay1 + PAD_POLY, ybot=min(b[1] for b in gates), fx0=ax0, fx1=ax1, rot=False)
    if rot:
        if ng != 1:
            die("a turned device must have one finger")
        # turned by R90 and shifted: Activ x in [0, ay1 - ay0], y in [ax0, ax1]; strips become
        # horizontal (source at the bottom, drain at the top), the gate poly runs along x
        wlen = ay1 - ay0
        gy0, gy1 = gates[0][0], gates[0][2]
        g.update(rot=True, wlen=wlen, gy0=gy0, gy1=gy1, ytop=ax1, ybot=ax0,
                 fx0=-0.60, fx1=wlen + 0.55, sy=(uniq[0][0], uniq[0][2]), dy=(uniq[1][0], uniq[1][2]))
    MOSGEOM[key] = g
    return g


# ----------------------------------------------------------------------------------------------
# Units
class Unit:
    def __init__(self, dev, kind, w, l, ng, nets, rot=False):
        self.dev, self.kind, self.w, self.l, self.ng, self.nets = dev, kind, w, l, ng, nets
        # a dummy: every terminal on one net (drawn like any device; listed in ref.json)
        self.dummy = len(set(nets[t] for t in "DGSB")) == 1
        self.geom = mos_geom(kind, w, l, ng, rot)
        self.x = 0.0
        self.width = self.geom["fx1"] - self.geom["fx0"]


def unit_of(d, rot=False):
    ng = d.ng
    want = FINGERS.get(d.name, 1)
    if want > 1 and round(d.w * 1e9) % (5 * want) == 0:
        ng = want
    d.placed += 1
    if d.placed > d.m:
        die("floorplan places %s more than m=%d times" % (d.name, d.m))
    return Unit(d.name, d.kind, d.w, d.l, ng, dict(d.nets), rot=rot)


def centroid(names):
    """Units of several instances interleaved about a common centre: pairs mirrored, odd ones central."""
    counts = [(n, DEVS[n].m - DEVS[n].placed) for n in names]
    centre = [n for n, c in counts if c % 2]
    # simple balanced interleave: round robin by remaining count
    order = []
    pools = {n: c // 2 for n, c in counts}
    while any(pools.values()):
        for n, _ in sorted(counts, key=lambda t: -pools[t[0]]):
            if pools[n]:
                order.append(n)
                pools[n] -= 1
                break
    seq = order + centre + list(reversed(order))
    return seq


def expand(items, body):
    """Turn floorplan items into a list of Units."""
    seq = []
    for it in items:
        if it.startswith("cc:"):
            names = [n for n in it[3:].split(",") if n in DEVS]
            for n in centroid(names):
                seq.append(unit_of(DEVS[n]))
        else:
            rot = it.endswith("@r")
            it = it[:-2] if rot else it
            name, _, part = it.partition("/")
            if name not in DEVS:
                die("floorplan names %s, not in the netlist" % name)
            d = DEVS[name]
            left = d.m - d.placed
            k = 1 if part == "" else left if part == "*" else int(math.ceil(d.m / float(part)))
            for _ in range(min(k, left)):
                seq.append(unit_of(d, rot))
    # a dummy's terminals are on the segment's body net (a dummy of another net would short the well)
    for u in seq:
        if u.dummy and u.nets["B"] != body:
            die("%s: a dummy on %s in a segment whose body net is %s" % (u.dev, u.nets["B"], body))
    return seq


# ----------------------------------------------------------------------------------------------
# Row construction. Terminals: dicts with x0, x1 (Metal1 riser extent), y0 (where the riser starts),
# net, kind (g: gate, sd: source/drain, ring: a tap ring's riser) and the unit it belongs to.
class Row:
    pass


def seg_body(kind, units):
    if kind == "n":
        return "VSS"
    bodies = set(u.nets["B"] for u in units)
    if len(bodies) != 1:
        die("PMOS segment with body nets %s: a well holds one body net" % sorted(bodies))
    return bodies.pop()


def plan_rows():
    rows = []
    for r in FLOORPLAN:
        segs = []
        for kind, items in r:
            # body of a segment: that of its first device that is not a dummy
            names = [it[3:].split(",") if it.startswith("cc:") else [it.partition("/")[0].partition("@")[0]]
                     for it in items]
            names = [n for grp in names for n in grp]
            missing = [n for n in names if n not in DEVS]
            if missing:
                sys.stderr.write("gen.py: note: floorplan names %s, not in the netlist: skipped\n" % missing)
            names = [n for n in names if n in DEVS]
            items = [it for it in items if it.startswith("cc:") or
                     it.partition("/")[0].partition("@")[0] in DEVS]
            if not names:
                continue
            for n in names:
                if DEVS[n].kind != kind:
                    die("floorplan puts %s (%s) in a '%s' segment" % (n, DEVS[n].kind, kind))
            real = [n for n in names if len(set(DEVS[n].nets.values())) > 1] or names
            body = "VSS" if kind == "n" else DEVS[real[0]].nets["B"]
            units = expand(items, body)
            if kind == "n":
                for u in units:
                    if u.nets["B"] != "VSS":
                        die("%s: NMOS body on %s; the substrate is VSS" % (u.dev, u.nets["B"]))
            segs.append([kind, seg_body(kind, units), units])
        if segs:
            rows.append(segs)
    # anything the floorplan does not name goes to an extra row at the bottom
    extra = {}
    for d in DEVS.values():
        if d.kind in "np" and d.placed < d.m:
            key = (d.kind, "VSS" if d.kind == "n" else d.nets["B"])
            extra[key] = extra.get(key, [])
            while d.placed < d.m:
                extra[key].append(unit_of(d))
    if extra:
        sys.stderr.write("gen.py: note: not in the floorplan, drawn in an extra row: %s\n" %
                         sorted(set(u.dev for us in extra.values() for u in us)))
        rows.insert(0, [[k[0], k[1], us] for k, us in sorted(extra.items())])
    return rows


def ring(x0, y0, x1, y1, tap, net, top_cross, terms):
    """Tap ring around the inner box (x0,y0)-(x1,y1). tap 'p' (p+ in substrate) or 'n' (n+ in well).
    Left and right sides rise as Metal1 risers (terminals of net); top side carries isolated contact
    pads between the risers that cross it (top_cross: list of (x0,x1))."""
    X0, Y0, X1, Y1 = x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W
    for b in [(X0, Y0, x0, Y1), (x1, Y0, X1, Y1), (X0, Y0, X1, y0), (X0, y1, X1, Y1)]:
        box(L_ACT, *b)
        if tap == "p":
            box(L_PSD, b[0] - PSD_ENC, b[1] - PSD_ENC, b[2] + PSD_ENC, b[3] + PSD_ENC)
    cxl, cxr, cyb, cyt = x0 - RING_W / 2, x1 + RING_W / 2, y0 - RING_W / 2, y1 + RING_W / 2
    h = RING_M1 / 2
    box(L_M1, cxl - h, Y0 + 0.05, cxl + h, Y1)     # left (riser continues up)
    box(L_M1, cxr - h, Y0 + 0.05, cxr + h, Y1)
    box(L_M1, cxl - h, cyb - h, cxr + h, cyb + h)   # bottom
    def conts_line(xa, ya, xb, yb):
        # contacts along a line, pitch 0.36, from a to b
        n = int(math.floor((max(xb - xa, yb - ya) - 0.16) / 0.36)) + 1
        for k in range(max(n, 1)):
            if xb - xa > yb - ya:
                cx = xa + 0.08 + k * 0.36; cy = ya
            else:
                cx = xa; cy = ya + 0.08 + k * 0.36
            box(L_CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    conts_line(cxl, Y0 + 0.1, cxl, Y1 - 0.1)
    conts_line(cxr, Y0 + 0.1, cxr, Y1 - 0.1)
    conts_line(X0 + 0.46, cyb, X1 - 0.46, cyb)
    # top side: pads in the gaps between risers (keeps every point of the tie within 6 um of a contact)
    crossing = sorted(top_cross + [(cxl - h, cxl + h), (cxr - h, cxr + h)])
    pads = []
    for (a0, a1), (b0, b1) in zip(crossing, crossing[1:]):
        lo, hi = a1 + 0.18, b0 - 0.18
        if hi - lo < 0.26:
            continue
        n = max(1, int(math.ceil((hi - lo) / 4.0)))
        for k in range(n):
            # on the grid: a centre between grid points would round the contact's two edges apart
            # (0.165 um, a contact bar: CntB.a1/h1)
            c = snap(lo + (hi - lo) * (k + 0.5) / n)
            pads.append(c)
    for c in pads:
        box(L_CONT, c - 0.08, cyt - 0.08, c + 0.08, cyt + 0.08)
        box(L_M1, c - 0.13, cyt - 0.18, c + 0.13, cyt + 0.18)   # 0.094 um2 [M1.d 0.09]
    terms.append(dict(x0=cxl - h, x1=cxl + h, y0=Y0 + 0.05, net=net, kind="ring"))
    terms.append(dict(x0=cxr - h, x1=cxr + h, y0=Y0 + 0.05, net=net, kind="ring"))
    return (X0, Y0, X1, Y1)


def build_row(segs, yb):
    """Draw one row with its rings; device Activ bottoms at yb. Returns (outer box, terminals)."""
    terms = []
    has_p = any(k == "p" for k, _, _ in segs)
    dtop = max(u.geom["ytop"] for _, _, us in segs for u in us)       # gate pad poly tops (local)
    dbot = min(u.geom["ybot"] for _, _, us in segs for u in us)
    # inner edge of the ring around the devices (p+ for NMOS, n+ in the well for PMOS): above the
    # gate pads, below the gate end caps; the same for all wells of the row
    nring_in_top = inner_top_n = yb + dtop + TOP_CLEAR
    nring_in_bot = inner_bot_n = yb + dbot - (DEV_RING - 0.18)
    nw_top = nring_in_top + RING_W + NW_ENC_TAP
    nw_bot = nring_in_bot - RING_W - NW_ENC_TAP
    x = 0.0
    first = True
    seg_boxes = []
    for si, (kind, body, units) in enumerate(segs):
        if kind == "n":
            x += DEV_RING if first else SEG_GAP
            sx0 = x
            for ui, u in enumerate(units):
                if ui:
                    x += DEV_GAP
                u.x = x - u.geom["fx0"]
                x += u.width
            seg_boxes.append(("n", body, sx0, x, units))
        else:
            x += NW_RING if first else SEG_GAP
            nw0 = x
            rin0 = nw0 + NW_ENC_TAP + RING_W
            x = rin0 + DEV_RING
            for ui, u in enumerate(units):
                if ui:
                    x += DEV_GAP
                u.x = x - u.geom["fx0"]
                x += u.width
            rin1 = x + DEV_RING
            x = rin1 + RING_W + NW_ENC_TAP
            seg_boxes.append(("p", body, nw0, x, units, rin0, rin1))
        first = False
    x_end = x + (DEV_RING if segs[-1][0] == "n" else NW_RING)
    # draw devices and their risers
    for sb in seg_boxes:
        for u in sb[4]:
            draw_unit(u, yb, terms)
    # wells
    for sb in seg_boxes:
        if sb[0] != "p":
            continue
        _, body, nw0, nw1, units, rin0, rin1 = sb
        box(L_NW, nw0, nw_bot, nw1, nw_top)
        # pSD over the PMOS devices, short of the n+ ring [pSD.d1 0.03]
        box(L_PSD, rin0 + 0.10, nring_in_bot + 0.10, rin1 - 0.10, nring_in_top - 0.10)
        cross = [(t["x0"], t["x1"]) for t in terms if rin0 < t["x0"] < rin1]
        ring(rin0, nring_in_bot, rin1, nring_in_top, "n", body, cross, terms)
    # outer p+ ring
    if has_p:
        oy0 = nw_bot - NW_RING
        oy1 = nw_top + NW_RING
    else:
        oy0, oy1 = inner_bot_n, inner_top_n
    cross = [(t["x0"], t["x1"]) for t in terms]
    outer = ring(0.0, oy0, x_end, oy1, "p", "VSS", cross, terms)
    return outer, terms


def draw_unit(u, yb, terms):
    g = u.geom
    if g["rot"]:
        return draw_unit_turned(u, yb, terms)
    inst = db.CellInstArray(g["cell"].cell_index(), db.Trans(db.Point(um(u.x), um(yb))))
    top.insert(inst)
    ax1 = yb + g["ay1"]
    # gate contact pads: poly raised above Activ, contact row, Metal1 pad
    strips = [(u.x + s[0], u.x + s[2], yb + s[1], yb + s[3]) for s in g["strips"]]
    for k, gb in enumerate(g["gates"]):
        gx0, gx1 = u.x + gb[0], u.x + gb[2]
        box(L_GAT, gx0, yb + gb[3] - 0.01, gx1, ax1 + PAD_POLY)
        px0 = max(gx0 + 0.07, strips[k][1] + 0.18)
        px1 = min(gx1 - 0.07, strips[k + 1][0] - 0.18)
        if px1 - px0 < STUB_W:
            die("%s: gate L=%g too short for the gate contact scheme" % (u.dev, u.l))
        py0, py1 = ax1 + 0.15, ax1 + 0.41
        box(L_M1, px0, py0, px1, py1)
        n = int(math.floor((px1 - px0 - 0.10 - 0.16) / 0.36)) + 1
        span = (n - 1) * 0.36 + 0.16
        c0 = (px0 + px1) / 2 - span / 2
        for j in range(n):
            cx = snap(c0 + j * 0.36)
            box(L_CONT, cx, ax1 + 0.20, cx + 0.16, ax1 + 0.36)
        gc = snap((px0 + px1) / 2)
        terms.append(dict(x0=gc - STUB_W / 2, x1=gc + STUB_W / 2, y0=py0, net=u.nets["G"], kind="g", unit=u))
    for k, s in enumerate(strips):
        net = u.nets["S"] if k % 2 == 0 else u.nets["D"]
        terms.append(dict(x0=s[0], x1=s[1], y0=s[2], net=net, kind="sd", unit=u))


def draw_unit_turned(u, yb, terms):
    """Device turned by 90 degrees: source strip at the bottom (riser around the left end), drain
    strip at the top (riser from its middle), gate contacted beyond the right end of the Activ."""
    g = u.geom
    W = g["wlen"]
    x0 = u.x
    top.insert(db.CellInstArray(g["cell"].cell_index(),
                                db.Trans(1, False, db.Vector(um(x0 + g["ay1"]), um(yb)))))
    gy0, gy1 = yb + g["gy0"], yb + g["gy1"]
    # a gate shorter than one contact (the trim switches, L 0.13 um) gets a widened poly head
    # beyond the Activ end: contact 0.16 + 2 x 0.07 poly enclosure [Cnt.f]
    if gy1 - gy0 < 0.44:
        gc = (gy0 + gy1) / 2
        box(L_GAT, x0 + W + 0.10, snap(gc - 0.22), x0 + W + 0.55, snap(gc + 0.22))
        box(L_GAT, x0 + W - 0.01, gy0, x0 + W + 0.10, gy1)
        gy0, gy1 = snap(gc - 0.22), snap(gc + 0.22)
    # gate: poly beyond the Activ end, a column of contacts [Cnt.e 0.14 to Activ], Metal1 pad
    box(L_GAT, x0 + W + 0.10, gy0, x0 + W + 0.55, gy1)
    box(L_M1, x0 + W + 0.20, gy0 + 0.02, x0 + W + 0.46, gy1 - 0.02)
    n = int(math.floor((gy1 - gy0 - 0.14 - 0.16) / 0.36)) + 1
    span = (n - 1) * 0.36 + 0.16
    c0 = (gy0 + gy1) / 2 - span / 2
    for j in range(n):
        cy = snap(c0 + j * 0.36)
        box(L_CONT, x0 + W + 0.25, cy, x0 + W + 0.41, cy + 0.16)
    terms.append(dict(x0=x0 + W + 0.20, x1=x0 + W + 0.46, y0=gy0 + 0.02, net=u.nets["G"], kind="g", unit=u))
    # source: jog left of the Activ, riser there
    sy0, sy1 = yb + g["sy"][0], yb + g["sy"][1]
    box(L_M1, x0 - 0.60, sy0 - 0.05, x0 + 0.30, sy1 + 0.05)
    terms.append(dict(x0=x0 - 0.60, x1=x0 - 0.34, y0=sy0 - 0.05, net=u.nets["S"], kind="sd", unit=u))
    # drain: riser from the middle of the top strip
    dy0 = yb + g["dy"][0]
    xc = snap(x0 + W / 2)
    terms.append(dict(x0=xc - STUB_W / 2, x1=xc + STUB_W / 2, y0=dy0, net=u.nets["D"], kind="sd", unit=u))


# ----------------------------------------------------------------------------------------------
def main():
    rows = plan_rows()
    y = 0.0
    placed_rows = []
    for ri, segs in enumerate(rows):
        # device Activ bottoms so that the outer ring's bottom sits at y
        has_p = any(k == "p" for k, _, _ in segs)
        dbot = min(u.geom["ybot"] for _, _, us in segs for u in us)
        below = (DEV_RING - 0.18) - dbot
        if has_p:
            below += RING_W + NW_ENC_TAP + NW_RING
        yb = y + RING_W + below
        outer, terms = build_row(segs, yb)
        placed_rows.append(dict(outer=outer, terms=terms))
        # channel: one Metal2 track per net of the row
        nets = sorted(set(t["net"] for t in terms), key=lambda n: (n not in SUPPLY, n))
        ty = outer[3] + 0.45
        tracks = {}
        for n in nets:
            w = TRACK_W_SUP if n in SUPPLY else TRACK_W
            tracks[n] = [ty + w / 2, w]
            ty += w + TRACK_SP
        placed_rows[-1]["tracks"] = tracks
        y = ty - TRACK_SP + 0.45
    # risers, vias, tracks
    x_right = max(r["outer"][2] for r in placed_rows)
    trunk_nets = set(PIN_NETS)
    chan_count = {}
    for r in placed_rows:
        for n in r["tracks"]:
            chan_count[n] = chan_count.get(n, 0) + 1
    trunk_nets |= set(n for n, c in chan_count.items() if c > 1)
    cap = [d for d in DEVS.values() if d.kind == "c"]
    cap_nets = []
    for d in cap:
        cap_nets += [d.nets["B"], d.nets["T"]]
    trunk_nets |= set(cap_nets)
    order = []
    for n in cap_nets:
        if n not in order:
            order.append(n)
    order += sorted(n for n in trunk_nets if n not in order and n not in SUPPLY)
    # (a supply can be a cap net too: CC's bottom plate is on VSS; one trunk per net)
    order += [n for n in ("VDD", "VSS") if n in trunk_nets and n not in order]
    trunk_x = {}
    # trunks run in Metal3 over the right-hand end of the rows (rows use Metal1/Metal2 only)
    need = 0.0
    for n in order:
        need += (TRUNK_W_SUP if n in SUPPLY else TRUNK_W_CAP if n in cap_nets else TRUNK_W) + \
            (2.0 if cap and n == cap[0].nets["T"] else CAP_MARGIN if n in cap_nets else TRUNK_SP)
    x = max(1.0, x_right - need - 0.5)
    for n in order:
        w = TRUNK_W_SUP if n in SUPPLY else TRUNK_W_CAP if n in cap_nets else TRUNK_W
        sp = CAP_MARGIN if n in cap_nets else TRUNK_SP
        if cap and n == cap[0].nets["T"]:
            sp = 2.0   # clear of the B trunk's stack and Metal5 strap
        x += sp if n != order[0] else 0.0
        trunk_x[n] = (x + w / 2, w)
        x += w
    x_total = max(x + 0.5, x_right)
    trunk_span = {}
    for r in placed_rows:
        for n, (ty, tw) in r["tracks"].items():
            ts = [t for t in r["terms"] if t["net"] == n]
            xs = [(t["x0"] + t["x1"]) / 2 for t in ts]
            lo, hi = min(xs), max(xs)
            if n in trunk_x:
                hi = max(hi, trunk_x[n][0])
                lo = min(lo, trunk_x[n][0])
                trunk_span[n] = trunk_span.get(n, [ty, ty])
                trunk_span[n][0] = min(trunk_span[n][0], ty)
                trunk_span[n][1] = max(trunk_span[n][1], ty)
                cx = trunk_x[n][0]
                box(L_V2, cx - V1 / 2, ty - V1 / 2, cx + V1 / 2, ty + V1 / 2)
            box(L_M2, lo - 0.25, ty - tw / 2, hi + 0.25, ty + tw / 2)
        for t in r["terms"]:
            ty = r["tracks"][t["net"]][0]
            box(L_M1, t["x0"], t["y0"], t["x1"], ty + 0.145)
            cx = (t["x0"] + t["x1"]) / 2
            box(L_M1, cx - STUB_W / 2, ty - 0.145, cx + STUB_W / 2, ty + 0.145)
            box(L_V1, snap(cx - V1 / 2), ty - V1 / 2, snap(cx - V1 / 2) + V1, ty + V1 / 2)
    y_total = y
    # trunks; pin nets run to the top edge and carry the pin
    for n, (cx, w) in trunk_x.items():
        lo, hi = trunk_span.get(n, [y_total - 2, y_total - 2])
        lo -= 0.3
        hi = (y_total if n in PIN_NETS else hi + 0.3)
        box(L_M3, cx - w / 2, lo, cx + w / 2, hi)
        if n in PIN_NETS:
            box(L_M3PIN, cx - w / 2, hi - 1.0, cx + w / 2, hi)
            top.shapes(li(L_M3TXT)).insert(db.Text(n, db.Trans(db.Point(um(cx), um(hi - 0.5)))))
    # MIM capacitors over the rows, left of the trunks of their nets, in a column: the first (CC) in
    # the middle of the window its trunks allow, each further one (CVREF) above the ones placed, or
    # below where the top has no room. Bottom plate (Metal5): a Metal5 strap from the plate margin
    # (outside the MIM, so the plate stays one polygon for extraction) to a Metal3..Metal5 stack on
    # the B trunk. Top plate (TopMetal1): a strap to a Metal3..TopMetal1 stack on the T trunk; a
    # strap crosses other trunks in TopMetal1, above their Metal3.
    CAP_GAP = 3.0    # MIM to MIM (Metal5 plates 0.6 um beyond each, straps inside each MIM's height)
    taken = []       # (bottom, top) of the MIMs placed
    for d in cap:
        if d.m != 1:
            die("cap m=%d not supported" % d.m)
        cw, cl = d.w * 1e6, d.l * 1e6
        c = pcell("cmim", {"w": fmt_u(d.w), "l": fmt_u(d.l), "model": "cap_cmim"})
        bxb, wb = trunk_x[d.nets["B"]]
        bxt, wt = trunk_x[d.nets["T"]]
        plate_x1 = bxb - 0.35 - 1.0            # Metal5 plate edge, 1 um clear of the stack pad
        cx0 = snap(plate_x1 - 0.6 - cw)         # MIM left edge (Metal5 reaches 0.6 beyond the MIM)
        sb = list(trunk_span[d.nets["B"]]); st = list(trunk_span[d.nets["T"]])
        if d.nets["B"] in PIN_NETS: sb[1] = y_total
        if d.nets["T"] in PIN_NETS: st[1] = y_total
        lo = max(sb[0], st[0]) + 2.0 - cl
        hi = min(sb[1], st[1]) - 2.0
        if lo > hi:
            die("cap nets' trunks do not overlap a cap-sized window")
        if not taken:
            cy0 = snap(max(min((y_total - cl) / 2, hi), lo))
        else:
            above = max(t for _, t in taken) + CAP_GAP
            below = min(b for b, _ in taken) - CAP_GAP - cl
            if lo <= above <= hi and above + cl <= y_total - 1.0:
                cy0 = snap(above)
            elif lo <= below <= hi and below >= 1.0:
                cy0 = snap(below)
            else:
                die("%s: no room above or below the capacitors placed (window %.2f..%.2f um)" % (d.name, lo, hi))
        taken.append((cy0, cy0 + cl))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(um(cx0), um(cy0)))))
        yb_ = snap(min(max(sb[0] + 0.6, cy0 + 1.0), sb[1] - 0.6, cy0 + cl - 1.0))
        box(L_M5, cx0 + cw + 0.1, yb_ - 0.5, bxb + 0.35, yb_ + 0.5)
        vs = pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
        top.insert(db.CellInstArray(vs.cell_index(), db.Trans(db.Point(um(bxb), um(yb_)))))
        yt = snap(min(max(st[0] + 1.0, cy0 + 1.5), st[1] - 1.0, cy0 + cl - 1.5))
        vt = pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 1, "vt1_rows": 1})
        top.insert(db.CellInstArray(vt.cell_index(), db.Trans(db.Point(um(bxt), um(yt)))))
        box(L_TM1, cx0 + cw - 1.0, yt - 0.82, bxt + 0.82, yt + 0.82)
        x_total = max(x_total, bxt + 0.82 + 0.5)
    # outputs
    os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
    ly.write(OUT)
    bb = top.bbox()
    area = bb.width() * bb.height() * 1e-6
    # the schematic's dummies as drawn (information only: LVS takes nothing from this file)
    dummies = [u.dev for segs in rows for kind, body, units in segs for u in units if u.dummy]
    fingers = {}
    for segs in rows:
        for kind, body, units in segs:
            for u in units:
                fingers[u.dev] = u.ng
    side = dict(gds=OUT, top="ref", fingers=fingers, width_um=bb.width() / 1000.0, height_um=bb.height() / 1000.0,
                area_um2=area, area_mm2=area * 1e-6, dummies=dummies,
                rows=[[[kind, body, [u.dev for u in units]] for kind, body, units in segs] for segs in rows])
    with open(os.path.splitext(OUT)[0] + ".json", "w") as f:
        json.dump(side, f, indent=1)
    print("gen.py: wrote %s (%.2f x %.2f um = %.0f um2 = %.5f mm2, %d dummies)" % (
        OUT, bb.width() / 1000.0, bb.height() / 1000.0, area, area * 1e-6, len(dummies)))


main()
