#!/usr/bin/env python3
"""Plots for the fuse-sense datasheet: trip resistance over temperature for every MOS corner (1.20 V,
typical resistors), each trip level, and the Monte Carlo histogram of the normal trip. Reads the TSV
dumps of flow/check.tcl -dump (fsense::dump); writes small PNGs."""
import os
import sys
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

src, dst = sys.argv[1], sys.argv[2]
os.makedirs(dst, exist_ok=True)

# trips.tsv: corner/temp/vdd/res_<r> <level> <ohm> (negative: no trip found)
curves = defaultdict(list)
for line in open(os.path.join(src, "trips.tsv")):
    if not line.strip():
        continue
    cond, level, ohm = line.split("\t")
    corner, temp, vdd, res = cond.split("/")
    if vdd == "1.20" and res == "res_typ" and float(ohm) > 0:
        curves[(corner, level)].append((float(temp), float(ohm)))
if not curves:
    sys.exit("plot_fsense: no trip at 1.20 V / res_typ in trips.tsv (is this the full form?)")

fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
styles = {"mlow": ":", "normal": "-", "mhigh": "--"}
colours = {}
for (corner, level), pts in sorted(curves.items()):
    pts.sort()
    line, = ax.plot([p[0] for p in pts], [p[1] for p in pts], styles[level], marker="o", ms=3,
                    color=colours.get(corner), label=corner if level == "normal" else None)
    colours[corner] = line.get_color()
ax.set_xlabel("temperature (C)")
ax.set_ylabel("trip resistance (ohm)")
ax.set_yscale("log")
ax.set_title("fuse-sense trip, VDD 1.20 V, res_typ: margin-low (:), normal (-), margin-high (--)", fontsize=8)
ax.legend(fontsize=7, title="MOS corner", title_fontsize=7)
ax.grid(True, which="both", alpha=0.3)
fig.tight_layout()
fig.savefig(os.path.join(dst, "trip_vs_temp.png"))

# mc.tsv: <kind>/<level> value ; bias/<kind> ratios are skipped here
samples = defaultdict(list)
for line in open(os.path.join(src, "mc.tsv")):
    if line.strip():
        key, val = line.split("\t")
        samples[key].append(float(val))
fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
for kind, label in (("total", "global + mismatch"), ("local", "mismatch only")):
    xs = samples.get(f"{kind}/normal", [])
    if xs:
        mu = sum(xs) / len(xs)
        sd = (sum((x - mu) ** 2 for x in xs) / max(len(xs) - 1, 1)) ** 0.5
        ax.hist(xs, bins=20, alpha=0.55, label=f"{label}: n={len(xs)}, sigma/mu {100 * sd / mu:.2f} %")
ax.set_xlabel("normal trip resistance (ohm), tt/27 C/1.20 V")
ax.set_ylabel("samples")
ax.legend(fontsize=7)
fig.tight_layout()
fig.savefig(os.path.join(dst, "trip_mc.png"))
