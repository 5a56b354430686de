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
