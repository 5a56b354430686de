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

The checker's interface is `top::setup` and `top::run_all form ?only?`, the same as the other benches;
the test command's equivalence cases are `top::equiv_cases` and `top::equiv NAME RECS`.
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
  `build/top/dig`, as a job of the run's job queue (`flow::run_jobs`, like the decks). It is rebuilt
  only when a source is newer than the `.so`. Bridges:
  - `adc_bridge` for the inputs.
  - `dac_bridge` for the outputs: `marginal[7:0]`, `marginal_any` and `done` at
    0/1 V<!--in top/bench/tb_top.spice dac_1v--> (the bench samples them at the end); the 22 outputs
    that drive the macro at 0/VDD, into the sequencer's output gates.
  - The output gates: one kit standard cell `sg13g2_buf_1` per macro input (instantiated from the kit's
    SPICE library), on their own supply `VDRV` that ramps with VDD. They drive the macro's input pins
    with a standard cell's own edges at the load of the macro's input buffer (20..80 %, worst input,
    blocks/inbuf INBUF_SLEW: 60.3 ps<!--run INBUF_SLEW - tt/27/1.20--> at tt/27/1.20 to
    78.5 ps<!--run INBUF_SLEW - ff/125/1.32--> at ff/125/1.32), against the kit's Liberty 17..46 ps at
    1 fF and 65..161 ps at 23 fF for the bench's 0.2 ns<!--in top/bench/tb_top.spice dac_vdd--> edge
    into the cell (the Liberty's rows as read at commit bf95920, quoted in INBUF_SLEW's note). No
    behavioural source sits between the sequencer and the macro. Their supply energy is reported beside
    RD_EPB (`RD_EPB_DRV`), never in it; the sequencer's logic itself is a Verilator model and draws
    nothing.
