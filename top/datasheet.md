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
anywhere: the supply energy of one read above idle, divided by 8, the macro's input buffers included; it
counts only when its second measurement agrees: each input group's buffers draw what the count of their
edges times their energy per edge from the input buffers' own deck predicts, within 40 % (+ 5 fJ), and the
per-block ammeters add up to the total within 1 %), SUB_IQ (reference + bias + fuse sense + mux + latch +
input buffers idle after the read: 0.5..5 uA at tt/27/1.20, <= 10 uA anywhere). RD_EPB_NOBUF (the analog
blocks without the buffers), the energy by block (RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF) and the
sequencer's output gates beside it (RD_EPB_DRV) are supporting figures; the table "Read energy by block"
below puts them side by side.


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit c1f48ef (records of 2026-12-17, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32 (each with its resistor corners).

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| SUB_IQ | typ | 3.657 uA | 3.657 uA | tt/27/1.20/res_typ | 0.5..5 uA | 3.77 (TT, 1.5 V) | PASS |
| SUB_IQ | pvt | 3.657 uA | 4.302 uA | ss/-40/1.08/res_bcs | <= 10 uA | 3.77 (TT, 1.5 V) | PASS |
| RD_EPB | typ | 4.72 pJ/bit | 4.72 pJ/bit | tt/27/1.20/res_typ | <= 5 pJ/bit | not given | PASS |
| RD_EPB | pvt | 4.72 pJ/bit | 5.954 pJ/bit | ff/125/1.32/res_wcs | <= 10 pJ/bit | not given | PASS |
| RD_TIME | pvt | 11.45 us | 11.45 us | ss/-40/1.08/res_bcs | <= 20 us | not given | PASS |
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
| TOP_READ | pvt | tt/27/1.20/res_typ | pass  | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | tt/27/1.20/res_typ | 11.45 us | <= 20 us | PASS | pgood to done (115 clocks of 100 ns) |
| RD_EPB | typ | tt/27/1.20/res_typ | 4.72 pJ/bit | <= 5 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 73.34 pC; idle after done 3.657 uA x 11.45 us; second measurement: (a) sum of the per-block ammeters 4.720 pJ/bit (+0.00 % of the total), (b) input buffers measured 0.150 pJ/bit, counted 0.160 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 4.6/4.3 fJ (1 edges), SEN 181.9/207.8 fJ (48 edges), STB 187.3/207.8 fJ (48 edges), TRIP 172.2/173.7 fJ (32 edges), SEL 599.4/619.8 fJ (48 edges), LD 52.1/64.9 fJ (15 edges), CLR 5.0/4.4 fJ (1 edges)) |
| RD_EPB | pvt | tt/27/1.20/res_typ | 4.72 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 73.34 pC; idle after done 3.657 uA x 11.45 us; second measurement: (a) sum of the per-block ammeters 4.720 pJ/bit (+0.00 % of the total), (b) input buffers measured 0.150 pJ/bit, counted 0.160 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 4.6/4.3 fJ (1 edges), SEN 181.9/207.8 fJ (48 edges), STB 187.3/207.8 fJ (48 edges), TRIP 172.2/173.7 fJ (32 edges), SEL 599.4/619.8 fJ (48 edges), LD 52.1/64.9 fJ (15 edges), CLR 5.0/4.4 fJ (1 edges)) |
| RD_EPB_NOBUF | - | tt/27/1.20/res_typ | 4.563 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | tt/27/1.20/res_typ | -0.01871 pJ/bit | - | info | reference: its VDD ammeter from pgood to done above its own idle current (3.65 uA) |
| RD_EPB_BIAS | - | tt/27/1.20/res_typ | 0.5012 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done above its own idle current (0.000178 uA) |
| RD_EPB_FS | - | tt/27/1.20/res_typ | 4.068 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done above its own idle current (0.00705 uA) |
| RD_EPB_LATCH | - | tt/27/1.20/res_typ | 0.01333 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done above its own idle current (0.000285 uA) |
| RD_EPB_BUF | - | tt/27/1.20/res_typ | 0.1563 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done above its own idle current (0.00321 uA) |
| RD_EPB_DRV | - | tt/27/1.20/res_typ | 0.2209 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) over the read above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these |
| SUB_IQ | typ | tt/27/1.20/res_typ | 3.657 uA | 0.5..5 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.646 uA; Vref 0.6269 V at pgood, 0.6276 V at end |
| SUB_IQ | pvt | tt/27/1.20/res_typ | 3.657 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.646 uA; Vref 0.6269 V at pgood, 0.6276 V at end |
| TOP_READ | pvt | ss/-40/1.08/res_bcs | pass  | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ss/-40/1.08/res_bcs | 11.45 us | <= 20 us | PASS | pgood to done (115 clocks of 100 ns) |
| RD_EPB | pvt | ss/-40/1.08/res_bcs | 4.237 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 80.66 pC; idle after done 4.302 uA x 11.45 us; second measurement: (a) sum of the per-block ammeters 4.237 pJ/bit (+0.00 % of the total), (b) input buffers measured 0.130 pJ/bit, counted 0.127 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 3.5/3.4 fJ (1 edges), SEN 157.9/162.1 fJ (48 edges), STB 173.0/162.1 fJ (48 edges), TRIP 149.9/138.3 fJ (32 edges), SEL 506.6/492.8 fJ (48 edges), LD 48.9/50.6 fJ (15 edges), CLR -1.2/3.5 fJ (1 edges)) |
| RD_EPB_NOBUF | - | ss/-40/1.08/res_bcs | 4.103 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | ss/-40/1.08/res_bcs | -0.01897 pJ/bit | - | info | reference: its VDD ammeter from pgood to done above its own idle current (4.3 uA) |
| RD_EPB_BIAS | - | ss/-40/1.08/res_bcs | 0.4702 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done above its own idle current (3.1e-05 uA) |
| RD_EPB_FS | - | ss/-40/1.08/res_bcs | 3.643 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done above its own idle current (0.00109 uA) |
| RD_EPB_LATCH | - | ss/-40/1.08/res_bcs | 0.008368 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done above its own idle current (9.16e-05 uA) |
| RD_EPB_BUF | - | ss/-40/1.08/res_bcs | 0.1344 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done above its own idle current (0.00029 uA) |
| RD_EPB_DRV | - | ss/-40/1.08/res_bcs | 0.1509 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) over the read above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these |
| SUB_IQ | pvt | ss/-40/1.08/res_bcs | 4.302 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 4.290 uA; Vref 0.6763 V at pgood, 0.6767 V at end |
| TOP_READ | pvt | ff/125/1.32/res_wcs | pass  | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ff/125/1.32/res_wcs | 11.43 us | <= 20 us | PASS | pgood to done (114 clocks of 100 ns) |
| RD_EPB | pvt | ff/125/1.32/res_wcs | 5.954 pJ/bit | <= 10 pJ/bit | PASS | the whole macro on VDD (input buffers included), pgood to done: 79.88 pC; idle after done 3.830 uA x 11.43 us; second measurement: (a) sum of the per-block ammeters 5.954 pJ/bit (+0.00 % of the total), (b) input buffers measured 0.213 pJ/bit, counted 0.198 pJ/bit (edges x energy per edge from the count deck; measured/counted by group: EN 5.7/4.7 fJ (1 edges), SEN 270.0/255.3 fJ (48 edges), STB 297.9/255.3 fJ (48 edges), TRIP 246.3/212.4 fJ (32 edges), SEL 799.2/768.9 fJ (48 edges), LD 77.5/79.2 fJ (15 edges), CLR 6.0/6.0 fJ (1 edges)) |
| RD_EPB_NOBUF | - | ff/125/1.32/res_wcs | 5.768 pJ/bit | - | info | the analog blocks alone (reference, bias, fuse sense, latch ammeters; the fuse mux has no supply pin), without the input buffers |
| RD_EPB_REF | - | ff/125/1.32/res_wcs | 0.00126 pJ/bit | - | info | reference: its VDD ammeter from pgood to done above its own idle current (2.98 uA) |
| RD_EPB_BIAS | - | ff/125/1.32/res_wcs | 0.4936 pJ/bit | - | info | bias distributor: its VDD ammeter from pgood to done above its own idle current (0.0316 uA) |
| RD_EPB_FS | - | ff/125/1.32/res_wcs | 5.272 pJ/bit | - | info | fuse sense (comparator, unit sources, replica, sample window): its VDD ammeter from pgood to done above its own idle current (0.371 uA) |
| RD_EPB_LATCH | - | ff/125/1.32/res_wcs | 0.001295 pJ/bit | - | info | shadow latch: its VDD ammeter from pgood to done above its own idle current (0.0649 uA) |
| RD_EPB_BUF | - | ff/125/1.32/res_wcs | 0.1861 pJ/bit | - | info | input buffers (22, each on its own ammeter inside; their input gates are charged by the output gates on VDRV): its VDD ammeter from pgood to done above its own idle current (0.386 uA) |
| RD_EPB_DRV | - | ff/125/1.32/res_wcs | 0.3916 pJ/bit | - | info | the sequencer's 22 output gates (sg13g2_buf_1 on VDRV) over the read above their idle current: beside RD_EPB, not in it; the fuse mux's switch gates are charged by the input buffers on VDD, not by these |
| SUB_IQ | pvt | ff/125/1.32/res_wcs | 3.83 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch + input buffers; before pgood 3.822 uA; Vref 0.5681 V at pgood, 0.5679 V at end |
| LAY_DRC | block | top | none errors | <= 0 errors | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| LAY_LVS | block | top | none  | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| SUB_IQ_OFF | typ | - | missing nA | <= 100 nA | not built (the reference and the bias have no power-down yet; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF typ (supply current after the read at resistor corner res_typ: reference and bias powered down, sequencer clock stopped, the latch holding the byte) |
| SUB_IQ_OFF | pvt | - | missing nA | <= 2000 nA | not built (as SUB_IQ_OFF typ; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF pvt (supply current after the read (reference and bias down, clock stopped, latch holding), any PVT point and resistor corner of the top bench) |
| PEX_TOP | pex | - | missing  | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP pex (top level re-simulated from its extracted netlist at tt/27/1.20 and the two extreme short-form points: TOP_READ met) |
| PEX_TOP | rdtime | - | missing us | <= 20 us | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP rdtime (top level re-simulated from its extracted netlist, same points: RD_TIME within its limit) |

## Read energy by block

Supply energy of one 8-bit read above idle, divided by 8 (pJ/bit), from the 0 V ammeter the top bench puts into each block's VDD pin (the fuse mux has no supply pin: its switch gates are charged by the input buffers, its fuse current by the fuse sense). RD_EPB is the whole VDD supply; reference + bias + fuse sense + latch + buffers add up to it within the second measurement's tolerance. The sequencer's output gates (standard cells on their own supply) are beside it, not in it.

| point | RD_EPB (total) | reference | bias | fuse sense | latch | input buffers | without buffers (RD_EPB_NOBUF) | sequencer's output gates (beside) |
|---|---|---|---|---|---|---|---|---|
| tt/27/1.20/res_typ | 4.72 | -0.01871 | 0.5012 | 4.068 | 0.01333 | 0.1563 | 4.563 | 0.2209 |
| ss/-40/1.08/res_bcs | 4.237 | -0.01897 | 0.4702 | 3.643 | 0.008368 | 0.1344 | 4.103 | 0.1509 |
| ff/125/1.32/res_wcs | 5.954 | 0.00126 | 0.4936 | 5.272 | 0.001295 | 0.1861 | 5.768 | 0.3916 |
