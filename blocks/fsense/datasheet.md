# Fuse sense (blocks/fsense): datasheet

Compares one fuse, selected by the Kelvin fuse mux, against a replica resistance carrying a
reference-derived current, at three trip levels, and holds the result as a digital output at VDD levels.

- `fsense.sch` / `fsense.sym`, subcircuit `fsense`: pins VDD, VSS, PG (gate of the unit current sources,
  from blocks/bias), FORCE (the fuse current, to the mux), SENSE (the fuse voltage, from the mux), SEN,
  STB, TRIP1 TRIP0 (00 normal, 01 margin-low, 10 margin-high: the sequencer's `trip_sel`), OUT (1 = the
  fuse reads BLOWN, held until the next strobe).
- `fmux.sch` / `fmux.sym`, subcircuit `fmux`: eight fuse pads F7..F0, one-hot selects SEL7..SEL0. Each pad
  has a force switch (to FORCE) and a separate sense switch (to SENSE) that carries no DC current, so
  the force switch's drop stays outside the measured voltage.
- Sizes: `fsense_sizes.spice` (fs_*, fm_*), with the reason for each choice beside it.

How it senses: on SEN and the STB edge, unit PMOS sources (fs_src_w x fs_src_l, gate PG) drive the fuse
through FORCE (3, 4 or 6 units for margin-high, normal, margin-low) and one unit drives a 6-segment rppd
replica (5.6 kohm), counts and replica as set at commit b218fb7 (fsense_sizes.spice). For a window set by
three slow inverters with MIM loads (`fs_dl_*`, `fs_dlc_w`) the SENSE node and the replica node are
sampled on MIM hold capacitors; then the hold opens, the sources switch off, and a PMOS-input StrongARM
compares the held voltages; an SR latch holds OUT. Trip = R(replica) / (units on), for the counts of
commit b218fb7: 1.4 kohm normal, 0.933 kohm margin-low (0.667 x), 1.87 kohm margin-high (1.333 x). These
design values are held against each run's trips at tt/27/1.20/res_typ (FS_RTRIP in ohm and FS_TRIP, in
the table of every measured point below) by tests/cases/stated_figures.tsv, within the tolerance written
there. The trip depends on a resistor ratio and a current-source ratio only, not on the reference's
absolute current. The replica is rppd and does not follow the rsil fuse's TC: with the specification's
fuse models (intact at most 200 ohm, blown at least 10 kohm; each model's resistance at each point is in
FS_MARGIN's note below), the margins hold without tracking (see FS_MARGIN below).

What it must meet (spec/fuse_reader_spec.tsv): FS_RTRIP_SPREAD (MC sigma/mu <= 5 %, global + mismatch;
trip +-3 sigma within `0.7..1.3 x nominal` over PVT), FS_MARGIN (intact and blown read correctly with
>= 3x resistance margin to each trip at -3/+3 sigma of mismatch, every PVT point), FS_MARGINAL (the
marginal fuse model reads BLOWN at margin-low and INTACT at margin-high at every PVT point).

How it is measured (bench/fsense_benches.tcl, around the real reference and bias netlists, the fuse on
mux channel 0 and intact fuses on the other seven): the trip is found at each PVT point and level by
bisection on a bench resistor, one full sense per step; the fuse models of tests/cases/fuse_models.spice
(rsil intact, rppd blown and marginal) are read at each level; MC runs the kit's mos_tt_stat with the
mismatch libraries and res_typ_stat with per-instance resistor mismatch (the kit's
resistors_mod_mismatch.lib draws its mismatch with mean +1 sigma; the bench uses mean 0 and says so).
The PVT conditions carry the resistor corner: `corner/temp/VDD/res_<r>`. The sigma of the PVT envelope
(FS_RTRIP_SPREAD pvt) and of FS_MARGIN is the mismatch-only sigma/mu measured at that same point (the
corners already hold the global spread): a mismatch Monte Carlo at every PVT point (the kit's
`mos_<corner>_mismatch` and `res_<r>` with per-instance resistor mismatch, mean 0), 10 samples, seeds 20
and 21 (chunks of 5), the same seeds at every point. The FS_RTRIP_SPREAD mc row stays the global +
mismatch MC at tt/27/1.20. Each record's note names the sigma it used.

The sections "Per-point mismatch sigma", "Cheaper trip search" and "Design notes" below are notes of
studies: their figures are those of the runs they name, not the design's as it is now, which are the
tables of this datasheet.

### Per-point mismatch sigma: search and cost

- The trip search's estimate (one sense at the level's nominal, trip ~ R x V(replica)/V(fuse)) never took
  effect before commit 4ab70bb: its test read the measured voltages from the const plot, where they are
  not visible, so every search started at the level's nominal resistance. In the runs before commit
  4ab70bb the trip lay ~13 % off that at res_bcs/res_wcs points, outside the +-8 % window, and every
  search fell back to the wide 12-sense bisection. Fixed in 4ab70bb (the test runs in the transient's
  plot).
