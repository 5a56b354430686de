# top — the fuse read path at the top level

`top.sch` instantiates the reference (`blocks/ref`), the bias distributor (`blocks/bias`), the fuse sense
and its Kelvin fuse mux (`blocks/fsense`), the 8-bit shadow latch (`blocks/latch`) and the buffers of the
22 digital inputs (`blocks/inbuf`: every digital input pin X reaches its block as X_BUF). The comparator
output `OUT` goes to the sequencer (`comp_out`) and to the latch `D` input. The sequencer loads the normal
read last, so the latch takes `D` straight from `OUT`. The fuses and the digital sequencer are not in the
schematic; the bench supplies them.

`top.sch` is written by `tclsh top/gen_top_sch.tcl` from the block symbols: a short wire and a net label
on every pin. Run it again if a block symbol's pins move. Otherwise xschem exits 10 on the unconnected pin.

## The bench

    tclsh top/bench/top_benches.tcl short          # tt/27/1.20, ss/-40/1.08, ff/125/1.32
    tclsh top/bench/top_benches.tcl full           # 5 corners x 3 T x 3 VDD
    tclsh top/bench/top_benches.tcl short TOP_READ # only some IDs

The checker's interface is `top::setup` and `top::run_all form ?only?`, the same as the other benches.
Environment settings:
- `FLOW_JOBS`: number of ngspice runs at a time (default: one per core).
- `TOP_PATTERN`: use a different pattern file.
- `FLOW_BUILD`: use a different build folder.

- **Written pattern**: `tests/cases/top_pattern.txt`, one line per fuse: `F<i> intact|blown|marginal`.
  The fuse models are in `tests/cases/fuse_models.spice`. Each fuse goes from `F<i>` to VSS, with 50 fF
  of pad and wiring capacitance.
