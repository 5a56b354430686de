# top — the fuse read path at the top level (issue 5)

`top.sch` instantiates the reference (`blocks/ref`), the bias distributor (`blocks/bias`), the fuse sense
and its Kelvin fuse mux (`blocks/fsense`), and the 8-bit shadow latch (`blocks/latch`). The comparator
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
  - `dac_bridge` for the outputs, at 0/1 V.
  - For outputs that drive the top, a behavioural source `V = v(vdd) * v(x)`, so a logic 1 is VDD,
    also while VDD ramps. CLR therefore follows VDD up.
  - `marginal[7:0]`, `marginal_any` and `done` stay 0/1 V nodes, which the bench samples at the end.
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
- `RD_EPB_NOBUF` (info, no spec row): (the integral of I(VDD) from pgood to done, minus the idle current
  after done times that time) x VDD / 8. Only the analog top is counted: the sequencer logic and the
  level shifters driving EN/SEN/STB/TRIP/SEL/LD/CLR are bench elements and draw nothing from VDD. The
  spec's `RD_EPB` includes the macro's own buffers of its digital inputs (real devices on VDD); the
  design has none yet, so `RD_EPB` is not emitted (it stays unmet until the buffers are built).
- `SUB_IQ`: I(VDD) after done, with bias EN = 0. It covers the reference, bias, fuse sense, mux and
  latch.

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