- The per-point MC searches +-3 %<!--in blocks/fsense/bench/fsense_benches.tcl search_mm--> around the
  estimate in 4 steps (0.37 %<!--in blocks/fsense/bench/fsense_benches.tcl search_mm-->) instead of the
  PVT search's +-8 %<!--in blocks/fsense/bench/fsense_benches.tcl search_pvt--> in 6
  (0.24 %<!--in blocks/fsense/bench/fsense_benches.tcl search_pvt-->): under mismatch the estimate is off
  the trip by ~1.1 % sigma (measured for commit 4ab70bb), so +-3 % rarely falls back. Same 10 samples
  (seeds 20, 21) at ss/-40/1.08/res_bcs, measured for commit 4ab70bb, sigma/mu
  normal/margin-low/margin-high: wide 0.18 %-resolution bisection (the old search) 0.753/0.628/0.892 %;
  PVT search with the estimate fixed 0.760/0.655/0.889 %; the per-point search 0.753/0.654/0.886 % (ratio
  1.000/1.043/0.993; largest difference of one sample's trip 0.24 %). CPU per sample there: 71 s (old),
  28 s (PVT search, fixed), 20 s (per-point search). At ff/125/1.32/res_wcs, where the mismatch sigma is
  largest, same 10 samples (the search of commit 4ab70bb, noted at e6ac5e9): PVT search
  2.272/1.697/2.556 %, per-point search 2.202/1.717/2.522 % (ratio 0.969/1.012/0.987, largest sample
  difference 0.31 %); there the estimate is off by ~2.2 % rms and 5 of 30 searches fell back to the wide
  bracket (18..24 s a sample). At tt/27/1.20/res_typ the per-point search of commit 4ab70bb gave
  1.064/0.873/1.283 % on the samples that gave 1.11/0.88/1.26 % with the old search.
- The resistor corner is not negligible for the mismatch sigma, so each of the full form's 135 points has
  its own MC (none shared): at tt/27/1.20 on the same 10 samples (commit 4ab70bb) res_typ
  1.064/0.873/1.283 %, res_bcs 1.266/0.991/1.366 % (up to +19 %: the lower sheet resistance lowers the
  trip voltage, so the comparator's offset is a larger part of it), res_wcs 0.994/0.786/1.181 % (down to
  -10 %).
- Cost (measured for commit 4ab70bb with FLOW_JOBS=2 on the shared machine, noted at 3dae90c): 16..21 s
  CPU a sample over the points tried. Short form 3 points x 10 samples:
  `check.tcl -form short -only FS_*,BIAS_*` went from 8 min 19 s wall, 15 min 0 s CPU to 10 min 26 s
  wall, 19 min 34 s CPU; the planted-fault run (-only FS_MARGIN) from 6 min 20 s / 11 min 55 s to 5 min
  54 s / 11 min 22 s. Full form 135 points x 10 samples: about 7 h CPU (~70 min of the main job on 6
  cores), partly offset by the estimate fix (the 90 res_bcs/res_wcs trip points and the MC samples off
  the nominal no longer fall back to the wide search).

### Cheaper trip search (carried offset) and the rejected `.option noopiter`

Runs: short form, `check.tcl -form short -only FS_TRIP,FS_MARGIN,FS_RTRIP_SPREAD,FS_MARGINAL,FS_EPB,FS_IQ,BIAS_I,BIAS_RATIO`,
2 cores (taskset 2,3), FLOW_JOBS=2; "before" on commit 338c20b (working tree of 2026-12-18 for the flow), "after" on
the working tree of 2026-12-18 with this change. CPU = user + system of the whole check.

- Carried offset (kept; `ctl_bisect` method carry). The comparator sees the same replica voltage at every
  level, so the trip's ratio to the estimate found at the normal level predicts it at margin-low and
  margin-high. The prediction names a cell of the bisection's own grid; its two ends are sensed (INTACT
  below, BLOWN above is exactly the bisection's final bracket, the same trip for a decision monotone in
  R); an end that reads otherwise moves to the next cell with one more sense, up to steps - 3 cells (1
  for the per-point MC's search, 3 for the PVT search); an edge cell or no hit runs the full search.
  Resolution unchanged by commit aa7a915 (0.24 % / 0.37 %), same seeds and samples. On the before run's
  logs the margin levels fell within 0..2 cells of the normal level's prediction (10 global + mismatch
  samples, search_pvt: 16 of 20 within one cell, 4 two cells; tt and ss mismatch samples: all within one
  cell; ff/125/1.32/res_wcs: 9 of 10 second-chunk searches had fallen back to the wide bracket already at
  normal).
