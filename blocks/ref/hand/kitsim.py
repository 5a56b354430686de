"""Small ngspice driver for the hand analysis: runs a deck with the IHP SG13G2 models
and returns the vectors it wrote. Kept apart so the equations file reads as equations."""
import os
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
# FLOW_BUILD moves every generated file, as in the Tcl flow (flow::build)
BUILD = os.path.join(os.path.abspath(os.environ.get("FLOW_BUILD") or os.path.join(REPO, "build")), "hand")
# A wall-clock limit only stops a hung ngspice (an extraction deck takes about a second); it never
# decides a figure.
HUNG_AFTER_S = 300
KIT = "ihp-sg13g2"
_kit = None


def kit_root():
    """The kit, by the rules of flow::require_kit (flow/common.tcl): PDK unset or ihp-sg13g2: use it;
    PDK naming another kit installed under PDK_ROOT: use ihp-sg13g2 and say so in one line; PDK naming
    a kit that is not installed, or a PDK_ROOT without ihp-sg13g2: stop (exit 2)."""
    global _kit
    if _kit:
        return _kit
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        die("PDK_ROOT is not set; it must name the folder holding %s (for example /opt/pdk)" % KIT)
    if not os.path.isdir(root):
        die("PDK_ROOT=%s is not a folder; it must name the folder holding %s (for example /opt/pdk)"
            % (root, KIT))
    kit = os.path.join(root, KIT)
    if not os.path.isdir(kit):
        there = sorted(d for d in os.listdir(root) if os.path.isdir(os.path.join(root, d)))
        die("PDK_ROOT=%s holds no %s kit (it holds: %s); set PDK_ROOT to the folder that holds %s"
            % (root, KIT, ", ".join(there) or "nothing", KIT))
    pdk = os.environ.get("PDK", "")
    if pdk and pdk != KIT:
        if "/" in pdk or pdk in (".", "..") or not os.path.isdir(os.path.join(root, pdk)):
            die("PDK=%s names no kit installed under PDK_ROOT=%s (no folder %s/%s); this design needs "
                "PDK=%s (or PDK unset)" % (pdk, root, root, pdk, KIT))
        print("kit: PDK=%s names another installed kit; this design is on %s: using PDK=%s"
              % (pdk, KIT, KIT), file=sys.stderr, flush=True)
    for need in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not os.path.exists(os.path.join(kit, need)):
            die("the IHP SG13G2 kit is missing or incomplete: no %s/%s" % (kit, need))
    # the kit's .spiceinit reads PDK; children (ngspice) inherit it
    os.environ["PDK"] = KIT
    _kit = kit
    return kit


def die(msg):
    print("hand analysis: error: %s" % msg, file=sys.stderr, flush=True)
    sys.exit(2)


def spiceinit(folder):
    """The kit's .spiceinit with one model-evaluation thread (as flow::spiceinit): ngspice otherwise
    evaluates the PSP models on two OpenMP threads."""
    with open(os.path.join(kit_root(), "libs.tech", "ngspice", ".spiceinit")) as f:
        text = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(text + "\nset num_threads=1\n")


def run(name, body, corner="tt"):
    """Write <name>.cir into build/hand, run ngspice, return {vector: [values]} read from
    the wrdata files the deck writes (one file per 'wrdata <file> <vectors>' line)."""
    kit_root()
    os.makedirs(BUILD, exist_ok=True)
    spiceinit(BUILD)
    deck = os.path.join(BUILD, name + ".cir")
    with open(deck, "w") as f:
        f.write("* hand-analysis extraction: %s\n.lib cornerMOSlv.lib mos_%s\n%s\n.end\n"
                % (name, corner, body))
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, env=env,
                           capture_output=True, text=True, timeout=HUNG_AFTER_S)
    except subprocess.TimeoutExpired:
        die("ngspice hung on %s: stopped after %d s" % (deck, HUNG_AFTER_S))
    if p.returncode != 0 or "Error" in p.stdout + p.stderr and "fatal" in (p.stdout + p.stderr):
        die("ngspice failed on %s:\n%s" % (deck, (p.stdout + p.stderr)[-2000:]))
    return p.stdout


def read_wrdata(path):
    """wrdata writes x y pairs per vector; return list of rows of floats."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if parts:
                rows.append([float(x) for x in parts])
    return rows
