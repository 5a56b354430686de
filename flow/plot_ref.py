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
# start-up from every start state of the bench: the typical point and the slowest point of the run
starts = {}
for path in glob.glob(os.path.join(src, "tstart_*.tsv")):
    c, t, v, case = os.path.basename(path)[len("tstart_"):-len(".tsv")].split("_", 3)
    rows = [[float(x) for x in l.split()] for l in open(path) if l.strip() and not l.startswith("#")]
    starts.setdefault((c, t, v), {})[case] = rows
if starts:
    def t_cross(rows, vdd):
        # time of VDD's last rising crossing of min(1.08 V, 0.999 VDD): the bench's time origin
        vth = min(1.08, 0.999 * vdd)
        t0 = 0.0
        for a, b in zip(rows, rows[1:]):
            if a[1] < vth <= b[1]:
                t0 = b[0]
        return t0
    def spread(k):
        # the point whose curves take longest to come within 1 % of their last value
        worst = 0.0
        for rows in starts[k].values():
            vf, t0 = rows[-1][2], t_cross(rows, float(k[2]))
            late = [r[0] - t0 for r in rows if abs(r[2] - vf) > 0.01 * vf]
            worst = max(worst, max(late) if late else 0.0)
        return worst
    keys = [k for k in (("tt", "27", "1.20"),) if k in starts]
    slow = max(starts, key=spread)
    if slow not in keys:
        keys.append(slow)
    fig, axs = plt.subplots(1, len(keys), figsize=(5.5 * len(keys), 3.6), dpi=110, squeeze=False)
    for ax, k in zip(axs[0], keys):
        for case, rows in sorted(starts[k].items()):
            if case.startswith("ramp1") and case != "ramp1us":
                continue  # the slow ramps settle before VDD reaches 1.08 V
            t0 = t_cross(rows, float(k[2]))
            ax.plot([(r[0] - t0) * 1e6 for r in rows], [r[2] * 1e3 for r in rows], label=case, lw=1)
        ax.set_xlim(-5, 60)
        ax.set_xlabel("time after VDD crosses 1.08 V (us)")
        ax.set_ylabel("Vref (mV)")
        ax.set_title("start-up, %s/%s C/%s V" % k, fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(dst, "vref_tstart.png"))
print("plots written to", dst)
