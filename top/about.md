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
