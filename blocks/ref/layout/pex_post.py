"""Netlist helpers for the parasitic extraction of `ref` (plain Python 3, no KLayout needed).

  pex_post.py sch LVS.cdl LAYOUT.json OUT.cdl
      Schematic for klayout-pex: kpex runs LVS without device combination, so every instance
      with m=k becomes k lines and every instance the layout draws with ng fingers becomes ng
      lines of W/ng (names NAME_1..). The dummies are instances of the schematic, in LVS.cdl as it is.
  pex_post.py net KPEX.spice OUT.spice [--names NAMES] PIN PIN ...
      kpex's netlist made ready for the benches: `.subckt ref` with the pins in the given order,
      node names made plain (no '$', '\\'), pre_layout=0 on every kit MOS instance (the kit
      default pre_layout=1 adds estimated fringe caps, which the extraction now supplies).
      NAMES (lvs_names.py's output, "LAYOUT_NET SCHEMATIC_NET" per line) gives the layout's
      anonymous nets ($25, and their wiring nodes $25.P0.pSD ...) the schematic's names (d,
      d.P0.pSD ...), so that a bench can set the state of an internal net on either netlist.
"""
import json
import re
import sys


def logical_lines(text):
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def num(v):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()]


def sch(src, side, dst):
    fingers = json.load(open(side)).get("fingers", {})
    out = []
    for line in logical_lines(open(src).read()):
        w = line.split()
        if not w or w[0][0] not in "Mm":
            out.append(line)
            continue
        name = w[0][1:]
        kv = dict(re.findall(r"(\w+)=(\S+)", line))
        m = int(kv.get("m", "1"))
        ng = int(fingers.get(name, 1))
        if m == 1 and ng == 1:
            out.append(line)
            continue
        wid = num(kv["w"]) / ng
        k = 0
        for _ in range(m):
            for _ in range(ng):
                k += 1
                l2 = re.sub(r"\bm=\d+", "m=1", line)
                l2 = re.sub(r"\bng=\d+", "ng=1", l2)
                l2 = re.sub(r"\bw=\S+", "w=%.4fu" % (wid * 1e6), l2)
                out.append(w[0] + "_%d" % k + l2[len(w[0]):])
    open(dst, "w").write("\n".join(out) + "\n")


def clean(node):
    node = node.replace("\\$", "n").replace("$", "n")
    return re.sub(r"[^A-Za-z0-9_.]", "_", node)


def read_names(path):
    names = {}
    for line in open(path):
        w = line.split()
        if len(w) != 2:
            continue
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", w[1]):
            sys.exit("pex_post.py: %s: schematic net name %r is not a plain node name" % (path, w[1]))
        names[w[0]] = w[1]
    if len(set(names.values())) != len(names):
        sys.exit("pex_post.py: %s: two layout nets carry one schematic name" % path)
    return names


def named(node, names):
    """node with its base (the part before the first '.') renamed, if the base is an anonymous net"""
    base, dot, rest = node.replace("\\$", "$").partition(".")
    if base in names:
        return names[base] + dot + rest
    return node


def net(src, dst, pins, names=None):
    names = names or {}
    lines = logical_lines(open(src).read())
    out = ["* extracted by klayout-pex (2.5D, RC) from the layout of ref; post-processed by pex_post.py",
           "* pre_layout=0 on every MOS: parasitics come from the extraction"]
    found = False
    n_mos = n_r = n_c = 0
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT":
            have = [p.upper() for p in w[2:]]
            if sorted(have) != sorted(p.upper() for p in pins):
                sys.exit("pex_post.py: extracted pins %s, expected %s" % (w[2:], pins))
            out.append(".subckt %s %s" % (w[1], " ".join(pins)))
            found = True
            continue
        if w[0].upper().startswith(".ENDS"):
            out.append(".ends")
            continue
        if w[0].startswith("*") or w[0].startswith("."):
            out.append(line)
            continue
        c = w[0][0].upper()
        if c == "X":
            first_kv = next((i for i, t in enumerate(w) if "=" in t), len(w))
            model = w[first_kv - 1]
            nodes = [clean(named(t, names)) for t in w[1:first_kv - 1]]
            params = w[first_kv:]
            if model.lower().startswith("sg13_") and ("nmos" in model or "pmos" in model):
                params = [p for p in params if not p.lower().startswith("pre_layout=")] + ["pre_layout=0"]
                n_mos += 1
            out.append(" ".join([clean(w[0])] + nodes + [model] + params))
        elif c in "RC":
            out.append(" ".join([clean(w[0]), clean(named(w[1], names)), clean(named(w[2], names))] + w[3:]))
            if c == "R":
                n_r += 1
            else:
                n_c += 1
        else:
            sys.exit("pex_post.py: unexpected line in the extracted netlist: " + line[:100])
    if not found:
        sys.exit("pex_post.py: no .SUBCKT in " + src)
    if not n_mos or not (n_r + n_c):
        sys.exit("pex_post.py: %s holds %d MOS and %d parasitic R/C: an empty extraction" % (src, n_mos, n_r + n_c))
    open(dst, "w").write("\n".join(out) + "\n")
    print("pex_post.py: %s: %d MOS, %d R, %d C" % (dst, n_mos, n_r, n_c))


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "sch":
        sch(sys.argv[2], sys.argv[3], sys.argv[4])
    elif len(sys.argv) >= 7 and sys.argv[1] == "net" and sys.argv[4] == "--names":
        net(sys.argv[2], sys.argv[3], sys.argv[6:], read_names(sys.argv[5]))
    elif len(sys.argv) >= 5 and sys.argv[1] == "net":
        net(sys.argv[2], sys.argv[3], sys.argv[4:])
    else:
        sys.exit(__doc__)
