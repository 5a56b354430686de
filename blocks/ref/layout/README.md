# Layout of the reference `ref`

The layout is generated, never drawn by hand: `gen.py` reads the device list and connectivity from
xschem's netlist of `blocks/ref/ref.sch` and every size from `blocks/ref/ref_sizes.spice`, places kit
PCells (library `SG13_dev`: `nmos`, `pmos`, `cmim`, `via_stack`) and draws the taps, guard rings and
routing. Re-run it whenever the schematic or the sizes change; nothing in it is a size.

| make target | what it does | output (all under `build/`, git-ignored) |
| --- | --- | --- |
| `make gds` | xschem LVS netlist of ref.sch, then `gen.py` in KLayout | `gds/ref.gds` (top cell `ref`), `gds/ref.json` (area, rows, the schematic's dummies as drawn; information only) |
| `make drc` | kit DRC `run_drc.py`, full deck (extra rules on) with its antenna rules (`--antenna`), `--no_density`; the report read strictly by `drc_check.py`, which also requires every antenna rule of the kit's antenna deck (and Act.b, M1.c1 of the main deck) to be listed (`lay::drc_required`) | `drc/*.lyrdb`, `drc/summary.txt`; exit 1 on any violation, 2 when the run or its report cannot be read in full, or lacks a required rule |
| `make lvs` | kit LVS `run_lvs.py --run_mode=deep` against the numeric CDL of the schematic alone (nothing added to it); `lvs_check.py` on the lvsdb, with the interface (the CDL's port order against `ref.sym`) | `lvs/ref.cdl`, `lvs/run/*.lvsdb`, `lvs/run/check.txt`; prints MATCH/MISMATCH, exit 1 on mismatch, 2 when the database cannot be read in full |
| `make pex-setup` | venv `$FLOW_BUILD/pex-venv` (default `build/pex-venv`, or `PEX_VENV`; Python `3.12`) with `klayout-pex` from `pex-requirements.txt`, every dependency pinned by `pex-constraints.txt` | |
| `make pex` | klayout-pex 2.5D RC (TICER-reduced), `pex_post.py`, the reference benches on schematic and extracted netlists (records paired by ID and condition; the start-up transients on the extracted netlist with KLU) | `pex/ref_pex.spice`, `pex/report.txt`, `pex/records.tsv` (PEX_REF) |
| `make layout-test` | DRC+LVS of the clean layout, the planted layout bugs in `tests/cases/layout/` and the gate cases, side by side (`FLOW_JOBS` at a time) | `layout_test/` (one folder per case); `TEST PASS/FAIL` lines, `N passed, N failed` |
| `tclsh flow/layout.tcl test -clean-from DIR` | the same, on the clean layout that `lay::records` wrote in DIR (its build folder: `gds/ref.gds`, `gds/ref.json`, `gds/ref_input.spice`, `gds/ref.cdl`, `drc/`, `lvs/run/`), copied to `layout_test/clean/`; its DRC and LVS reports read again by the same strict readers (`drc -read`, `lvs -read`) instead of run again | as above |
| `tclsh flow/layout.tcl equiv ?NAME?` | the equivalence cases (`lay::equiv_cases`): KLU against the default solver on the extracted netlist, one start-up figure each | `EQUIV PASS/FAIL` lines; decks in `sim/pex_equiv_default/`, `sim/pex_equiv_klu/` |

Direct use: `tclsh flow/layout.tcl cdl|gds|drc|lvs|case|gate|pex|test|records ?-sch F? ?-sizes F?` (`-sch` and
`-sizes` point the whole flow at another schematic or sizes file). `source flow/layout.tcl` and
`lay::records ?1?` give the checker records `LAY_DRC ref <n> errors`, `LAY_LVS ref pass|fail`, and with
`1` also `PEX_REF tt/27/1.20 pass|fail` (note: Vref of both netlists, the shift in mV, and any bench that
fails its spec row on the extracted netlist).

## Files

- `gen.py`: generator. The only design data in it is the floorplan (which instance goes in which row,
  in what order, where the dummies are) and the drawing rules; an instance the floorplan does not name
  is still drawn, in an extra row at the bottom, and a name the netlist lost is skipped with a note.
  It draws the design only: no option of it draws a broken layout (the planted bugs are below).
- `lvs_check.py`: reads the `.lvsdb` (`klayout.db.LayoutVsSchematic`), prints MATCH or MISMATCH with the
  reasons (interface and devices first), and on MATCH the W/L of every device pair. Before KLayout reads
  the file it checks that the file is whole (header, the J/H/Z sections, every bracket closed); then
  that the layout's top cell is the block's (`--cell`), that every net, pin and device pair matched,
  that there is at least one device pair, that each top pin is paired with the schematic pin of its own
  name (KLayout pairs pins by net: two exchanged labels otherwise read as a match), that the
  schematic netlist's `.subckt` ports come in the order of the symbol's pins (`--ports`, which the
  flow reads from `ref.sym`: KLayout ignores the port order, a parent instantiating the block does
  not), and no warning in the run log.
  Exit 0 MATCH, 1 MISMATCH, 2 unreadable (the flow stops: never a pass).
- `drc_check.py`: reads the `.lyrdb` as XML, strictly: every element known, no stray text, the top
  cell the block's, at least one rule, every item of a listed rule and cell. Prints the count per
  rule and `TOTAL`; exit 2 on a missing, cut short or garbled report (never zero violations).
- `pex_post.py`: schematic for klayout-pex (its LVS does not combine devices: m and fingers expanded),
  and the extracted netlist made ready for the benches (`.subckt ref VDD VSS VREF PBIAS`,
  `pre_layout=0` on every MOS, plain node names).
- `pex-requirements.txt`: klayout-pex pinned; `pex-constraints.txt`: every package of its venv pinned (pip freeze of a fresh venv).
- `report.md`: measured figures.

## Scheme

- Rows of devices, gates vertical, each row inside a p+ guard ring tied to VSS (contacts on three sides,
  isolated contact pads on the top side between the risers, so no tie runs more than 6 um from a
  contact [LU.d1]). PMOS groups sit in their own n-well with an n+ ring on their body net: MP1, MP2 and
  MP3 (body on their own source) each get their own well; the mirror, the start-up copy MS4, the clamp
  diode MS6, MS1A/B, the inverter pull-up MS11 and the PMOS kick MS12A/B share the VDD well.
- Every terminal rises in Metal1 to a Metal2 track of its net in the channel above its row; nets used in
  more than one row, the pins and the capacitor nets get a vertical Metal3 trunk at the right-hand end
  (over the rows: the rows use Metal1/2 only). VDD and VSS have 0.8 um tracks and 2 um trunks.
- Pins: text and pin shape on Metal3 (30/25, 30/2) at the top end of the VDD, VSS, VREF, PBIAS trunks.
- MIM capacitors CC (d to VSS, 45 x 45 um) and CVREF (VREF to VSS, 26 x 26 um, 1.0 pF: the start-up
  time counts on it) over the rows (Metal5/TopMetal1 above the Metal1-3 routing), in a column: CC in the
  middle, CVREF above it, 3 um apart. Each bottom plate (Metal5, VSS) reached by a Metal5 strap from the
  plate margin outside the MIM, so the plate stays one polygon for the extractors; each top plate
  (TopMetal1) by a TopMetal1 strap, CVREF's over the trunk of d; all to via_stack PCells on the trunks.
- Matching: MP2 (8 units) split 4 | MP1 | 4 in three wells, dummies at each well's ends; PMOS mirror
  MP5..MP10 in one row, reference MP5 in the middle, dummies at both ends; output stack MN4 (3 units),
  MN5 (2), MN7 (1) interleaved about a common centre between MN3 and MN6, dummies at the ends; MR1 chain
  with end dummies; loop pairs mirrored about the row centre. Start-up: MS4 (mirror copy, gate PBIAS)
  in the mirror's well right of its end dummy, then MS6; the comparator's NMOS mirror MS5 (diode) and MS3
  side by side in one segment after the MR1 chain, with the clamp diodes MS7, MS8; the source followers
  MS2 (VDD to d) and MS9 (VDD to VREF) and the inverter MS10 after the loop pairs.
- Dummies are instances of ref.sch like any other device (MDT0/4, MDP1A/B, MDP2A..D, MDR1A/B, MDN3,
  MDN6, MDN8A/B, MDP9, MDP10): gate, source, drain and body on one net (the well's body net or VSS),
  sized there by the parameters of the device beside them. The floorplan names them where they sit;
  the generator draws no device that the netlist does not hold, and LVS compares the layout with the
  schematic netlist as xschem writes it, nothing added. (Until the issue "LAY_LVS reads pass for the
  reference only because 16 devices from the layout generator's own output are added to the schematic
  side", the generator made the dummies itself and the flow appended them to the schematic side from
  ref.json: such a side cannot catch a dummy drawn, dropped or connected wrongly.)
- Antenna protection: TRIM0..4 reach only the gates of the trim switches MSW0..4 inside the block,
  through pin trunks up to Metal3 and the capacitor's straps (Ant.b flagged 30 items, 5 per metal from
  Metal2 up, before). Each has MANTk in ref.sch: an NMOS W/L 1/0.5 um held off (gate, source and body
  on VSS) whose drain junction on TRIMk is the protection diode the kit's antenna rules look for (a
  diffusion of more than 0.16 um2 on the net in the kit's antenna deck, as written at commit 265b16d:
  the Ant.e ratio then applies). The kit's `dantenna` diode was tried first, for commit a15d470
  (DRC and LVS clean); its ngspice model stalls a transient at 100 C and above (a lone diode, 0 to
  1.32 V at 125 C: no progress past 1 ns in 20 s; at 85 C in 30 ms), so the benches at ff/125 could
  not run with it.
- Devices are drawn with the schematic's own `ng` and `m` (one PCell per unit). The generator never
  folds a device: splitting MP3 (20 um) into 4 x 5 um fingers moved the simulated box TC at tt from
  448 to 790 ppm/C (earlier sizes, written at commit 298b844), so a folded device needs `ng` in the
  schematic. Wide single-finger devices in rows of short ones (MP3) and the W = 0.15 um, L = 10 um
  start-up devices are turned by 90 degrees (`@r` in the floorplan).

## Planted layout bugs and gate cases

`tests/cases/layout/` (kept apart from `tests/cases/*.fault`, which plant bugs into the simulation
netlists). Each file's first line says that it is a deliberate test bug and what it breaks; its header
names the check that must catch it (`# caught-by: LVS`, `LVS alone`: DRC of a layout copy must stay
clean while LVS fails, or `DRC <rule>`) and the specification's planted fault it stands for
(`# planted: <kind> ref`). `make layout-test` applies each to a copy in its own folder
(`build/layout_test/<name>/`); the generator and the netlists in the project are never touched.

- `*.patch`: a unified diff of `gen.py`, applied with `patch -o` to a copy that is run in its place. A
  patch that no longer applies fails its case.
- `*.fault`: edits in the fault language of `flow::apply_fault` (`scale`, `offset`, `swap_ports`, ...),
  on a copy of the netlist the generator draws from (`# copy: layout`: a layout drawn wrong against the
  clean schematic) or on a copy of the schematic netlist LVS compares against (`# copy: schematic`:
  the clean layout against a wrong schematic). An edit that matches nothing fails its case.

| file | what is broken | caught by |
| --- | --- | --- |
| `mr1_w_double.fault` | MR1 segments drawn at twice the width (layout) | LVS (W) |
| `open_vref_gate.patch` | one gate on VREF drawn without its Metal1-Metal2 via | LVS |
| `short_c_d.patch` | a terminal of c also dropped on d's Metal2 track | LVS |
| `space_activ.patch` | two devices of the top row 0.15 um apart | DRC Act.b (0.21 um) |
| `antenna_open.patch` | the drains of MANT0..4 drawn without risers: each TRIMk reaches only a switch gate | DRC Ant.b_Metal2 (the kit's antenna rules) |
| `dummy_dropped.patch` | the dummy MDP9 of the schematic not drawn | LVS alone (the schematic side holds it; nothing of the generator's is added) |
| `w_step_layout.fault`, `l_step_layout.fault` | MP8 drawn at W 20.005 um, or L 10.005 um (one 5 nm grid step) | LVS alone (MatchWithWarning; DRC of the copy 0) |
| `w_step_schematic.fault`, `l_step_schematic.fault` | MP8 at W 20.005 um or L 10.005 um in the schematic netlist | LVS alone |
| `cmim_step_layout.fault`, `cmim_step_schematic.fault` | CC 45.005 um wide in the layout, or 45.005 um long in the schematic (the kit's LVS read A 2025.23 against 2025 um2 in the test command's run of f2898b8) | LVS alone (the kit compares MIM area and perimeter with no tolerance) |
| `w_step_down_schematic.fault`, `l_step_down_schematic.fault`, `cmim_step_down_schematic.fault` | the other side: MP8 at W 19.995 um or L 9.995 um, CC 44.995 um wide, in the schematic netlist | LVS alone |
| `ports_swapped.fault` | VREF and PBIAS exchanged in the schematic's `.subckt ref` line | LVS alone: the interface (KLayout itself matches) |
| `pin_labels_swapped.patch` | the pin labels VREF and PBIAS exchanged in the layout | LVS alone: the pin names (KLayout itself matches) |

The reference has no resistor: the rppd/rsil one-step case comes with the first laid-out block that has
one. MP8 stands for the MOS cases because devices sit on both its sides.

Gate cases (`lay::gate_cases`): each check is fed a removed or garbled input and must stop (exit 2) with
its reason, never read as a pass or as zero errors: no lvsdb, an lvsdb cut short, an lvsdb with a stray
line, the lvsdb of another top cell, a layout of pin trunks and labels alone against a schematic
without devices (an empty extraction), a GDS cut short (LVS and DRC), no lyrdb, an lyrdb cut short, one
of another cell, one with a line its structure does not hold, a klayout-pex run folder with no netlist,
an empty extracted netlist, and one with its subcircuit and no device. Two more are the report reader
just past the DRC limit: the clean report with one Act.b item, or one Ant.b_Metal2 item, added must
read as 1 violation. And the clean report with every antenna rule taken out (a run without
`--antenna`) must stop: the reader requires the rules of `lay::drc_required`.

## Known limits

- `make pex` takes about 3 minutes on 2 cores (the "after" run of 2026-12-18 for commit b022080 in
  "Reference layout: measured figures", solver paragraph: kpex 65-100 s on this layout, most of it in
  the large capacitor plates; the rest are the benches twice, 33 start-up transients each, those on
  the extracted netlist with KLU). It is not part of `layout-test`. `lay::pex` takes the schematic
  side from its caller when given (`lay::pex ?gds? ?{recs LIST vref NUMBER}?`, through
  `lay::records`/`lay::run_all`): the reference's short-form records of the same run; records are
  paired by ID and condition, and one without its partner (other than the schematic's Monte Carlo
  rows) stops the run with its name.
- The extracted netlist names the layout's nets after the schematic's: kpex's own LVS cross-reference
  (`lvs_names.py`) gives each anonymous net ($25) its schematic name (d), and `pex_post.py net --names`
  renames it and its wiring nodes, so the start-up benches can set internal nets on both netlists.
- kpex leaves the n-wells out of the resistance network (no sheet resistance in its tech data): the
  PMOS bulks are ideal connections to their ties. Well-to-substrate junctions are in neither netlist.
- Density (`--no_density`) is for the finished tile, not this block. The antenna rules run with the
  rest of the deck (`--antenna`); the case of the issue "LAY_DRC reads 0 errors, PASS for the
  reference layout, but the kit's full DRC deck finds 30 antenna errors" (test command, step 12) runs
  the kit's runner itself on the generated layout, reads its report with KLayout's report database,
  and holds the flow's LAY_DRC figure, the datasheets and the list of unmet figures against that count.
- `make layout-test` took 107 s and 114 s in two runs pinned to 2 cores (`taskset -c 0,1`,
  `FLOW_JOBS=2`, the rest of the machine idle) on the work tree of commit d8f70dc with the three
  step-down cases and the one-item DRC gate: 20 runs side by side (the clean DRC and LVS, 15 planted
  bugs, 3 gates that run a tool), then 12 quick gates. The same step before the one-grid-step,
  interface and gate cases took 61 s and 67 s on the same cores (5 layouts, 2 DRC and 4 LVS, one after
  another): the new cases add about 50 s. It repeats the clean DRC and LVS that the checker's
  LAY_DRC/LAY_LVS records ran in step 6. With `-clean-from DIR` it takes them from the folder
  `lay::records` wrote instead (the 2026-12-18 run of it for commit b022080, beside other runs on the
  same 2 cores: 32 passed, 0 failed).
