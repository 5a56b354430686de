# Shadow latch (blocks/latch): datasheet

Transistor-level static latch that keeps the normal-level fuse read results for the chip's life.
Bit `i` loads the comparator output `D` while the one-hot sequencer strobe `LDi` is high
(`latch_ld[i]` of `fuse_read_seq`: one 10 MHz clock, D stable during it). It holds the bit while
`LDi` is low and VDD stays up. `CLR` (active high) clears all eight bits to 0. Outputs `Q7..Q0`.

* `latch.sch` / `latch.sym`: eight `latch_bit` cells as one vector instance `XB[7:0]`.
* `latch_bit.sch` / `latch_bit.sym`: the bit cell, 14 sg13_lv transistors, drawn here.
  Kit standard cells are not used.
* `bench/latch_benches.tcl`: namespace `latch` (`setup`, `run_all {form only}`), with
  `bench/tb_latch.spice` as the deck template. `bench/run_latch.tcl` is the stand-alone driver.

## Pins (subcircuit order)
```
VDD VSS D LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 CLR Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
```
These are 20 separate scalar pins, MSB first, with no xschem bus pins. xschem netlists
`LD[7:0]` as `LD[7],LD[6],...`, and ngspice cannot probe a node named `x[7]` in `.control`.
Connect the sequencer's `latch_ld[i]` to `LDi` and `comp_out` to `D`.

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08..1.32 V |
| D | in | data, the comparator result (1 = blown); must be stable while any LDi is high |
| LDi | in | load strobe of bit i, active high, one-hot |
| CLR | in | **active-high clear**: all Q = 0 while CLR = 1. Drive it from the chip power-on-clear. It must be high while VDD ramps and must drop before the first LD. Do not assert it together with an LD. |
| Qi | out | stored bit i, full-swing CMOS, ~10 fF load assumed |

## Bit cell
```
LD=1: D --T1--> s --I1--> sb --IO--> Q          (T2 open)
LD=0: s --I1--> sb --NOR(sb,CLR)--> fb --T2--> s  (T1 open; static loop)
CLR=1: fb = 0 -> s = 0 -> Q = 0
```
T1 and T2 are transmission gates. A local inverter makes `ldb`. The clear goes in through the
feedback NOR, so it adds no contention path. All NMOS are 0.15u/0.13u and all PMOS are 0.15u/0.3u.
At 125 C a minimum-length lv NMOS leaks less than a longer one, because of the reverse
short-channel VTH effect, and a longer PMOS leaks less (single 0.15u devices of the kit at
ff/125/1.32, compared when the cell was sized; the cell's idle current at each point is LATCH_IDD
below). Speed is not a concern with a 100 ns strobe.

## Bench (one ngspice transient per PVT point)
1. VDD ramps 0 -> VDD in 1 us, with CLR following VDD up to
   2 us<!--in blocks/latch/bench/latch_benches.tcl t_clr_off-->. Read Q at
   2.5 us<!--in blocks/latch/bench/latch_benches.tcl t_por_read-->: must be 00 (`LATCH_POR`).
2. Write and read patterns 00 FF 55 AA, walking 1 (01..80), walking 0 (FE..7F), then A5. Each bit gets a
   300 ns<!--in blocks/latch/bench/latch_benches.tcl slot--> slot: D changes at the start of the slot,
   LDi is high for its middle 100 ns<!--in blocks/latch/bench/latch_benches.tcl LD-->
   (2 ns<!--in blocks/latch/bench/latch_benches.tcl edge--> edges), and bit 0 is written first. Q7..Q0 is
   read after each pattern (21 x 8 = 168 bits, `LATCH_WR`). A read counts 1 above
   0.9<!--in blocks/latch/bench/latch_benches.tcl vdd--> VDD and 0 below
   0.1<!--in blocks/latch/bench/latch_benches.tcl vdd--> VDD; anything in between is a wrong bit. Later
   writes to other bits must not disturb the bits already written.