- Transients (operating point + sense) per deck, before -> after: global + mismatch MC chunks 110 -> 75, 110 -> 74;
  mismatch MC tt 80 -> 62, 80 -> 63; ss 80 -> 60, 80 -> 60; ff 116 -> 101, 212 -> 213 (the full search ran in
  2 and 9 of 10 margin-level searches there); PVT decks 31 -> 23, 23, 24; sequencer decks unchanged (4).
- Figures: all 129 trips (every sample, level and PVT point) identical to their 6 printed digits, and all
  36 records of the check (FS_TRIP, FS_MARGIN, FS_RTRIP_SPREAD mc and pvt, FS_MARGINAL, FS_EPB, FS_IQ,
  BIAS_I, BIAS_RATIO) identical to the last digit; 24 passed, 0 failed before and after. E.g., in both
  runs (commit 338c20b and its change aa7a915): FS_RTRIP_SPREAD mc normal/mlow/mhigh
  2.7372/2.5584/2.8443 %, FS_MARGIN tt/ss/ff 5.945/5.957/4.847 x, FS_TRIP mlow/mhigh tt 0.6680/1.3301, ss
  0.6670/1.3327, ff 0.6693/1.3340, ss trips 1241.6/828.1/1654.6 ohm, ff 1518.5/1016.3/2025.7 ohm.
- CPU: before (commit 338c20b) 888 s user + 4 s system (10 min 41 s wall); after (commit aa7a915's
  change) 766 s user + 4 s system (-14 %; 11 min 31 s wall, the cores shared with a second check run).
  Per deck after (CPU-s): global + mismatch MC 53, 54; mismatch MC tt 45, 45, ss 48, 48, ff 71, 154; PVT
  17, 17, 18; sequencer 65, 67, 65. The planted fsense_input_open fault still fails FS_MARGIN at tt (0 x;
  working tree of 2026-12-18).
- `.option noopiter` (rejected). The direct Newton iteration of each operating point never converges on
  these decks (~100 iterations, then dynamic gmin stepping); noopiter skips it: at tt/27/1.20/res_typ one
  operating point 299 -> 198 iterations, the same solution to all printed digits, a
  20 ns<!--in blocks/fsense/bench/fsense_benches.tcl tsim--> sense 983 -> 882 iterations. With the
  carried offset it took the short form to 691 s user + 3 s system (7 min 24 s wall; working tree of
  2026-12-18 with noopiter on the trip decks). But on two mismatch samples at ff/125/1.32/res_wcs (chunk
  0, samples 0 and 2; the trip decks of commit aa7a915 with noopiter) the operating point came out
  slightly different and the normal trip moved 1531.79 -> 1526.15 ohm (one search cell, 0.37 %) and
  1541.63 -> 1540.98 ohm (0.04 %: the estimate, and with it the search grid, moved): FS_RTRIP_SPREAD
  ff/125/1.32/res_wcs/normal 1.20094 -> 1.20058 x nominal, FS_MARGIN ff/125/1.32/res_wcs 4.84672 ->
  4.84675 x, FS_RTRIP_SPREAD mc normal 2.737159 -> 2.737162 %. A moved figure: not used. Other source- or
  gmin-stepping settings tried on the tt operating point of commit aa7a915's decks: gminsteps=0 (source
  stepping) and gminfactor 30/100/1000 put the output latch (q, OUT) at 0.62 V or 1.2 V instead of 0 (the
  nodeset not held): rejected at once.
