# Input buffers (blocks/inbuf): datasheet

The macro's own buffers of its 22 digital inputs, on VDD: every digital input pin of the top (EN, SEN,
STB, TRIP1, TRIP0, SEL7..0, LD7..0, CLR) reaches its block through one buffer (pin X drives net X_BUF).
The specification counts their supply energy in RD_EPB (read energy per bit); the inputs come from the
sequencer's standard-cell gates.

- `inbuf_cell.sch` / `inbuf_cell.sym`, subcircuit `inbuf_cell` (VDD VSS IN OUT, instance parameter `m`):
  two inverters (MP1/MN1 -> nb -> MP2/MN2, non-inverting) and a keeper MNK, a long weak NMOS from IN to
  VSS with its gate on nb.
- `inbuf.sch` / `inbuf.sym`, subcircuit `inbuf`: 22 cells. SEL7..0 are two cells in parallel (`m=2`,
  the fuse mux's 5 um of switch gate per pad); every other input one cell.
- Sizes: `inbuf_sizes.spice` (ib_*), with the rated load of each buffer (ib_cl_*) and the reason.

Why this circuit:
- Plain inverters, no Schmitt trigger: the inputs come from standard-cell gates whose edges are short at
  this load (the kit's Liberty; the measured edge at each point is INBUF_SLEW below), so there is no slow
  or noisy edge to clean.
- A defined state with VDD up: an undriven input starts at 0 V with the supply, nb rises with VDD, the
  keeper turns on and holds the input low (INBUF_OPEN). A driven 1 overpowers it: the keeper is long and weak
  against the standard cell's output, and conducts only until nb falls. It draws no static current
  (INBUF_IDD below).
- Stage 1 at minimum width (the least load on the driver); stage 2 twice as wide, a fan-out of 2..4
  to its rated load; minimum length everywhere (least switched charge per edge).

Pins (subcircuit order): VDD VSS, the 22 inputs (EN SEN STB TRIP1 TRIP0 SEL7..SEL0 LD7..LD0 CLR), then the
22 outputs in the same order (EN_BUF ... CLR_BUF).

How it is measured (bench/inbuf_benches.tcl, at every point of the form): three decks per point.
1. block: inbuf.sch with each output on its rated load and each input driven by a kit standard cell
   (sg13g2_buf_1 on its own supply, as in the top bench). INBUF_TPD (input
   50 %<!--in blocks/inbuf/bench/inbuf_benches.tcl INBUF_TPD--> to output
   50 %<!--in blocks/inbuf/bench/inbuf_benches.tcl INBUF_TPD-->, worst of the 22 buffers and both edges),
   INBUF_IDD (static I(VDD), every input low and every input high, the larger), INBUF_SLEW (the standard
   cell's edge at the buffer input, 0.2<!--in blocks/inbuf/bench/inbuf_benches.tcl sr--> to
   0.8<!--in blocks/inbuf/bench/inbuf_benches.tcl sr--> VDD, against the kit's Liberty).
2. open: every input undriven while VDD ramps; INBUF_OPEN passes when every output is below 10 % of VDD
   afterwards. Then EN alone follows a slow triangle (0 -> VDD -> 0,
   5 us<!--in blocks/inbuf/bench/inbuf_benches.tcl t_tri--> each way): INBUF_VTH (input voltage where
   EN_BUF crosses VDD/2, rising) and INBUF_HYST (rising minus falling threshold).
3. count: each of the 22 buffers as drawn (the cell at the `m` of its instance in inbuf.sch, read from
   the schematic), on its own 0 V ammeter, rated load, one rising and one falling edge from a standard
   cell: the energy per edge from VDD. INBUF_E is the largest rise + fall pair; its note lists each input.
   The top bench multiplies these by the edges each input sees during a read and holds the result against
   the buffers' measured read energy (the second measurement of RD_EPB, top/datasheet.md).

All these are supporting figures (info): the specification judges the buffers through the top's RD_EPB,
TOP_READ and RD_TIME. No layout yet (pre_layout=1 fringe caps; the top-level layout issue places them).


Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32.

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| INBUF_TPD | - | tt/27/1.20 | 0.1078 ns | - | info | worst of 22 buffers and both edges: SEL7 fall; rated loads (inbuf_sizes.spice), driven by sg13g2_buf_1 |
| INBUF_SLEW | - | tt/27/1.20 | 60.35 ps | - | info | the sg13g2_buf_1 driver's edge at the buffer input, 20..80 %, worst of 22 inputs and both edges (the kit's Liberty for sg13g2_buf_1 at the bench's 0.2 ns input edge, 0.174 ns row: rise/fall 22/36 ps at 1 fF and 105/90 ps at 23 fF typical, 29/46 and 161/139 ps slow, 17/27 and 68/65 ps fast; the keeper slows the rising edge) |
| INBUF_IDD | - | tt/27/1.20 | 3.072 nA | - | info | static I(VDD) of the 22 buffers: every input low 3.07 nA, every input high 0.856 nA |
| INBUF_OPEN | - | tt/27/1.20 | pass | - | info | every output below 10 % of VDD 0.5 us after the VDD ramp with every input undriven (keepers hold the inputs low) |
| INBUF_VTH | - | tt/27/1.20 | 0.5782 V | - | info | EN_BUF crosses VDD/2 at input 0.578 V (rising), 0.577 V (falling); slow triangle 0 -> VDD in 5 us |
| INBUF_HYST | - | tt/27/1.20 | 1.217 mV | - | info | rising minus falling input threshold: plain inverters, no Schmitt trigger (the standard-cell driver's edges are under 0.1 ns) |
| INBUF_E | - | tt/27/1.20 | 25.83 fJ | - | info | energy from VDD per rising + falling input edge, largest buffer SEL7; by input, rise + fall (fJ): EN (m=1) 4.3 + 4.3; SEN (m=1) 4.3 + 4.3; STB (m=1) 4.3 + 4.3; TRIP1 (m=1) 6.5 + 4.4; SEL0 (m=2) 16.9 + 8.9; LD0 (m=1) 4.3 + 4.3; CLR (m=1) 9.4 + 4.4 (the other SEL, TRIP and LD buffers as their first) |
| INBUF_TPD | - | ss/-40/1.08 | 0.1745 ns | - | info | worst of 22 buffers and both edges: CLR fall; rated loads (inbuf_sizes.spice), driven by sg13g2_buf_1 |
| INBUF_SLEW | - | ss/-40/1.08 | 63.24 ps | - | info | the sg13g2_buf_1 driver's edge at the buffer input, 20..80 %, worst of 22 inputs and both edges (the kit's Liberty for sg13g2_buf_1 at the bench's 0.2 ns input edge, 0.174 ns row: rise/fall 22/36 ps at 1 fF and 105/90 ps at 23 fF typical, 29/46 and 161/139 ps slow, 17/27 and 68/65 ps fast; the keeper slows the rising edge) |
| INBUF_IDD | - | ss/-40/1.08 | 0.1705 nA | - | info | static I(VDD) of the 22 buffers: every input low 0.17 nA, every input high 0.081 nA |
| INBUF_OPEN | - | ss/-40/1.08 | pass | - | info | every output below 10 % of VDD 0.5 us after the VDD ramp with every input undriven (keepers hold the inputs low) |
| INBUF_VTH | - | ss/-40/1.08 | 0.5411 V | - | info | EN_BUF crosses VDD/2 at input 0.541 V (rising), 0.534 V (falling); slow triangle 0 -> VDD in 5 us |
| INBUF_HYST | - | ss/-40/1.08 | 7.141 mV | - | info | rising minus falling input threshold: plain inverters, no Schmitt trigger (the standard-cell driver's edges are under 0.1 ns) |
| INBUF_E | - | ss/-40/1.08 | 20.53 fJ | - | info | energy from VDD per rising + falling input edge, largest buffer SEL7; by input, rise + fall (fJ): EN (m=1) 3.4 + 3.4; SEN (m=1) 3.4 + 3.4; STB (m=1) 3.4 + 3.4; TRIP1 (m=1) 5.2 + 3.4; SEL0 (m=2) 13.5 + 7.0; LD0 (m=1) 3.4 + 3.4; CLR (m=1) 7.6 + 3.5 (the other SEL, TRIP and LD buffers as their first) |
| INBUF_TPD | - | ff/125/1.32 | 0.08646 ns | - | info | worst of 22 buffers and both edges: CLR fall; rated loads (inbuf_sizes.spice), driven by sg13g2_buf_1 |
| INBUF_SLEW | - | ff/125/1.32 | 78.48 ps | - | info | the sg13g2_buf_1 driver's edge at the buffer input, 20..80 %, worst of 22 inputs and both edges (the kit's Liberty for sg13g2_buf_1 at the bench's 0.2 ns input edge, 0.174 ns row: rise/fall 22/36 ps at 1 fF and 105/90 ps at 23 fF typical, 29/46 and 161/139 ps slow, 17/27 and 68/65 ps fast; the keeper slows the rising edge) |
| INBUF_IDD | - | ff/125/1.32 | 386.1 nA | - | info | static I(VDD) of the 22 buffers: every input low 386 nA, every input high 225 nA |
| INBUF_OPEN | - | ff/125/1.32 | pass | - | info | every output below 10 % of VDD 0.5 us after the VDD ramp with every input undriven (keepers hold the inputs low) |
| INBUF_VTH | - | ff/125/1.32 | 0.6196 V | - | info | EN_BUF crosses VDD/2 at input 0.620 V (rising), 0.619 V (falling); slow triangle 0 -> VDD in 5 us |
| INBUF_HYST | - | ff/125/1.32 | 0.427 mV | - | info | rising minus falling input threshold: plain inverters, no Schmitt trigger (the standard-cell driver's edges are under 0.1 ns) |
| INBUF_E | - | ff/125/1.32 | 32.04 fJ | - | info | energy from VDD per rising + falling input edge, largest buffer SEL7; by input, rise + fall (fJ): EN (m=1) 4.7 + 5.9; SEN (m=1) 4.7 + 5.9; STB (m=1) 4.7 + 5.9; TRIP1 (m=1) 7.3 + 6.0; SEL0 (m=2) 20.1 + 11.9; LD0 (m=1) 4.7 + 5.9; CLR (m=1) 10.9 + 6.0 (the other SEL, TRIP and LD buffers as their first) |