- **One power-up and read per PVT point**, simulated in two phases (see "Step size and the two-phase
  transient" below):
  - VDD ramps 0 -> VDD in 1 us from the all-zero state.
  - `rst_n` is released at 0.5 us<!--in top/bench/top_benches.tcl t_rst-->.
  - `pgood` rises 35 us<!--in top/bench/top_benches.tcl pg_delay--> after VDD crosses 1.08 V. The
    reference has no enable, so pgood waits for its start-up (REF_TSTART). 35 us was set when its worst
    start-up over the full grid was 28.8 us at ss/-40/1.08, about 20 % margin (commit b218fb7); its
    slowest start-up over the short form is now 20.63 us<!--run REF_TSTART pvt ff/125/1.32/zero-->
    (ff/125/1.32, VDD switched on from the all-zero state).
  - The 10 MHz clock starts 1 us before pgood. Before pgood the sequencer is held in reset, so no
    digital output moves.
  - After done: 1.5 us<!--in top/bench/top_benches.tcl t_idle_wait--> of wait, then a
    2 us<!--in top/bench/top_benches.tcl t_idle--> idle window.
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
  - Every Q bit, and `OUT` at each of the 24 points where the sequencer samples it, is below
    0.2<!--in top/bench/top_benches.tcl vo--> VDD or above 0.8<!--in top/bench/top_benches.tcl vo-->
    VDD.
  - The note lists each bit's margin-low/margin-high/normal reads.
- `RD_TIME`: time from pgood to done.
- `RD_EPB`: (the integral of I(VDD) from pgood to done, minus the idle current after done times that
  time) x VDD / 8: the whole macro on VDD, its input buffers included. Its second measurement (the figure
  becomes `fail` when it disagrees, with both measurements in the note):
  - (a) the same integral over the 0 V ammeters the bench puts into the VDD pin of each block (reference,
    bias, fuse sense, latch, input buffers; the fuse mux has no supply pin), summed: within 1 % of the
    total. This is the same supply split by ammeters: it shows a load on VDD outside the blocks' ammeters
    (the energy by block then accounts for the whole supply), not a second physical measurement.
  - (b) the independent one: the input buffers' switching energy against a count from another deck.
    Each buffer's ammeter over the read above idle, less its static current while its input is high
    (measured in place over the second half of the input's first high phase after pgood) times the time
    the input is high, against the rising and falling edges of its input during the read (counted in
    this deck) times the energy per edge of that buffer as drawn (the input buffers' count deck,
    blocks/inbuf/bench, at the same MOS/T/VDD point: the cell at the `m` of its instance in inbuf.sch,
    rated load, its static current over each window taken off). Per input group (EN, SEN, STB, TRIP,
    SEL, LD, CLR) within 40 % (`xchk_buf`, set at commit 56fd218;
    + 5 fJ<!--in top/bench/top_benches.tcl xchk_floor-->, about one edge of one buffer: the groups with
    one edge per read, EN and CLR, are held to about one edge; in place the CLR buffer's ammeter also
    returns charge while the latch it clears is written) of the count. A buffer drawn at another size,
    or one whose supply is not VDD, fails it: tests/cases/inbuf_x4.fault and inbuf_supply_out.fault.
- `RD_EPB_NOBUF` (info): the same for the analog blocks alone (reference, bias, fuse sense and latch
  ammeters), by the same integral as RD_EPB. `RD_EPB_REF`, `_BIAS`, `_FS`, `_LATCH`, `_BUF` (info): the
  energy by block, each ammeter's charge from pgood to done above its own idle current. `RD_EPB_DRV`
  (info): the sequencer's output gates on VDRV. These six take the charge from an integrator the deck
  puts on each ammeter (a current-controlled current source into 1 nF), so the simulator integrates
  each current with its own time steps; their notes also give the `meas integ` figure RD_EPB uses. See
  "Energy by block" below for the reason. RD_EPB's note gives the whole supply's charge by the same kind
  of integrator beside the judged figure.
- `SUB_IQ`: I(VDD) after done, with bias EN = 0. It covers the reference, bias, fuse sense, mux, latch
  and input buffers.

## Step size and the two-phase transient

Each point is two transients (`top::deck`, `top::run_points`), each with one model-evaluation thread
(`set num_threads=1`, written into the run folder's .spiceinit by flow/common.tcl):

- **Phase 1**, `<deck>_p1`: from the all-zero state to the hand-off at a
  20 ns<!--in top/bench/top_benches.tcl tmax1--> maximum step (`top::tmax1`). Before pgood nothing
  switches: VDD ramps in 1 us, the sequencer is held in reset and its clock has not started; the analog
  top only settles, the slowest part being the reference's start-up
  (20.63 us<!--run REF_TSTART pvt ff/125/1.32/zero--> at worst over the short form). When the step was
  chosen (commit 781cad1) it was set against a worst start-up of 28.8 us, 1400 times 20 ns, and 20 ns
  gives the 1 us ramp 50 steps besides its breakpoints. The first choice, 100 ns, stopped the main job
  at ff/-40/1.08/res_bcs ("Timestep too small" at 0.25 us, during the supply ramp; full form of
  d287a56); 20 ns ran phase 1 at all 135 points of the full form (working tree of 2026-12-18, commit
  781cad1, about 10 CPU-s a point). Its last point is written by ngspice `wrnodev` (".ic v(node) =
  value" lines, 6 significant digits) to `handoff.ic` in its run folder; the bench reads it back,
  checks the time it was recorded at, and leaves out internal device nodes.
- **The hand-off** (`top::handoff`): `t_settle` (0.5 us<!--in top/bench/top_benches.tcl t_settle-->)
  before the earlier of the clock's start and the 2 us<!--in top/bench/top_benches.tcl t_pre--> window
  of the supply current before pgood (`t_pre`), from `top::times`. That is 2.5 us before pgood at every
  supply (33.4 us at 1.20 V, as the hand-off of commit 21a34d3 put it).
- **Phase 2**, `<deck>`: from the hand-off to the end at the bench's
  2 ns<!--in top/bench/top_benches.tcl tmax--> step (`top::tmax`), with an `.ic` (no `uic`) on every
  node of phase 1's file except those a source sets (supplies, trim ties, the bench sources, the
  bridges' outputs, the ammeters' nodes). Its time axis starts at the hand-off; VDD is DC. The
  sequencer model starts fresh and gets the inputs the model of one transient sees before its first
  clock edge: chip reset low for 0.5 us<!--in top/bench/top_benches.tcl t_rst-->, then high, pgood low,
  clock low (the latch clear follows pgood all along, so the analog top does not see the reset). Where
  the clock starts, the bench holds the 22 macro inputs, the flags and done against phase 1's values at
  the hand-off (within 0.1 V<!--in top/bench/top_benches.tcl ic-->, else the run stops).

The bench runs all phase 1 decks (with the input buffers' count decks) in one `flow::run_parallel` call
and the phase 2 decks in a second, both in the run group `top`. One transient from 0 V, the method
before, is kept only for the equivalence cases (`top::deck ... single`, `top::equiv`).

### Study: two-phase against one transient (short form)

Runs on cores 4 and 5, two ngspice runs at a time, CPU seconds (user + system of each ngspice run);
figures of the working tree of 2026-12-18 on commit 338c20b, committed as 21a34d3, one transient against
the two-phase one (the input buffers' count decks, about 2.3 CPU-s each, are the same in both):

| point | method | CPU-s | TOP_READ | RD_TIME (us) | RD_EPB (pJ/bit) | SUB_IQ (uA) | Vref at pgood |
|---|---|---|---|---|---|---|---|
| tt/27/1.20/res_typ | one transient | 187.9 | pass | 11.4522 | 4.719596 | 3.65654 | 0.6269 V |
| | two-phase | 3.6 + 127.3 = 130.9 | pass | 11.4522 | 4.717196 (-0.05 %) | 3.65654 | 0.6269 V |
| ss/-40/1.08/res_bcs | one transient | 196.6 (*) | pass | 11.4522 | 4.238257 | 4.3023 | 0.6763 V |
| | two-phase | 4.7 + 125.6 = 130.2 | pass | 11.4522 | 4.225621 (-0.298 %) | 4.3023 | 0.6763 V |
| ff/125/1.32/res_wcs | one transient | 196.6 (*) | pass | 11.43402 | 5.954196 | 3.83005 | 0.5681 V |
| | two-phase | 3.4 + 120.5 = 123.8 | pass | 11.4341 | 5.954277 (+0.001 %) | 3.83005 | 0.5682 V |

(*) with three ngspice runs on the two cores part of the time; the first run of the one-transient short
form (commit 338c20b as it is, same cores) took 190.3, 189.5 and 224.1 CPU-s at tt, ss and ff, the last
also shared. The two-phase runs had a core each. So the two-phase short form of commit 21a34d3 cost
about 1.45 to 1.6 times less: its phase 1 took 3.4..4.7 CPU-s for 33 us at the 100 ns step it had then
(about 10 CPU-s at 20 ns since commit 781cad1), where the same span at 2 ns took about 60. Through the
checker (`flow/check.tcl -form short -only` the top's IDs, its job queue, 2 jobs) the whole short form
of commit ef15bb4 took 380 CPU-s in 288 s, the sequencer's build (7.4 CPU-s) included, and passed its
14 judged records.

In these runs of commit 21a34d3, RD_TIME agrees to 7 digits (the same 115 and 114 clocks), and RD_EPB's
second measurement agreed in every run ((a) within 0.00 %, (b) every group within its limit). RD_EPB
moved by -0.05 %, -0.298 % and +0.001 % in those runs of commit 21a34d3: inside the 0.3 % asked of it,
by little at ss. That is the size of RD_EPB's own numerical noise, not a different start: RD_EPB
integrates I(VDD) as a trapezoidal sum over the saved points (`meas integ`), and ngspice takes a
backward-Euler step after each breakpoint (every clock and bridge edge), whose trapezoidal sum is not
the charge the step moved (see "Energy by block"). With phase 2 alone changed (runs of commit 21a34d3),
the same tt point read 4.7130, 4.7202 and 4.7095 pJ/bit at 2, 1 and 0.5 ns, 4.7035 with reltol 1e-4,
and 4.7172 once the five integrators below were added to the deck (which changes the steps); at ss the
two-phase deck before the integrators gave 4.221 (-0.38 % against 4.237, the first one-transient run).
In those runs of commit 21a34d3 the whole supply's charge integrated by the simulator's own steps
(RD_EPB's note) agreed between the methods to 0.05 % (tt 4.7104 / 4.7126, ss 4.2259 / 4.2246, ff
5.9539 / 5.9533 pJ/bit, one transient / two-phase).

The planted faults still failed RD_EPB at tt/27/1.20 with the two-phase bench (the checker with
`-fault ... -only RD_EPB -corners tt`, working tree of 2026-12-18, commit 21a34d3): inbuf_x4.fault by
the STB group, 715.8 fJ measured against 207.8 fJ counted; inbuf_supply_out.fault by the same group,
0.0 fJ against 207.8 fJ, with the buffer off VDD named. The test command's run of commit f2898b8 fails
them by the same group: 607.6 fJ and 0.0 fJ measured against 207.8 fJ counted.

The equivalence cases (`top::equiv_cases`) run at tt/27/1.20/res_typ: one transient from 0 V (about
190 CPU-s, in every test command) and phase 2 at 1 ns (phase 1 and about 165 CPU-s; the
`top_step_epb_*` cases, marked `where main`, run in the main job, which writes them to
reports/main_cases.md, not in every test), the new figures taken from the records of the same run. A
stand-alone run of all ten (recs empty, working tree of 2026-12-18, commit 21a34d3) gave these figures,
each inside the tolerance the code now gives it (old / new): TOP_READ pass / pass; RD_TIME 11.4522 /
11.4522 us; RD_EPB 4.719596 / 4.717196 pJ/bit; SUB_IQ 3.65654 / 3.65654 uA; and at 1 ns / 2 ns REF
-0.018261 / -0.018725, BIAS 0.501216 / 0.501209, FS 4.063188 / 4.061988, LATCH 0.0099523 / 0.0099488,
BUF 0.159490 / 0.158158, DRV 0.193517 / 0.193660 pJ/bit.

### Energy by block

In the step study of commit 21a34d3, RD_EPB_REF, _BIAS, _FS, _LATCH, _BUF and _DRV were not converged
at 2 ns: by the trapezoidal sum of the saved points (`meas integ`, RD_EPB's way) the small ones moved
by tens of percent with the step. The cause is the backward-Euler step ngspice takes after each
breakpoint: the clock and the bridges put one at every edge, exactly where the blocks switch, and over
such a step the trapezoidal sum of the current is not the charge the step moved. The share of each
edge's charge that is lost or gained depends on where the steps fall. Ending the window 1 ns before
done (outside the last edge) changed nothing in the 4th digit, so it is not the window's end. The bench
now puts an integrator on each block's ammeter and on the output gates' supply (a current-controlled
current source into 1 nF, from 0 V: `top::cint`), which the simulator integrates with the circuit's own
steps; the figure is its charge from pgood to done, above the block's idle current, as before. At
tt/27/1.20/res_typ, phase 2 from one hand-off at each step, and one transient from 0 V (pJ/bit; working
tree of 2026-12-18, commits 21a34d3 and ef15bb4):

| method and step | REF | BIAS | FS | LATCH | BUF | DRV |
|---|---|---|---|---|---|---|
| two-phase, integrator, 2 ns (the bench) | -0.018725 | 0.501209 | 4.061988 | 0.0099488 | 0.158158 | 0.193660 |
| two-phase, integrator, 1 ns | -0.018261 | 0.501216 | 4.063188 | 0.0099523 | 0.159490 | 0.193517 |
| two-phase, integrator, 0.5 ns | -0.018484 | 0.501203 | 4.061613 | 0.0099473 | 0.159583 | 0.193268 |
| one transient, integrator, 2 ns | -0.018725 | 0.501206 | 4.060368 | 0.0099734 | 0.157573 | 0.195838 |
| one transient, integrator, 1 ns | -0.018261 | 0.501216 | 4.063923 | 0.0099347 | 0.160033 | 0.193693 |
| two-phase, meas integ, 2 ns | -0.018725 | 0.501179 | 4.068213 | 0.0085138 | 0.153838 | 0.205885 |
| two-phase, meas integ, 1 ns | -0.018276 | 0.501171 | 4.068258 | 0.0133202 | 0.155719 | 0.193174 |
| two-phase, meas integ, 0.5 ns | -0.018514 | 0.501215 | 4.058868 | 0.0093506 | 0.158554 | 0.176728 |
| two-phase, meas integ, 2 ns, reltol 1e-4 | -0.018808 | 0.501174 | 4.054848 | 0.0098572 | 0.156415 | 0.187580 |

In these runs of commits 21a34d3 and ef15bb4, with the integrator the largest move from 2 ns to a finer
step, in either method, is 0.00046 pJ/bit for the reference (a difference of two terms of 6.27 pJ/bit:
7e-5 of them), 0.003 % for the bias, 0.09 % for the fuse sense, 0.4 % for the latch, 1.6 % for the
buffers and 1.1 % for the output gates; by `meas integ` the latch moved 56 %, the output gates 14 %,
the buffers 3 %. So the energy by block of commit ef15bb4 is converged at 2 ns to these figures, not
better: the buffers and the output gates keep 1..2 % of step sensitivity (the one transient at 2 ns
read the output gates 1.1 % above its own 1 ns run and the two-phase runs, which agree to 0.2 %). The
equivalence cases `top_step_epb_*` (`top::equiv_cases`, run by the main job: reports/main_cases.md)
rerun phase 2 at 1 ns and hold each figure within 2.5 to 5 times these moves (tolerances set at commit
ef15bb4). Between the one-transient run and the two-phase run of commit 21a34d3 (both at 2 ns) the
integrator figures agree to 0.5 % or better at the three points, but for the output gates at tt
(0.19584 / 0.19366, -1.1 %) and ss (0.15771 / 0.15649, -0.8 %) and the reference at ff (0.001293 /
0.001269 pJ/bit): the same step sensitivity. RD_EPB and its second measurement keep `meas integ`; the
per-block ammeters' sum (a) is still taken by it, from the same window as the total.

### Earlier step studies

A first study at tt/27/1.20 against a 1 ns step (commit b218fb7) found 2, 5, 10 and 20 ns identical in
decisions and flags and within 0.5 pC in charge, and 10 ns was used. The full grid then showed that
10 ns was not safe (commit 8e484d7): at 10 of 45 points (tt/-40/1.08, tt/27/1.32, ss/-40/1.32,
ss/27/1.32, ff/-40/1.32, ff/27/1.08, sf/-40/1.08, sf/-40/1.20, fs/-40/1.08, fs/-40/1.20) the comparator
reads were right but the latch held wrong bits; rerun with 2 ns, tt/-40/1.08 latches A5. A single
corner is not a step study.

## Netlisting

`latch.sch` places its bit cell as `latch_bit.sym`, and xschem resolves that name only from
`blocks/latch`. So `top::netlist` works like `flow::netlist`, with three differences:
- every `blocks/*` folder is added to `XSCHEM_LIBRARY_PATH` (`--tcl`);
- the continuation lines (`*+`) of the long `.subckt` header are uncommented;
- a netlist with a `... IS MISSING` symbol is refused.

Planted faults apply the same way as in `flow::netlist`.
