# Bias distributor (blocks/bias): datasheet

From the reference's PMOS mirror gate (PBIAS) it makes PG, the gate voltage of the fuse-sense unit
current sources, with an enable so the read path draws only leakage between reads.

- `bias.sch` / `bias.sym`, subcircuit `bias`: pins VDD, VSS, PBIAS (from blocks/ref), EN (from the
  sequencer's `bias_en`), PG (to blocks/fsense).
- Sizes: `bias_sizes.spice` (bi_*). MPB copies the reference mirror unit at 1/8 of its width (its size
  is written as a fraction of `mp_mir_w` in blocks/ref/ref_sizes.spice, so it follows a retuned
  reference); MND/MNM return bi_mnm_m times that current into the PMOS diode MPD, whose gate is PG. The
  fuse-sense unit current is the MPD current times the W/L ratio of a unit source to MPD.
- EN = 0: MPBSW and MPDSW open, MNPD pulls the NMOS mirror gate and MNPG pulls PG to VSS; only leakage
  flows (the fuse-sense sources are also switched off at their drains).

What it must meet: its idle current is part of SUB_IQ (reference + bias distributor, read path idle:
0.5..5 uA at tt/27/1.20, <= 10 uA anywhere), measured at the top level after a read. Its current ratio
must hold under MC: BIAS_RATIO below is the sigma/mu of I(MPD)/I(reference supply). That spread moves
the fuse-sense unit current, but not the trip, which is a ratio of units and resistors inside the fuse
sense.

Not done here: no layout of this block (only the reference is laid out).


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32.

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| SUB_IQ | typ | 3.321 uA | 3.321 uA | tt/27/1.20/res_typ | 0.5..5 uA | 3.77 (TT, 1.5 V) | PASS |
| SUB_IQ | pvt | 3.321 uA | 3.848 uA | ss/-40/1.08/res_bcs | <= 10 uA | 3.77 (TT, 1.5 V) | PASS |
| LAY_DRC | block | - | - | bias | <= 0 errors | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| LAY_LVS | block | - | - | bias | pass | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| BIAS_SETTLE | strobe | - | - | - | +-2 % of settled | not given | not built (no bench measures the fuse-sense bias during a read yet, and the bias does not settle in the time the sequencer allows; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| BIAS_SETTLE | read | - | - | - | +-10 % of settled | not given | not built (no bench measures the fuse-sense bias during a read yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| PEX_BIAS | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |
| PEX_BIAS | pex | - | - | - | pass | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| BIAS_RATIO | - | mc/tt/27/1.20/total/n=10 | 5.263 % | - | info | I(MPD, PG diode)/I(reference) mu 0.0521, sigma/mu (global + mismatch) |
| BIAS_RATIO | - | mc/tt/27/1.20/local/n=10 | 8.273 % | - | info | I(MPD, PG diode)/I(reference) mu 0.0514, sigma/mu (mismatch, at tt/27/1.20/res_typ) |
| BIAS_I | - | tt/27/1.20/res_typ | 0.169 uA | - | info | PG diode MPD current (EN=1); reference supply 3.301 uA, ratio 0.0512 |
| BIAS_I | - | ss/-40/1.08/res_bcs | 0.1749 uA | - | info | PG diode MPD current (EN=1); reference supply 3.835 uA, ratio 0.0456 |
| BIAS_I | - | ff/125/1.32/res_wcs | 0.1656 uA | - | info | PG diode MPD current (EN=1); reference supply 2.843 uA, ratio 0.0583 |
| SUB_IQ | typ | tt/27/1.20/res_typ | 3.321 uA | 0.5..5 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.311 uA; Vref 0.6198 V at pgood, 0.6204 V at end |
| SUB_IQ | pvt | tt/27/1.20/res_typ | 3.321 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.311 uA; Vref 0.6198 V at pgood, 0.6204 V at end |
| SUB_IQ | pvt | ss/-40/1.08/res_bcs | 3.848 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.837 uA; Vref 0.6689 V at pgood, 0.6693 V at end |
| SUB_IQ | pvt | ff/125/1.32/res_wcs | 3.699 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.685 uA; Vref 0.5610 V at pgood, 0.5612 V at end |
| LAY_DRC | block | bias | none errors | <= 0 errors | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no layout of bias yet |
| LAY_LVS | block | bias | none | pass | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no layout of bias yet |
| BIAS_SETTLE | strobe | - | missing % of settled | +-2 % of settled | not built (no bench measures the fuse-sense bias during a read yet, and the bias does not settle in the time the sequencer allows; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured BIAS_SETTLE strobe (fuse-sense bias PG (the unit sources' gate) at the first strobe of a read against its settled value, every PVT point and resistor corner of the top bench) |
| BIAS_SETTLE | read | - | missing % of settled | +-10 % of settled | not built (no bench measures the fuse-sense bias during a read yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured BIAS_SETTLE read (fuse-sense bias PG during every read (its largest deviation) against its settled value, every PVT point and resistor corner of the top bench) |
| PEX_BIAS | trip | - | missing % of schematic | +-2 % of schematic | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured PEX_BIAS trip (fuse-sense read with the extracted bias distributor in place of its schematic, at tt/27/1.20 and the two extreme short-form points: each trip level against the schematic's) |
| PEX_BIAS | pex | - | missing | pass | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | no record: nothing in this run measured PEX_BIAS pex (fuse-sense read with the extracted bias distributor, same points: FS_MARGIN and FS_MARGINAL met) |