- **Sequencer**: `blocks/seq/fuse_read_dig.v` wraps `fuse_read_seq` without changing it. It adds two
  things: a one-hot mux select `sel[7:0]`, decoded from `fuse_sel` and gated by `sense_en`, and the
  latch clear `clr = !rst_n | !pgood`. Verilator builds it for d_cosim (`ngspice -- vlnggen`) under
  `build/top/dig`. It is rebuilt only when a source is newer than the `.so`. Bridges:
  - `adc_bridge` for the inputs.
  - `dac_bridge` for the outputs: `marginal[7:0]`, `marginal_any` and `done` at 0/1 V (the bench samples
    them at the end); the 22 outputs that drive the macro at 0/VDD, into the sequencer's output gates.
  - The output gates: one kit standard cell `sg13g2_buf_1` per macro input (instantiated from the kit's
    SPICE library), on their own supply `VDRV` that ramps with VDD. They drive the macro's input pins with
    a standard cell's own edges at the load of the macro's input buffer (60..80 ps, 20..80 %, worst input,
    blocks/inbuf INBUF_SLEW, against the kit's Liberty 17..46 ps at 1 fF and 65..161 ps at 23 fF for the
    bench's 0.2 ns edge into the cell). No behavioural source sits between the
    sequencer and the macro. Their supply energy is reported beside RD_EPB (`RD_EPB_DRV`), never in it; the
    sequencer's logic itself is a Verilator model and draws nothing.
- **One transient per PVT point**:
  - VDD ramps 0 -> VDD in 1 us from the all-zero state.
  - `rst_n` is released at 0.5 us.
  - `pgood` rises 35 us after VDD crosses 1.08 V. The reference has no enable, and its worst start-up
    (REF_TSTART) is 28.8 us at ss/-40/1.08; 35 us gives about 20 % margin.
  - The 10 MHz clock starts 1 us before pgood. Before pgood the sequencer is held in reset, so no
    digital output moves.
  - After done: 1.5 us of wait, then a 2 us idle window.
- **Resistor corner**: part of every condition, `corner/temp/VDD/res_<r>` (`top::conditions`). The full
  form runs every resistor corner (`res_typ`, `res_bcs`, `res_wcs`) at each of the 45 MOS/T/VDD points
  (135 transients). The short form pairs tt/27/1.20 with `res_typ`, ss/-40/1.08 with `res_bcs` and
  ff/125/1.32 with `res_wcs`, as the fuse-sense short form does; the reason is `top::res_reason` (the
  read trip follows the replica's sheet resistance, so each extreme takes the resistor corner that
  pushes the trip the same way).

Records:
- `TOP_READ`: pass when all of these hold:
  - The latched byte equals the pattern's normal reads. The marginal bit's value is not judged.
  - The marginal flags are set on exactly the marginal bits.
  - `marginal_any` and `done` are set.
  - Every Q bit, and `OUT` at each of the 24 points where the sequencer samples it, is beyond 20/80 %
    of VDD.
  - The note lists each bit's margin-low/margin-high/normal reads.
- `RD_TIME`: time from pgood to done.
- `RD_EPB`: (the integral of I(VDD) from pgood to done, minus the idle current after done times that
  time) x VDD / 8: the whole macro on VDD, its input buffers included. Its second measurement (the figure
  becomes `fail` when it disagrees, with both measurements in the note):
  - (a) the same integral over the 0 V ammeters the bench puts into the VDD pin of each block (reference,
    bias, fuse sense, latch, input buffers; the fuse mux has no supply pin), summed: within 1 % of the
    total. This is the same supply split by ammeters: it shows a load on VDD outside the blocks' ammeters
    (the energy by block then accounts for the whole supply), not a second physical measurement.
  - (b) the independent one: the input buffers' switching energy against a count from another deck. Each
    buffer's ammeter over the read above idle, less its static current while its input is high (measured
    in place over the second half of the input's first high phase after pgood) times the time the input
    is high, against the rising and falling edges of its input during the read (counted in this deck)
    times the energy per edge of that buffer as drawn (the input buffers' count deck, blocks/inbuf/bench,
    at the same MOS/T/VDD point: the cell at the `m` of its instance in inbuf.sch, rated load, its static
    current over each window taken off). Per input group (EN, SEN, STB, TRIP, SEL, LD, CLR) within 40 %
    (+ 5 fJ, about one edge of one buffer: the groups with one edge per read, EN and CLR, are held to
    about one edge; in place the CLR buffer's ammeter also returns charge while the latch it clears is
    written) of the count. A buffer
    drawn at another size, or one whose supply is not VDD, fails it: tests/cases/inbuf_x4.fault and
    inbuf_supply_out.fault.
- `RD_EPB_NOBUF` (info): the same for the analog blocks alone (reference, bias, fuse sense and latch
  ammeters). `RD_EPB_REF`, `_BIAS`, `_FS`, `_LATCH`, `_BUF` (info): the energy by block, each ammeter's
  integral above its own idle current. `RD_EPB_DRV` (info): the sequencer's output gates on VDRV.
- `SUB_IQ`: I(VDD) after done, with bias EN = 0. It covers the reference, bias, fuse sense, mux, latch
  and input buffers.

## Step size

The maximum step is 2 ns for the whole transient; ngspice's adaptive step shortens it at the clock,
strobe and comparator edges. Each run uses one model-evaluation thread (`set num_threads=1`, written
into the run folder's .spiceinit by flow/common.tcl).

A first study at tt/27/1.20 against a 1 ns step found 2, 5, 10 and 20 ns identical in decisions and
flags and within 0.5 pC in charge, and 10 ns was used. The full grid then showed that 10 ns was not
safe: at 10 of 45 points (tt/-40/1.08, tt/27/1.32, ss/-40/1.32, ss/27/1.32, ff/-40/1.32, ff/27/1.08,
sf/-40/1.08, sf/-40/1.20, fs/-40/1.08, fs/-40/1.20) the comparator reads were right but the latch held
wrong bits; rerun with 2 ns, tt/-40/1.08 latches A5. A single corner is not a step study.

## Netlisting

`latch.sch` places its bit cell as `latch_bit.sym`, and xschem resolves that name only from
`blocks/latch`. So `top::netlist` works like `flow::netlist`, with three differences:
- every `blocks/*` folder is added to `XSCHEM_LIBRARY_PATH` (`--tcl`);
- the continuation lines (`*+`) of the long `.subckt` header are uncommented;
- a netlist with a `... IS MISSING` symbol is refused.

Planted faults apply the same way as in `flow::netlist`.
