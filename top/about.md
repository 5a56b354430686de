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
