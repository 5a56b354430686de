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