3. Write time `LATCH_TWR`: LDi rising through 10 % VDD to Qi through
   90 %<!--in blocks/latch/bench/latch_benches.tcl LATCH_TWR--> (rise, pattern FF) or 10 % (fall,
   patterns 55/AA); the worst of the 16 edges.
4. Idle: A5 stored, D = LD = CLR = 0 for 20 us. `LATCH_IDD` is the mean I(VDD) over the last
   10 us<!--in blocks/latch/bench/latch_benches.tcl LATCH_IDD-->.
5. Hold: 10 us<!--in blocks/latch/bench/latch_benches.tcl t_hold--> with LD low and D toggling at
   1 MHz<!--in blocks/latch/bench/latch_benches.tcl LATCH_HOLD-->, then read A5 (`LATCH_HOLD`).
6. Functional clear: CLR high for 500 ns<!--in blocks/latch/bench/latch_benches.tcl tc-->, then read 00
   (`LATCH_CLR`).

Each transient runs to 89 us (`tran 1n 8.9e-05` in the decks of the test command's run of commit
f2898b8).

Records `{ID cond value unit note}`, cond `corner/temp/vdd`, in this order per condition:
`LATCH_WR` (pass/fail, note "N/168 bits correct"), `LATCH_POR`, `LATCH_HOLD`, `LATCH_CLR`
(pass/fail, note "N/8 bits correct; read XX, want YY"), `LATCH_TWR` (ns), `LATCH_IDD` (nA).
Only `LATCH_WR` has a spec row at present. The other records are supporting figures.

```
tclsh blocks/latch/bench/run_latch.tcl            # short: tt/27/1.20 ss/-40/1.08 ff/125/1.32
tclsh blocks/latch/bench/run_latch.tcl full       # 5 corners x -40/27/125 C x 1.08/1.20/1.32 V
tclsh blocks/latch/bench/run_latch.tcl -jobs 1 -fault tests/cases/latch_write_open.fault
```
The driver exits 1 if any record is `fail`. Decks and logs go to `build/sim/latch/latch_<c>_<T>_<V>/`.
Up to `-jobs` ngspice runs (default: `FLOW_JOBS`, else one per core) go at a time.

Netlisting: xschem looks for `latch_bit.sym` on its symbol path; `flow::netlist` puts every block
folder on it, so the top level netlists the latch with its bit cell.

## Planted faults (short form, `-fault`)
* `tests/cases/latch_write_open.fault`: the T1 write gates never open. Caught by `LATCH_WR`
  (every written pattern reads 00), and also by HOLD and TWR, at all 3 points.
* T2 feedback gates never close (scratch test, no case file), so storage is dynamic.
  `LATCH_WR` fails at ff/125 (bits 0..3 of the walking 1 are lost) and so does `LATCH_HOLD`.
  `LATCH_POR` and `LATCH_CLR` fail at tt and ss. So the hold and clear checks do see a
  non-static cell.

## Limits of the checks
* The bench starts from all nodes at 0 V, so an intact latch powers up to 00 even without a
  clear. `LATCH_POR` therefore shows only that CLR held through the ramp does no harm.
  `LATCH_CLR` (clear from A5) is the check that actually exercises the clear path.
* The hold check lasts 10 us<!--in blocks/latch/bench/latch_benches.tcl t_hold-->. The loop is static
  (the T2 feedback gate is closed while LD = 0), so hold does not depend on charge retention.
