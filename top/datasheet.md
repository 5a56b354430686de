# Fuse read path, top level (top/): datasheet

`top.sch` (written by `top/gen_top_sch.tcl` from the block symbols) holds the reference (blocks/ref), the
bias distributor (blocks/bias), the fuse sense and its Kelvin fuse mux (blocks/fsense) and the 8-bit
shadow latch (blocks/latch). The fuses (tests/cases/fuse_models.spice) and the read sequencer
(blocks/seq/fuse_read_seq.v with the wrapper fuse_read_dig.v, Verilator through ngspice's d_cosim) are
bench elements. The bench (bench/top_benches.tcl, described in README.md) powers the subsystem up from
0 V, waits for power-good, reads the written pattern tests/cases/top_pattern.txt (A5 with bit 3 written
marginal) and checks the latched byte and the flags.

What it must meet: TOP_READ (correct byte and only the marginal bit flagged, every PVT point), RD_TIME
(power-good to all bits latched and flags valid <= 20 us), RD_EPB (<= 5 pJ/bit at tt/27/1.20, <= 10
anywhere; the supply energy of the read path including the macro's own buffers of its digital inputs:
the design has no such buffers yet, so the bench reports the analog top alone as the info figure
RD_EPB_NOBUF and RD_EPB is not judged), SUB_IQ (reference + bias
+ fuse sense + mux + latch idle after the read: 0.5..5 uA at tt/27/1.20, <= 10 uA anywhere).


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit ff9eb8b (records of 2026-12-17, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32 (each with its resistor corners).

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| SUB_IQ | typ | 3.653 uA | 3.653 uA | tt/27/1.20/res_typ | 0.5..5 uA | 3.77 (TT, 1.5 V) | PASS |
| SUB_IQ | pvt | 3.653 uA | 4.302 uA | ss/-40/1.08/res_bcs | <= 10 uA | 3.77 (TT, 1.5 V) | PASS |
| RD_EPB | typ | - | - | - | <= 5 pJ/bit | not given | not built (the specification counts the macro's own input buffers of its digital inputs, which the design does not have yet; the issue "The macro's own input buffers, and read energy per bit measured with them") |
| RD_EPB | pvt | - | - | - | <= 10 pJ/bit | not given | not built (as RD_EPB typ; the issue "The macro's own input buffers, and read energy per bit measured with them") |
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
| RD_EPB_NOBUF | - | tt/27/1.20/res_typ | 4.551 pJ/bit | - | info | analog top only, without the macro's input buffers (the spec's RD_EPB includes them: not built yet); top VDD, pgood to done: 72.17 pC; idle after done 3.653 uA x 11.45 us; the sequencer logic and the bench drivers of EN/SEN/STB/TRIP/SEL/LD/CLR are not on this supply; of it bias-on static 0.44 pJ/bit (0.259 uA above idle for 11.20 us), senses and loads 4.11 pJ/bit |
| SUB_IQ | typ | tt/27/1.20/res_typ | 3.653 uA | 0.5..5 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch; before pgood 3.643 uA; Vref 0.6269 V at pgood, 0.6275 V at end |
| SUB_IQ | pvt | tt/27/1.20/res_typ | 3.653 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch; before pgood 3.643 uA; Vref 0.6269 V at pgood, 0.6275 V at end |
| TOP_READ | pvt | ss/-40/1.08/res_bcs | pass  | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ss/-40/1.08/res_bcs | 11.45 us | <= 20 us | PASS | pgood to done (115 clocks of 100 ns) |
| RD_EPB_NOBUF | - | ss/-40/1.08/res_bcs | 4.106 pJ/bit | - | info | analog top only, without the macro's input buffers (the spec's RD_EPB includes them: not built yet); top VDD, pgood to done: 79.68 pC; idle after done 4.302 uA x 11.45 us; the sequencer logic and the bench drivers of EN/SEN/STB/TRIP/SEL/LD/CLR are not on this supply; of it bias-on static 0.44 pJ/bit (0.293 uA above idle for 11.20 us), senses and loads 3.66 pJ/bit |
| SUB_IQ | pvt | ss/-40/1.08/res_bcs | 4.302 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch; before pgood 4.290 uA; Vref 0.6763 V at pgood, 0.6767 V at end |
| TOP_READ | pvt | ff/125/1.32/res_wcs | pass  | pass | PASS | Q A5, marginal 08, any 1, done 1; pattern bibimbib (i/b/m, bit 7 first); reads ML/MH/N 7:111 6:000 5:111 4:000 3:100 2:111 1:000 0:111 |
| RD_TIME | pvt | ff/125/1.32/res_wcs | 11.43 us | <= 20 us | PASS | pgood to done (114 clocks of 100 ns) |
| RD_EPB_NOBUF | - | ff/125/1.32/res_wcs | 5.812 pJ/bit | - | info | analog top only, without the macro's input buffers (the spec's RD_EPB includes them: not built yet); top VDD, pgood to done: 74.60 pC; idle after done 3.444 uA x 11.43 us; the sequencer logic and the bench drivers of EN/SEN/STB/TRIP/SEL/LD/CLR are not on this supply; of it bias-on static 0.36 pJ/bit (0.197 uA above idle for 11.20 us), senses and loads 5.45 pJ/bit |
| SUB_IQ | pvt | ff/125/1.32/res_wcs | 3.444 uA | <= 10 uA | PASS | top VDD after done (bias EN=0): reference + bias + fuse sense + mux + latch; before pgood 3.441 uA; Vref 0.5681 V at pgood, 0.5679 V at end |
| LAY_DRC | block | top | none errors | <= 0 errors | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| LAY_LVS | block | top | none  | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no layout of top yet |
| RD_EPB | typ | - | missing pJ/bit | <= 5 pJ/bit | not built (the specification counts the macro's own input buffers of its digital inputs, which the design does not have yet; the issue "The macro's own input buffers, and read energy per bit measured with them") | no record: nothing in this run measured RD_EPB typ (read energy per bit above idle at resistor corner res_typ, including the macro's own input buffers of its digital inputs (real devices on VDD, driven with finite edges as a standard-cell gate would); the sequencer logic's draw is reported beside) |
| RD_EPB | pvt | - | missing pJ/bit | <= 10 pJ/bit | not built (as RD_EPB typ; the issue "The macro's own input buffers, and read energy per bit measured with them") | no record: nothing in this run measured RD_EPB pvt (read energy per bit above idle, including the macro's own input buffers, any PVT point and resistor corner of the top bench) |
| SUB_IQ_OFF | typ | - | missing nA | <= 100 nA | not built (the reference and the bias have no power-down yet; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF typ (supply current after the read at resistor corner res_typ: reference and bias powered down, sequencer clock stopped, the latch holding the byte) |
| SUB_IQ_OFF | pvt | - | missing nA | <= 2000 nA | not built (as SUB_IQ_OFF typ; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | no record: nothing in this run measured SUB_IQ_OFF pvt (supply current after the read (reference and bias down, clock stopped, latch holding), any PVT point and resistor corner of the top bench) |
| PEX_TOP | pex | - | missing  | pass | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP pex (top level re-simulated from its extracted netlist at tt/27/1.20 and the two extreme short-form points: TOP_READ met) |
| PEX_TOP | rdtime | - | missing us | <= 20 us | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | no record: nothing in this run measured PEX_TOP rdtime (top level re-simulated from its extracted netlist, same points: RD_TIME within its limit) |
