# Read sequencer (blocks/seq): datasheet

`fuse_read_seq.v` (with the wrapper `fuse_read_dig.v`, which adds the one-hot mux select and the latch
clear) is the synchronous sequencer of the read: it waits for power-good, turns on the reference and
the bias, lets them settle, reads each fuse at margin-low, margin-high and normal, loads the normal
result into the shadow latch and flags a bit whose three reads disagree. README.md gives its ports,
parameters and timing. Its Icarus bench (`run_tb.tcl`, `tb_fuse_read_seq.v`) runs in the test command;
the top-level bench runs it through ngspice's d_cosim (Verilator).

What it must meet: SEQ_STA, once it is synthesized onto the kit's standard cells: setup and hold slack
>= 0 at the kit's Liberty corners (slow 1.08 V 125 C, typ 1.20 V 25 C, fast 1.32 V -40 C) against the
SDC the specification gives it (clock 100 ns, uncertainty 1 ns setup / 0.1 ns hold, I/O delays 10 ns,
input transition 1 ns, derate 1.05<!--in ../shared/spec/fuse_reader_spec.md derate--> late /
0.95<!--in ../shared/spec/fuse_reader_spec.md derate--> early). Not done yet: the sequencer is not
synthesized, so SEQ_STA reads "not built" below.


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): the kit's Liberty corners once the sequencer is synthesized.

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| SEQ_STA | setup | - | - | - | >= 0 ns | not given | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") |
| SEQ_STA | hold | - | - | - | >= 0 ns | not given | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| SEQ_STA | setup | - | missing ns | >= 0 ns | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") | no record: nothing in this run measured SEQ_STA setup (read sequencer on the kit's standard cells, static timing against its SDC (clk 100 ns, uncertainty 1 ns setup, I/O delays 10 ns, input transition 1 ns, derate 1.05 late / 0.95 early): worst setup slack at each Liberty corner (slow 1.08 V 125 C, typ 1.20 V 25 C, fast 1.32 V -40 C)) |
| SEQ_STA | hold | - | missing ns | >= 0 ns | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") | no record: nothing in this run measured SEQ_STA hold (read sequencer on the kit's standard cells, the same SDC (uncertainty 0.1 ns hold): worst hold slack at each Liberty corner) |