- Tight bracket around the raw estimate (the secant idea of the issue "Test command within 25 minutes on
  2 cores": two senses at +-half the resolution around R x V(replica)/V(fuse)) not tried: under mismatch
  the estimate misses the trip by ~1.1 % sigma (the comparator's offset, measured for commit 4ab70bb),
  several cells, so it would nearly always fall back (2 senses more than the bisection).
- Equivalence cases (fsense::equiv_cases, the old full bisection against the carried offset at
  tt/27/1.20/res_typ; stand-alone with no records, so both methods simulated; the cases of commit
  aa7a915, working tree of 2026-12-18, 135 s CPU for all three): fs_search_pvt, FS_TRIP
  margin-high/normal, PVT deck: 1.330134 / 1.330134 (tolerance 1e-4 relative: a changed decision moves a
  trip by a whole 0.24 % cell); fs_search_mm_mlow and fs_search_mm_mhigh, mismatch-only sigma/mu over MC
  chunk 0 (5 samples, seed 20): 0.58318 / 0.58318 % and 0.71234 / 0.71234 % (tolerance 1e-3 relative: one
  sample moved by one 0.37 % cell moves it by several %).

Not done here: no layout of this block (only the reference is laid out).

## Design notes (issue 4) and open points

- Sample window. The first version, before commit b218fb7, held the sample for ~2.5 ns: neither the fuse
  node nor the replica had settled, so the trip followed the RC of each node and its timing, not the
  resistor ratio (MC sigma/mu 6..8 %, trips up to 17 % off their design values). The MIM delay loads of
  commit b218fb7 (still the sizes) made the window ~5.5 ns at tt, long enough for both nodes to settle to
  ~0.3 %.
- Energy against spread. In the studies for commit b218fb7, halving the unit current (trip voltage
  ~0.09 V) halved the sense energy but doubled the mismatch spread; the unit current was kept, and the
  energy was cut by using fewer units (margin levels 0.667x/1.333x instead of 0.625x/1.67x, one replica
  unit into 4x the trip resistance) and a shorter window. RD_EPB at tt is close to its limit
  (top/datasheet.md).
- What sets the spread. With Monte Carlo mismatch switched off (mm_ok=0) on single groups of the design
  of commit b218fb7, at the same seeds: sources off leaves ~4 % sigma/mu, the StrongARM input pair off
  ~2.4 %, its cross-coupled pair (MCP/MCN) off ~0.7 %. The cross-coupled pair's own VTH mismatch (sizes
  of commit b218fb7) is ~1.3 mV (kit: 2.2 mV um / sqrt(area)), yet it moves the trip as if the input
  offset were several mV, and doubling its L (2.7x area) did not reduce it (and tripled the comparator's
  charge). Cause (found for commit 57f6761): the strong tail (6u/0.13u) let x1/x2 charge to within ~0.1 V
  of the tail before the latch fired; the input pair (gates kicked to ~0.45 V, ~0.7 V source-gate) went
  into triode and the comparator sat ~1 ns balanced with oa/ob near 0.4 V, so the input pair had a gain
  of only ~1.3 to the latch (5 mV on a cross-coupled gate moved the trip 2.9..3.2 %, on an input gate
  3.9 %), and its offset also followed the global MOS corner. Fix: a current-limiting tail (1u/1u), input
  pair 24u/0.5u, NMOS cross-coupled pair 3u/0.5u (fsense_sizes.spice). Global + mismatch sigma/mu, n=40
  seed 20, before and after commit 57f6761: normal 3.95 -> 2.96 %, margin-low 3.45 -> 2.84 %, margin-high
  4.29 -> 3.03 %; the rest is mostly the rppd replica's global sheet spread. At commit 57f6761 FS_EPB tt
  went 6.15 -> 5.86 pJ/bit; the decision came ~2..3 ns later (13.3 ns after STB at ss/-40/1.08), well
  inside the sequencer's 2 cycles.


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32 (each with its resistor corners), Monte Carlo of 10 (global + mismatch, seed 20) and a mismatch-only Monte Carlo of 10 at every trip point.

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| FS_RTRIP_SPREAD | mc | - | 3.728 % | mc/tt/27/1.20/mhigh/n=10 | <= 5 % | not given | PASS |
| FS_RTRIP_SPREAD | pvt | 1.028 x nominal | 1.19 x nominal | ff/125/1.32/res_wcs/mhigh | 0.7..1.3 x nominal | not given | PASS |
| FS_MARGIN | pvt | 6.035 x | 4.929 x | ff/125/1.32/res_wcs | >= 3 x | not given | PASS |
| FS_MARGINAL | pvt | pass | pass | tt/27/1.20/res_typ | pass | not given | PASS |
| LAY_DRC | block | - | - | fmux | <= 0 errors | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| LAY_DRC | block | - | - | fsense | <= 0 errors | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") |
| LAY_LVS | block | - | - | fmux | pass | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| LAY_LVS | block | - | - | fsense | pass | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") |
| FS_TRIP | mlow | 0.6682 x normal | 0.6693 x normal | ff/125/1.32/res_wcs/mlow | 0.633..0.700 x normal | not given | PASS |
| FS_TRIP | mhigh | 1.33 x normal | 1.33 x normal | tt/27/1.20/res_typ/mhigh | 1.267..1.400 x normal | not given | PASS |
| PEX_FMUX | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| PEX_FMUX | pex | - | - | - | pass | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| PEX_FSENSE | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") |
| PEX_FSENSE | pex | - | - | - | pass | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| FS_RTRIP | - | tt/27/1.20/res_typ/normal | 1372 ohm | - | info | trip resistance of the normal level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | tt/27/1.20/res_typ/mlow | 917 ohm | - | info | trip resistance of the mlow level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | tt/27/1.20/res_typ/mhigh | 1825 ohm | - | info | trip resistance of the mhigh level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ss/-40/1.08/res_bcs/normal | 1240 ohm | - | info | trip resistance of the normal level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ss/-40/1.08/res_bcs/mlow | 828.8 ohm | - | info | trip resistance of the mlow level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ss/-40/1.08/res_bcs/mhigh | 1652 ohm | - | info | trip resistance of the mhigh level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ff/125/1.32/res_wcs/normal | 1517 ohm | - | info | trip resistance of the normal level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ff/125/1.32/res_wcs/mlow | 1015 ohm | - | info | trip resistance of the mlow level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP | - | ff/125/1.32/res_wcs/mhigh | 2024 ohm | - | info | trip resistance of the mhigh level (bisection on the fuse resistor, one sense per step) |
| FS_RTRIP_SPREAD | mc | mc/tt/27/1.20/normal/n=10 | 3.575 % | <= 5 % | PASS | mu 1385.5 ohm, sigma 49.5 ohm (global + mismatch); mismatch only at tt/27/1.20/res_typ: sigma/mu 0.93 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | mc | mc/tt/27/1.20/mlow/n=10 | 3.476 % | <= 5 % | PASS | mu 925.8 ohm, sigma 32.2 ohm (global + mismatch); mismatch only at tt/27/1.20/res_typ: sigma/mu 0.76 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | mc | mc/tt/27/1.20/mhigh/n=10 | 3.728 % | <= 5 % | PASS | mu 1845.8 ohm, sigma 68.8 ohm (global + mismatch); mismatch only at tt/27/1.20/res_typ: sigma/mu 1.08 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | tt/27/1.20/res_typ/normal | 1.028 x nominal | 0.7..1.3 x nominal | PASS | trip 1372.3 ohm, trip -+3 sigma = 0.972..1.028 x 1372.3 ohm; sigma at this point: sigma/mu 0.93 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | tt/27/1.20/res_typ/mlow | 1.023 x nominal | 0.7..1.3 x nominal | PASS | trip 917.0 ohm, trip -+3 sigma = 0.977..1.023 x 917.0 ohm; sigma at this point: sigma/mu 0.76 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | tt/27/1.20/res_typ/mhigh | 1.033 x nominal | 0.7..1.3 x nominal | PASS | trip 1825.3 ohm, trip -+3 sigma = 0.967..1.033 x 1825.3 ohm; sigma at this point: sigma/mu 1.08 % (mismatch-only MC, n=10, seeds 20..) |
| FS_TRIP | mlow | tt/27/1.20/res_typ/mlow | 0.6682 x normal | 0.633..0.700 x normal | PASS | mlow trip 917.0 ohm / normal trip 1372.3 ohm |
| FS_TRIP | mhigh | tt/27/1.20/res_typ/mhigh | 1.33 x normal | 1.267..1.400 x normal | PASS | mhigh trip 1825.3 ohm / normal trip 1372.3 ohm |
| FS_MARGIN | pvt | tt/27/1.20/res_typ | 6.035 x | >= 3 x | PASS | intact 132.5 ohm, blown 11374 ohm; trip-3s/intact / blown/trip+3s: normal 10.07/8.06, mlow 6.76/12.13, mhigh 13.32/6.04; sigma/mu (mismatch MC at this point, n=10) % normal 0.93, mlow 0.76, mhigh 1.08 |
| FS_MARGINAL | pvt | tt/27/1.20/res_typ | pass | pass | PASS | marginal 1314 ohm reads ML/N/MH = 100 |
| FS_RTRIP_SPREAD | pvt | ss/-40/1.08/res_bcs/normal | 0.8802 x nominal | 0.7..1.3 x nominal | PASS | trip 1239.7 ohm, trip -+3 sigma = 0.880..0.927 x 1372.3 ohm; sigma at this point: sigma/mu 0.85 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | ss/-40/1.08/res_bcs/mlow | 0.8846 x nominal | 0.7..1.3 x nominal | PASS | trip 828.8 ohm, trip -+3 sigma = 0.885..0.923 x 917.0 ohm; sigma at this point: sigma/mu 0.71 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | ss/-40/1.08/res_bcs/mhigh | 0.8802 x nominal | 0.7..1.3 x nominal | PASS | trip 1651.9 ohm, trip -+3 sigma = 0.880..0.930 x 1825.3 ohm; sigma at this point: sigma/mu 0.91 % (mismatch-only MC, n=10, seeds 20..) |
| FS_TRIP | mlow | ss/-40/1.08/res_bcs/mlow | 0.6685 x normal | 0.633..0.700 x normal | PASS | mlow trip 828.8 ohm / normal trip 1239.7 ohm |
| FS_TRIP | mhigh | ss/-40/1.08/res_bcs/mhigh | 1.332 x normal | 1.267..1.400 x normal | PASS | mhigh trip 1651.9 ohm / normal trip 1239.7 ohm |
| FS_MARGIN | pvt | ss/-40/1.08/res_bcs | 5.981 x | >= 3 x | PASS | intact 91.5 ohm, blown 10151 ohm; trip-3s/intact / blown/trip+3s: normal 13.21/7.98, mlow 8.87/11.99, mhigh 17.57/5.98; sigma/mu (mismatch MC at this point, n=10) % normal 0.85, mlow 0.71, mhigh 0.91 |
| FS_MARGINAL | pvt | ss/-40/1.08/res_bcs | pass | pass | PASS | marginal 1178 ohm reads ML/N/MH = 100 |
| FS_RTRIP_SPREAD | pvt | ff/125/1.32/res_wcs/normal | 1.176 x nominal | 0.7..1.3 x nominal | PASS | trip 1517.2 ohm, trip -+3 sigma = 1.036..1.176 x 1372.3 ohm; sigma at this point: sigma/mu 2.11 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | ff/125/1.32/res_wcs/mlow | 1.162 x nominal | 0.7..1.3 x nominal | PASS | trip 1015.5 ohm, trip -+3 sigma = 1.052..1.162 x 917.0 ohm; sigma at this point: sigma/mu 1.66 % (mismatch-only MC, n=10, seeds 20..) |
| FS_RTRIP_SPREAD | pvt | ff/125/1.32/res_wcs/mhigh | 1.19 x nominal | 0.7..1.3 x nominal | PASS | trip 2023.6 ohm, trip -+3 sigma = 1.027..1.190 x 1825.3 ohm; sigma at this point: sigma/mu 2.46 % (mismatch-only MC, n=10, seeds 20..) |
| FS_TRIP | mlow | ff/125/1.32/res_wcs/mlow | 0.6693 x normal | 0.633..0.700 x normal | PASS | mlow trip 1015.5 ohm / normal trip 1517.2 ohm |
| FS_TRIP | mhigh | ff/125/1.32/res_wcs/mhigh | 1.334 x normal | 1.267..1.400 x normal | PASS | mhigh trip 2023.6 ohm / normal trip 1517.2 ohm |
| FS_MARGIN | pvt | ff/125/1.32/res_wcs | 4.929 x | >= 3 x | PASS | intact 195.8 ohm, blown 12753 ohm; trip-3s/intact / blown/trip+3s: normal 7.26/7.91, mlow 4.93/11.96, mhigh 9.57/5.87; sigma/mu (mismatch MC at this point, n=10) % normal 2.11, mlow 1.66, mhigh 2.46 |
| FS_MARGINAL | pvt | ff/125/1.32/res_wcs | pass | pass | PASS | marginal 1468 ohm reads ML/N/MH = 100 |
| FS_EPB | - | tt/27/1.20 | 5.689 pJ/bit | - | info | bias + fuse sense, worst fuse; decision 10.44 ns after STB; PG at the first sense -88.2 mV from settled; seq-timed reads ML/MH/N intact/blown/marginal = 000 111 100 |
| FS_IQ | - | tt/27/1.20 | 3.309 uA | - | info | reference 3.301 uA + bias distributor and fuse sense idle (EN=0 after a read) 8.77 nA |
| FS_EPB | - | ss/-40/1.08 | 5.028 pJ/bit | - | info | bias + fuse sense, worst fuse; decision 13.22 ns after STB; PG at the first sense -53.2 mV from settled; seq-timed reads ML/MH/N intact/blown/marginal = 000 111 100 |
| FS_IQ | - | ss/-40/1.08 | 3.838 uA | - | info | reference 3.835 uA + bias distributor and fuse sense idle (EN=0 after a read) 2.22 nA |
| FS_EPB | - | ff/125/1.32 | 7.318 pJ/bit | - | info | bias + fuse sense, worst fuse; decision 10.14 ns after STB; PG at the first sense -136.9 mV from settled; seq-timed reads ML/MH/N intact/blown/marginal = 000 111 100 |
| FS_IQ | - | ff/125/1.32 | 3.288 uA | - | info | reference 2.843 uA + bias distributor and fuse sense idle (EN=0 after a read) 445.15 nA |
| LAY_DRC | block | fmux | none errors | <= 0 errors | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no layout of fmux yet |
| LAY_LVS | block | fmux | none | pass | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no layout of fmux yet |
| LAY_DRC | block | fsense | none errors | <= 0 errors | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | no layout of fsense yet |
| LAY_LVS | block | fsense | none | pass | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | no layout of fsense yet |
| PEX_FMUX | trip | - | missing % of schematic | +-2 % of schematic | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured PEX_FMUX trip (fuse-sense read with the extracted fuse mux in place of its schematic, at tt/27/1.20 and the two extreme short-form points: each trip level against the schematic's) |
| PEX_FMUX | pex | - | missing | pass | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured PEX_FMUX pex (fuse-sense read with the extracted fuse mux, same points: FS_MARGIN and FS_MARGINAL met) |
| PEX_FSENSE | trip | - | missing % of schematic | +-2 % of schematic | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | no record: nothing in this run measured PEX_FSENSE trip (fuse-sense read from the extracted bias, mux and comparator together, at tt/27/1.20 and the two extreme short-form points: each trip level against the schematic's) |
| PEX_FSENSE | pex | - | missing | pass | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | no record: nothing in this run measured PEX_FSENSE pex (fuse-sense read from the extracted bias, mux and comparator together, same points: FS_MARGIN and FS_MARGINAL met) |

## Plots

![trip resistance over temperature, every MOS corner of the form, 1.20 V, res_typ](plots/trip_vs_temp.png)

![normal trip, Monte Carlo](plots/trip_mc.png)