* No Monte Carlo and no layout (pre_layout=1 default fringe caps).


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32.

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| LATCH_WR | pvt | pass | pass | tt/27/1.20 | pass | not given | PASS |
| LAY_DRC | block | - | - | latch | <= 0 errors | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") |
| LAY_LVS | block | - | - | latch | pass | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") |
| LATCH_RET | pvt | - | - | - | >= 10 ms | not given | not built (no retention bench of the latch yet (LD low, every digital input toggling, 10 ms at ff/125/1.32 and fs/125/1.32); the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") |
| PEX_LATCH | pex | - | - | - | pass | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| LATCH_WR | pvt | tt/27/1.20 | pass | pass | PASS | 168/168 bits correct |
| LATCH_WR | pvt | tt/27/1.20/por | pass | pass | PASS | por: 8/8 bits correct; read 00, want 00 |
| LATCH_WR | pvt | tt/27/1.20/hold | pass | pass | PASS | hold: 8/8 bits correct; read A5, want A5 |
| LATCH_WR | pvt | tt/27/1.20/clr | pass | pass | PASS | clr: 8/8 bits correct; read 00, want 00 |
| LATCH_TWR | - | tt/27/1.20 | 1.74 ns | - | info | LD rise 10 % to Q at 90 % (rise) / 10 % (fall) of VDD, worst of 8 bits; rise 1.74 ns, fall 1.18 ns |
| LATCH_IDD | - | tt/27/1.20 | 0.218 nA | - | info | idle, A5 stored, D=LD=CLR=0, mean over 10 us |
| LATCH_WR | pvt | ss/-40/1.08 | pass | pass | PASS | 168/168 bits correct |
| LATCH_WR | pvt | ss/-40/1.08/por | pass | pass | PASS | por: 8/8 bits correct; read 00, want 00 |
| LATCH_WR | pvt | ss/-40/1.08/hold | pass | pass | PASS | hold: 8/8 bits correct; read A5, want A5 |
| LATCH_WR | pvt | ss/-40/1.08/clr | pass | pass | PASS | clr: 8/8 bits correct; read 00, want 00 |
| LATCH_TWR | - | ss/-40/1.08 | 2.25 ns | - | info | LD rise 10 % to Q at 90 % (rise) / 10 % (fall) of VDD, worst of 8 bits; rise 2.25 ns, fall 1.59 ns |
| LATCH_IDD | - | ss/-40/1.08 | 0.0129 nA | - | info | idle, A5 stored, D=LD=CLR=0, mean over 10 us |
| LATCH_WR | pvt | ff/125/1.32 | pass | pass | PASS | 168/168 bits correct |
| LATCH_WR | pvt | ff/125/1.32/por | pass | pass | PASS | por: 8/8 bits correct; read 00, want 00 |
| LATCH_WR | pvt | ff/125/1.32/hold | pass | pass | PASS | hold: 8/8 bits correct; read A5, want A5 |
| LATCH_WR | pvt | ff/125/1.32/clr | pass | pass | PASS | clr: 8/8 bits correct; read 00, want 00 |
| LATCH_TWR | - | ff/125/1.32 | 1.62 ns | - | info | LD rise 10 % to Q at 90 % (rise) / 10 % (fall) of VDD, worst of 8 bits; rise 1.62 ns, fall 0.972 ns |
| LATCH_IDD | - | ff/125/1.32 | 77.2 nA | - | info | idle, A5 stored, D=LD=CLR=0, mean over 10 us |
| LAY_DRC | block | latch | none errors | <= 0 errors | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | no layout of latch yet |
| LAY_LVS | block | latch | none | pass | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | no layout of latch yet |
| LATCH_RET | pvt | - | missing ms | >= 10 ms | not built (no retention bench of the latch yet (LD low, every digital input toggling, 10 ms at ff/125/1.32 and fs/125/1.32); the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | no record: nothing in this run measured LATCH_RET pvt (retention: the stored byte held with LD low and every digital input toggling, at ff/125/1.32 and fs/125/1.32) |
| PEX_LATCH | pex | - | missing | pass | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | no record: nothing in this run measured PEX_LATCH pex (shadow latch array re-simulated from its extracted netlist at tt/27/1.20 and the two extreme short-form points: LATCH_WR met) |
