#!/usr/bin/env python3
"""Plots for the reference datasheet: Vref over temperature for every corner (1.20 V) and the
Monte Carlo histogram. Reads the TSV dumps of flow/check.tcl -dump; writes small PNGs."""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

src, dst = sys.argv[1], sys.argv[2]
os.makedirs(dst, exist_ok=True)

fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
for path in sorted(glob.glob(os.path.join(src, "tc_*_1.20.tsv"))):
    corner = os.path.basename(path).split("_")[1]
    rows = [[float(x) for x in l.split()] for l in open(path) if l.strip()]
    ax.plot([r[0] for r in rows], [r[1] * 1e3 for r in rows], label=corner)
ax.set_xlabel("temperature (C)")
ax.set_ylabel("Vref (mV)")
ax.set_title("Vref over temperature, VDD 1.20 V")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig(os.path.join(dst, "vref_vs_temp.png"))

mc = os.path.join(src, "mc_vref.tsv")
if os.path.exists(mc):
    rows = [l.split("\t") for l in open(mc) if l.strip() and not l.startswith("#")]
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for col, label in ((0, "untrimmed (nominal code)"), (1, "trimmed once at 27 C")):
        v = [float(r[col]) * 1e3 for r in rows]
        mu = sum(v) / len(v)
        sd = (sum((x - mu) ** 2 for x in v) / (len(v) - 1)) ** 0.5
        ax.hist(v, bins=30, alpha=0.6, label="%s: sigma/mu %.2f %%" % (label, sd / mu * 100))
    ax.set_xlabel("Vref (mV)")
    ax.set_ylabel("samples")
    ax.set_title("Monte Carlo (global + mismatch), tt/27 C/1.20 V, n=%d" % len(rows), fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(dst, "vref_mc.png"))
print("plots written to", dst)
