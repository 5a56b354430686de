# blocks/seq — fuse read sequencer (`fuse_read_seq`)

Synchronous digital sequencer for the 8-bit fuse read path. It waits for
power-good, turns on reference and bias, and lets them settle. Then it reads
each of the 8 fuses at three comparator trip levels: margin-low, then
margin-high, then **normal last**. It loads the normal result into the
transistor-level shadow latch and flags any bit whose three reads disagree.

It is Verilog-2005 and builds in Icarus 13 (`-g2012`). `verilator --lint-only
-Wall` passes with no warnings and no `lint_off` lines. The design does not
rely on X values. Every output except `marginal_any` comes straight from a
flop, so no output can glitch.

## Parameters
| name | default | meaning |
|---|---|---|
| `SETTLE_CYC` | 8 | clock cycles with ref/bias on before the first sense (>=1) |
| `SENSE_CYC`  | 2 | clock cycles of `sense_en` before each `comp_strobe` (>=1) |

## Ports (declaration order)
| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | clock |
| `rst_n` | in | 1 | async active-low reset |
| `pgood` | in | 1 | power good (async; 2-flop synchroniser inside) |
| `comp_out` | in | 1 | comparator result, 1 = fuse reads BLOWN (R > trip) |
| `ref_en` | out | 1 | reference enable |
| `bias_en` | out | 1 | bias distributor enable (drops after done) |
| `fuse_sel` | out | 3 | fuse connected to the comparator |
| `trip_sel` | out | 2 | 00 normal, 01 margin-low, 10 margin-high (11 never driven) |
| `sense_en` | out | 1 | comparator precharge/enable |
| `comp_strobe` | out | 1 | one-cycle clock for the latch-type comparator |
| `latch_ld` | out | 8 | one-hot shadow-latch load strobe, one cycle per bit |
| `marginal` | out | 8 | per-bit flag: the margin-low, margin-high and normal reads did not all agree |
| `marginal_any` | out | 1 | `|marginal` (combinational; only final once `done`=1) |
| `done` | out | 1 | read complete |

## Timing (one bit)
```
cycle:       1..SENSE_CYC   +1        +2
sense_en     1 ...          1         0
comp_strobe  0 ...          1         0      <- comparator latches at the end of this cycle
(sample)                              comp_out sampled at the end of this cycle
```
This repeats for margin-low (`trip_sel`=01), margin-high (10) and normal
(00), so each level takes `SENSE_CYC+2` cycles. After the normal level comes
one **LATCH** cycle. In that cycle `latch_ld[bit]`=1, `trip_sel`=00 and
`sense_en`=0, and `comp_out` still holds the normal result of
`fuse[bit]`. So the latch's D input (comp_out) carries exactly the normal read
result. This is why the normal read is done last; no second read is needed.
`fuse_sel` and `trip_sel` change in the same cycle that `sense_en` rises. The
`SENSE_CYC` cycles give the mux time to settle.

* Cycles per bit = 3·(SENSE_CYC+2) + 1 = **13** at the default values.
* Total, counted from the first clock edge that sees `pgood`=1 to `done`=1:
  2 (synchroniser) + 1 (enable ref/bias) + SETTLE_CYC + 8·13 = **115 cycles** at the default values
  (the bench checks this, and also checks 182 cycles for SETTLE=3, SENSE=5).
* At the 10 MHz clock that is 115 periods of 100 ns from pgood. The top-level bench measures
  **11.45 us<!--run RD_TIME pvt tt/27/1.20/res_typ-->** from the `pgood` pin to `done` at tt/27/1.20
  (RD_TIME in the top's datasheet). The 8-bit read itself is 8·13 = 104 cycles, and bias is on for
  112 cycles.

## After done / pgood loss
* `done`=1 and `bias_en`=0, so the sense path draws only idle current.
  **`ref_en` stays 1** on purpose. The reference is the slow-settling, shared
  block, and keeping it on lets a later re-read start without a full settle.
  To turn it off as well, clear `ref_en` in the LATCH→DONE step.
  The sequencer then stays in DONE until `pgood` drops or `rst_n` is asserted.
* If the synchronised `pgood` goes low at any time, every output and every flag
  is cleared on the next edge (3 clock edges after the pin falls). When `pgood`
  returns, the whole sequence runs again from the start.

## Running
```
tclsh blocks/seq/run_tb.tcl                          # builds into build/seq, exit 0 = pass
verilator --lint-only -Wall blocks/seq/fuse_read_seq.v
cd build/seq && ngspice -- vlnggen $PWD/../../blocks/seq/fuse_read_seq.v   # -> fuse_read_seq.so for d_cosim
```
The bench (`tb_fuse_read_seq.v`) models the fuses as resistances. The trip
thresholds are margin-low 500, normal 1000 and margin-high 2000, and a fuse
reads 1 when R > threshold. Marginal fuses (R=800 or R=1500) therefore read
1 at margin-low and 0 at margin-high, with either value at normal. While
`sense_en` is high the comparator model outputs garbage, so sampling at the
wrong moment is caught.

The bench runs these cases: A5 with one marginal bit, 00, FF, 5A (no marginal
bits), 3C with two marginal bits (one of each kind), and `pgood` dropping
during bit 3 followed by a full restart. It also runs a second DUT with
non-default parameters.

For every case it checks the latched byte (modelled from `latch_ld` and
`comp_out`), the flags, `marginal_any`, `done`, `bias_en`/`ref_en` after done,
and the exact cycle count. A protocol monitor also checks that `latch_ld` is
one-hot, that the latch D input is the normal read, that every strobe happens
while `sense_en` is high, the sense width and settle time, and that each bit is
read exactly once at each level. The bench prints a single line
`N passed, N failed`.
