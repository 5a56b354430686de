# Fuse read path, top level (top/): datasheet

`top.sch` (written by `top/gen_top_sch.tcl` from the block symbols) holds the reference (blocks/ref), the
bias distributor (blocks/bias), the fuse sense and its Kelvin fuse mux (blocks/fsense), the 8-bit
shadow latch (blocks/latch) and the buffers of its 22 digital inputs (blocks/inbuf, on VDD). The fuses
(tests/cases/fuse_models.spice) and the read sequencer (blocks/seq/fuse_read_seq.v with the wrapper
fuse_read_dig.v, Verilator through ngspice's d_cosim) are bench elements; the sequencer's outputs reach the
macro's input pins through kit standard cells (sg13g2_buf_1, its output gates, on their own supply). The
bench (bench/top_benches.tcl, described in README.md) powers the subsystem up from 0 V, waits for
power-good, reads the written pattern tests/cases/top_pattern.txt (A5 with bit 3 written marginal) and
checks the latched byte and the flags.

What it must meet: TOP_READ (correct byte and only the marginal bit flagged, every PVT point), RD_TIME
(power-good to all bits latched and flags valid <= 20 us), RD_EPB (<= 5 pJ/bit at tt/27/1.20, <= 10
anywhere: the supply energy of one read above idle, divided by 8, the macro's input buffers included;
it counts only when its second measurement agrees: each input group's buffers draw what the count of
their edges times their energy per edge from the input buffers' own deck predicts, within 40 %
(+ 5 fJ<!--in top/bench/top_benches.tcl xchk_floor-->; 40 % since commit 56fd218), and the per-block
ammeters add up to the total within 1 %), SUB_IQ (reference + bias + fuse sense + mux + latch + input
buffers idle after the read: 0.5..5 uA at tt/27/1.20, <= 10 uA anywhere). RD_EPB_NOBUF (the analog
blocks without the buffers), the energy by block (RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF) and the
sequencer's output gates beside it (RD_EPB_DRV) are supporting figures; the table "Read energy by
block" below puts them side by side.

## Notes of attempts: a cheaper top bench (two-phase transient) and the energy by block

Figures from runs of the working tree of 2026-12-18 on commit 338c20b, short form, cores 4 and 5,
committed as 21a34d3 and, where named, ef15bb4 and 781cad1; the tables are in the top's README,
"Step size and the two-phase transient".

- Two-phase transient, kept (commit 21a34d3). Its phase 1 ran from 0 V to 2.5 us before pgood at a
  100 ns step (3.4..4.7 CPU-s; at 20 ns since commit 781cad1, about 10 CPU-s: 100 ns stopped the full
  form at ff/-40/1.08/res_bcs, "Timestep too small" in the supply ramp), its node voltages written by
  ngspice `wrnodev`; phase 2 from them (`.ic`, no `uic`, every node but those a source sets) at 2 ns to
  the end (120..127 CPU-s). Against one transient (188..224 CPU-s a point) the runs of commit 21a34d3
  gave TOP_READ and the latched byte the same, RD_TIME the same to 7 digits, SUB_IQ the same to 6, Vref
  at pgood the same to 4, RD_EPB -0.05 % (tt), -0.30 % (ss), +0.001 % (ff).
- The node-voltage file first failed its own check: `wrnodev` writes the time it recorded at to 6
  digits, so the hand-off time is compared to 1e-5 relative.
- The level check of phase 2 first read 1.2 V on the flags: `meas ... find v(m7)` after a measure named
  `m7` reads that vector, not the node. The level measures now come first.
- RD_EPB at ss/-40/1.08 moved -0.38 % in the first two-phase run (commit 21a34d3's tree), beyond the
  0.3 % asked of it, and -0.30 % once five integrator elements were in the deck: RD_EPB's `meas integ`
  moves this much with the time steps alone (tt, phase 2 alone changed: 4.7130, 4.7202, 4.7095 pJ/bit
  at 2, 1, 0.5 ns; 4.7035 with reltol 1e-4). In those runs of commit 21a34d3 the whole supply
  integrated by the simulator's own steps agreed between the two methods to 0.05 % at all three points.
  RD_EPB's method is left as it was.
- Energy by block, window: ending the per-block integral 1 ns before done (so that the edge raising
  done, dropping LD7 and the bias enable is outside it) changed no figure in its 4th digit in the runs
  of commit 21a34d3 (latch 0.008514 either way): the noise is not at the window's end. Rejected.
- Energy by block, a smaller step or a tighter tolerance with `meas integ` (commit 21a34d3): at tt,
  phase 2 at 2, 1, 0.5 ns and 2 ns with reltol 1e-4 gave latch 0.00851, 0.01332, 0.00935, 0.00986;
  output gates 0.2059, 0.1932, 0.1767, 0.1876; buffers 0.1538, 0.1557, 0.1586, 0.1564 pJ/bit: no
  convergence. Rejected.
- Energy by block, integrator, kept: a current-controlled current source from each ammeter into 1 nF,
  integrated with the circuit's own steps. Its first form (working tree of commit 21a34d3) gave the
  reference -6.26 pJ/bit: the integrator's operating point in phase 2 is its current times rshunt (MV),
  and its change over the read was lost in the printed digits. With `.ic v(qint_*)=0` it converged to
  0.003..1.6 % by block (the step study in the top's README, runs of commits 21a34d3 and ef15bb4). The
  output gates' figure of one transient at 2 ns was 1.1 % off the two-phase one; one transient at 1 ns
  (0.19369 pJ/bit, commit ef15bb4) agrees with the two-phase runs, so that was the figure's remaining
  step sensitivity, not a different start. The equivalence cases' tolerances first set from the
  two-phase runs alone (latch 2e-5, fuse sense 0.004 pJ/bit) were tighter than that run showed (3.9e-5,
  0.0036) and were widened at commit ef15bb4.
- Not tried: phase 2 from `.nodeset` (a DC solution at the hand-off, not the transient's state).


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32 (each with its resistor corners).

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| SUB_IQ | typ | 3.321 uA | 3.321 uA | tt/27/1.20/res_typ | 0.5..5 uA | 3.77 (TT, 1.5 V) | PASS |
| SUB_IQ | pvt | 3.321 uA | 3.848 uA | ss/-40/1.08/res_bcs | <= 10 uA | 3.77 (TT, 1.5 V) | PASS |
| RD_EPB | typ | 4.546 pJ/bit | 4.546 pJ/bit | tt/27/1.20/res_typ | <= 5 pJ/bit | not given | PASS |
| RD_EPB | pvt | 4.546 pJ/bit | 5.805 pJ/bit | ff/125/1.32/res_wcs | <= 10 pJ/bit | not given | PASS |
| RD_TIME | pvt | 11.45 us | 11.45 us | tt/27/1.20/res_typ | <= 20 us | not given | PASS |
| TOP_READ | pvt | pass | pass | tt/27/1.20/res_typ | pass | not given | PASS |
| LAY_DRC | block | - | - | top | <= 0 errors | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) |
| LAY_LVS | block | - | - | top | pass | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) |
| SUB_IQ_OFF | typ | - | - | - | <= 100 nA | not given | not built (the reference and the bias have no power-down yet; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") |
| SUB_IQ_OFF | pvt | - | - | - | <= 2000 nA | not given | not built (as SUB_IQ_OFF typ; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") |
| PEX_TOP | pex | - | - | - | pass | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) |
| PEX_TOP | rdtime | - | - | - | <= 20 us | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| TOP_READ | pvt | tt/27/1.20/res_typ | pass | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | tt/27/1.20/res_typ | 11.45 us | <= 20 us | PASS | pgood to done (115 clocks of 100 ns) |
| RD_EPB | typ | tt/27/1.20/res_typ | 4.546 pJ/bit | <= 5 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 68.34 pC; idle after done 3.321 uA x 11.45 us (integrated by the simulator's own steps: 4.5428 pJ/bit); second measurement: (a) sum of the per-block ammeters 4.546 pJ/bit (-0.00 % of the total), (b) input buffers measured 0.155 pJ/bit, counted 0.160 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 4.6/4.3 fJ (1 edges), SEN 179.4/207.8 fJ (48 edges), STB 227.8/207.8 fJ (48 edges), TRIP 172.8/173.7 fJ (32 edges), SEL 583.5/619.8 fJ (48 edges), LD 65.1/64.9 fJ (15 edges), CLR 4.6/4.4 fJ (1 edges)) |
| RD_EPB | pvt | tt/27/1.20/res_typ | 4.546 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 68.34 pC; idle after done 3.321 uA x 11.45 us (integrated by the simulator's own steps: 4.5428 pJ/bit); second measurement: (a) sum of the per-block ammeters 4.546 pJ/bit (-0.00 % of the total), (b) input buffers measured 0.155 pJ/bit, counted 0.160 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 4.6/4.3 fJ (1 edges), SEN 179.4/207.8 fJ (48 edges), STB 227.8/207.8 fJ (48 edges), TRIP 172.8/173.7 fJ (32 edges), SEL 583.5/619.8 fJ (48 edges), LD 65.1/64.9 fJ (15 edges), CLR 4.6/4.4 fJ (1 edges)) |
| RD_EPB_NOBUF | - | tt/27/1.20/res_typ | 4.386 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | tt/27/1.20/res_typ | -0.0166 pJ/bit | - | info | reference: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (3.31 uA); by the sum of its saved points (meas integ, as RD_EPB) -0.01658 pJ/bit |
| RD_EPB_BIAS | - | tt/27/1.20/res_typ | 0.4632 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.000174 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.4633 pJ/bit |
| RD_EPB_FS | - | tt/27/1.20/res_typ | 3.928 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.00705 uA); by the sum of its saved points (meas integ, as RD_EPB) 3.931 pJ/bit |
| RD_EPB_LATCH | - | tt/27/1.20/res_typ | 0.009949 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.000285 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.008378 pJ/bit |
| RD_EPB_BUF | - | tt/27/1.20/res_typ | 0.1582 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.00321 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.1607 pJ/bit |
| RD_EPB_DRV | - | tt/27/1.20/res_typ | 0.1937 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) from pgood to done (its current integrated by the simulator's own steps) above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these; by the sum of its saved points 0.1987 pJ/bit |
| SUB_IQ | typ | tt/27/1.20/res_typ | 3.321 uA | 0.5..5 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.311 uA; Vref 0.6198 V at pgood, 0.6204 V at end |
| SUB_IQ | pvt | tt/27/1.20/res_typ | 3.321 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.311 uA; Vref 0.6198 V at pgood, 0.6204 V at end |
| TOP_READ | pvt | ss/-40/1.08/res_bcs | pass | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ss/-40/1.08/res_bcs | 11.45 us | <= 20 us | PASS | pgood to done (115 clocks of 100 ns) |
| RD_EPB | pvt | ss/-40/1.08/res_bcs | 4.032 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 73.93 pC; idle after done 3.848 uA x 11.45 us (integrated by the simulator's own steps: 4.0338 pJ/bit); second measurement: (a) sum of the per-block ammeters 4.032 pJ/bit (+0.00 % of the total), (b) input buffers measured 0.124 pJ/bit, counted 0.127 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 3.6/3.4 fJ (1 edges), SEN 145.6/162.1 fJ (48 edges), STB 172.6/162.1 fJ (48 edges), TRIP 161.0/138.3 fJ (32 edges), SEL 460.5/492.8 fJ (48 edges), LD 41.6/50.6 fJ (15 edges), CLR 3.5/3.5 fJ (1 edges)) |
| RD_EPB_NOBUF | - | ss/-40/1.08/res_bcs | 3.904 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | ss/-40/1.08/res_bcs | -0.01639 pJ/bit | - | info | reference: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (3.85 uA); by the sum of its saved points (meas integ, as RD_EPB) -0.0164 pJ/bit |
| RD_EPB_BIAS | - | ss/-40/1.08/res_bcs | 0.4274 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (2.68e-05 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.4274 pJ/bit |
| RD_EPB_FS | - | ss/-40/1.08/res_bcs | 3.492 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.00109 uA); by the sum of its saved points (meas integ, as RD_EPB) 3.482 pJ/bit |
| RD_EPB_LATCH | - | ss/-40/1.08/res_bcs | 0.007951 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (9.16e-05 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.01011 pJ/bit |
| RD_EPB_BUF | - | ss/-40/1.08/res_bcs | 0.123 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.00029 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.1281 pJ/bit |
| RD_EPB_DRV | - | ss/-40/1.08/res_bcs | 0.1565 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) from pgood to done (its current integrated by the simulator's own steps) above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these; by the sum of its saved points 0.154 pJ/bit |
| SUB_IQ | pvt | ss/-40/1.08/res_bcs | 3.848 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.837 uA; Vref 0.6689 V at pgood, 0.6693 V at end |
| TOP_READ | pvt | ff/125/1.32/res_wcs | pass | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ff/125/1.32/res_wcs | 11.43 us | <= 20 us | PASS | pgood to done (114 clocks of 100 ns) |
| RD_EPB | pvt | ff/125/1.32/res_wcs | 5.805 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 77.48 pC; idle after done 3.699 uA x 11.43 us (integrated by the simulator's own steps: 5.8058 pJ/bit); second measurement: (a) sum of the per-block ammeters 5.805 pJ/bit (-0.00 % of the total), (b) input buffers measured 0.211 pJ/bit, counted 0.198 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 5.8/4.7 fJ (1 edges), SEN 269.4/255.3 fJ (48 edges), STB 284.3/255.3 fJ (48 edges), TRIP 247.3/212.4 fJ (32 edges), SEL 796.4/768.9 fJ (48 edges), LD 79.1/79.2 fJ (15 edges), CLR 6.0/6.0 fJ (1 edges)) |
| RD_EPB_NOBUF | - | ff/125/1.32/res_wcs | 5.621 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | ff/125/1.32/res_wcs | -0.002729 pJ/bit | - | info | reference: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (2.75 uA); by the sum of its saved points (meas integ, as RD_EPB) -0.002729 pJ/bit |
| RD_EPB_BIAS | - | ff/125/1.32/res_wcs | 0.4636 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.0315 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.4636 pJ/bit |
| RD_EPB_FS | - | ff/125/1.32/res_wcs | 5.168 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.371 uA); by the sum of its saved points (meas integ, as RD_EPB) 5.158 pJ/bit |
| RD_EPB_LATCH | - | ff/125/1.32/res_wcs | 0.001544 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.0649 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.002334 pJ/bit |
| RD_EPB_BUF | - | ff/125/1.32/res_wcs | 0.1753 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done (its current integrated by the simulator's own steps) above its own idle current (0.386 uA); by the sum of its saved points (meas integ, as RD_EPB) 0.1843 pJ/bit |
| RD_EPB_DRV | - | ff/125/1.32/res_wcs | 0.4022 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) from pgood to done (its current integrated by the simulator's own steps) above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these; by the sum of its saved points 0.3933 pJ/bit |
| SUB_IQ | pvt | ff/125/1.32/res_wcs | 3.699 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.685 uA; Vref 0.5610 V at pgood, 0.5612 V at end |
| LAY_DRC | block | top | none errors | <= 0 errors | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| LAY_LVS | block | top | none | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| SUB_IQ_OFF | typ | - | missing nA | <= 100 nA | not built (the reference and the bias have no power-down yet; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF typ (supply current after the read at resistor corner res_typ: reference and bias powered down, sequencer clock stopped, the latch holding the byte) |
| SUB_IQ_OFF | pvt | - | missing nA | <= 2000 nA | not built (as SUB_IQ_OFF typ; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF pvt (supply current after the read (reference and bias down, clock stopped, latch holding), any PVT point and resistor corner of the top bench) |
| PEX_TOP | pex | - | missing | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP pex (top level re-simulated from its extracted netlist at tt/27/1.20 and the two extreme short-form points: TOP_READ met) |
| PEX_TOP | rdtime | - | missing us | <= 20 us | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP rdtime (top level re-simulated from its extracted netlist, same points: RD_TIME within its limit) |

## Read energy by block

Supply energy of one 8-bit read above idle, divided by 8 (pJ/bit), from the 0 V ammeter the top bench puts into each block's VDD pin (the fuse mux has no supply pin: its switch gates are charged by the input buffers, its fuse current by the fuse sense). RD_EPB is the whole VDD supply; reference + bias + fuse sense + latch + buffers add up to it within the second measurement's tolerance. The sequencer's output gates (standard cells on their own supply) are beside it, not in it.

| point | RD_EPB (total) | reference | bias | fuse sense | latch | input buffers | without buffers (RD_EPB_NOBUF) | sequencer's output gates (beside) |
|---|---|---|---|---|---|---|---|---|
| tt/27/1.20/res_typ | 4.546 | -0.0166 | 0.4632 | 3.928 | 0.009949 | 0.1582 | 4.386 | 0.1937 |
| ss/-40/1.08/res_bcs | 4.032 | -0.01639 | 0.4274 | 3.492 | 0.007951 | 0.123 | 3.904 | 0.1565 |
| ff/125/1.32/res_wcs | 5.805 | -0.002729 | 0.4636 | 5.168 | 0.001544 | 0.1753 | 5.621 | 0.4022 |
