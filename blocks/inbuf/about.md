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
