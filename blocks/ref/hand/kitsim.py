"""Small ngspice driver for the hand analysis: runs a deck with the IHP SG13G2 models
and returns the vectors it wrote. Kept apart so the equations file reads as equations."""
import os
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
BUILD = os.path.join(REPO, "build", "hand")


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(root, "ihp-sg13g2")
    if not root or not os.path.isdir(os.path.join(kit, "libs.tech", "ngspice")):
        sys.exit("hand analysis: the IHP SG13G2 kit is not at $PDK_ROOT/ihp-sg13g2 "
                 "(PDK_ROOT=%r); set PDK_ROOT to the folder that holds ihp-sg13g2" % root)
    return kit


def run(name, body, corner="tt"):
    """Write <name>.cir into build/hand, run ngspice, return {vector: [values]} read from
    the wrdata files the deck writes (one file per 'wrdata <file> <vectors>' line)."""
    kit = kit_root()
    os.makedirs(BUILD, exist_ok=True)
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), BUILD)
    deck = os.path.join(BUILD, name + ".cir")
    with open(deck, "w") as f:
        f.write("* hand-analysis extraction: %s\n.lib cornerMOSlv.lib mos_%s\n%s\n.end\n"
                % (name, corner, body))
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, env=env,
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or "Error" in p.stdout + p.stderr and "fatal" in (p.stdout + p.stderr):
        sys.exit("hand analysis: ngspice failed on %s:\n%s" % (deck, (p.stdout + p.stderr)[-2000:]))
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
