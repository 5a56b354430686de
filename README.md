# quiescent-fuse-reader

Configuration-bit (fuse) read path for sensor-interface chips on the open IHP SG13G2 130 nm kit:
1.2 V core devices (sg13_lv_nmos / sg13_lv_pmos), VDD 1.08..1.32 V, -40..125 C.

| block | folder | what it is | state |
|---|---|---|---|
| reference | [blocks/ref](blocks/ref) | resistorless all-MOS voltage reference after Zhang et al., "A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors" (Section II, Fig. 1): subthreshold PTAT current over a deep-triode MOS resistor MR1, amplifier-free feedback loop, CTAT+PTAT output stack; 5-bit trim (TRIM4..0) of the PTAT ratio, set once at 27 C | schematic, hand analysis, benches, [datasheet](blocks/ref/datasheet.md); layout with DRC, LVS, PEX ([report](blocks/ref/layout/report.md)) |
| bias distributor | [blocks/bias](blocks/bias) | PG for the fuse-sense unit sources from the reference mirror, with enable (leakage only between reads) | schematic, benches (in the fuse-sense bench), [datasheet](blocks/bias/datasheet.md); no layout |
| fuse sense | [blocks/fsense](blocks/fsense) | Kelvin 8:1 fuse mux; fuse against a 1-unit rppd replica, trip levels normal 1.4 kohm, margin-low 0.933 kohm (0.667x), margin-high 1.87 kohm (1.333x) (design values set at commit b218fb7, held against each run's trips: tests/cases/stated_figures.tsv); sampled, StrongARM, held output | schematic, benches, [datasheet](blocks/fsense/datasheet.md); no layout |
| shadow latch | [blocks/latch](blocks/latch) | 8-bit transistor-level latch, cleared by CLR (power-good low) | schematic, benches, [datasheet](blocks/latch/datasheet.md) |
| input buffers | [blocks/inbuf](blocks/inbuf) | the macro's own buffers of its 22 digital inputs, on VDD: two inverters and a keeper that holds an undriven input low; SEL buffers at m=2 | schematic, benches, [datasheet](blocks/inbuf/datasheet.md); no layout |
| read sequencer | [blocks/seq](blocks/seq) | Verilog: power-good, enables, three reads per bit, latch strobe, marginal flags; fuse_read_dig.v adds the one-hot mux select and the latch clear | Icarus bench passes; runs in the top bench through d_cosim (Verilator) |
| top level | [top](top) | power-up from 0 V, read the written pattern tests/cases/top_pattern.txt, flag the marginal bit | schematic, bench, [datasheet](top/datasheet.md) |

The specification is [spec/fuse_reader_spec.tsv](spec/fuse_reader_spec.tsv) (machine-read; every row of
../shared/spec/fuse_reader_spec.md with its ID, limit, unit, condition and the paper's figure). Its limits
are the specification's, frozen: `make spec-check` fails on a limit that differs from the md and on any
revision note. The summary of every row is
[reports/datasheet.md](reports/datasheet.md).

## What it needs

A machine of the `chip` kind: ngspice 45, xschem, KLayout, Icarus Verilog, Verilator, tclsh `8.6`,
python3, and the kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). `PDK` defaults to
`ihp-sg13g2`; where it names another kit installed under `PDK_ROOT` (the machine default names
sky130A), the flow and the hand analysis use ihp-sg13g2 and print one line saying so; where it names a
kit that is not installed, or `PDK_ROOT` holds no ihp-sg13g2, they stop (exit 2) naming both. The one
Python package the project uses beyond the standard library (matplotlib, for the datasheet plots) goes
into `build/venv`, made by `make setup`, which the main job calls. Every Python dependency is pinned,
transitive ones included: `flow/requirements.txt` with `flow/constraints.txt`, and
`blocks/ref/layout/pex-requirements.txt` with `pex-constraints.txt` (each a `pip freeze` of a fresh venv
of the pinned package, installed with `-c`). `.ci/run` installs the Debian packages it uses if they are
missing, checks the tools that come with the machine image, and runs `make test` with `HOME` an empty
folder under `build/` (xschem, KLayout, pip and matplotlib write nothing into the user's home).

## The two commands

    make characterize    # main job: hand analysis, full form of every bench, writes the datasheets
    make test            # tests: gates, spec-check, bad input, hand check, sequencer bench, short form of
                         # every bench (with DRC, LVS and PEX of the reference layout), planted faults

`make test` is what `.ci/run` runs; it ends with a line `N passed, N failed, N skipped`. Every run of
every step (ngspice decks, the Verilator build, DRC, LVS, kpex, the hand analysis, the planted faults'
checks, the layout copies) goes into one job queue (flow/queue.tcl, below); each step's section prints
when the step has ended. The steps:

1. `make gates`: a test of the checker itself. For every row of spec/fuse_reader_spec.tsv (each ID
   and check kind) it feeds the checker's own judging code a figure at the limit, just inside and just
   past each edge (relative step 1e-6, one count for counted units; both ends of a range, both signs of
   an abs limit), and figures that must never pass (NaN, +-Inf, non-numeric, a missing record); at
   each of them the margin to the limit (spec::margin) must agree in sign with the verdict. The worst
   figure of a row, which the datasheets' worst column and the test command's list of unmet figures
   both take from spec::worst, is tested on every row with unequal figures in every order: for max
   the larger, for min the smaller, for abs the larger size of either sign, for a range the one nearer
   to either edge (near the low edge against one farther from the high edge, and the other way round),
   inside the limit and past it; a missing or non-numeric figure is always the worst. So are the
   figures a bench reduces from several measurements (FS_MARGIN the least level margin, FS_RTRIP_SPREAD
   the trip edge nearer a limit, REF_TC mc-all the sample with the largest TC, the largest of a
   latch's write times, of the input buffers' delays and currents). The figures worked out from
   numbers read as text are held on whole numbers too (a record, or a value ngspice echoes, without a
   decimal point, on which Tcl would divide as whole numbers): the ratio FS_TRIP on whole-number trips
   each way round, and the stated-figure check (step 10) on a record just inside and just past its
   tolerance on each side, written `1470` and `1470.0`, and on records that are no number or missing.
   The planted test bugs of
   tests/cases/worst (min and max changed places in spec::margin) are applied to a copy of flow/ in
   the build folder; the copy's gates must fail. The cases come from the spec file, so a new row gets
   its cases without new code. 1b: the job queue's own test on small shell jobs (flow/queue_test.tcl:
   the order, two jobs side by side, exit codes and errors inside a task, a stall, the time table).
   1c: the test of the check of figures in the documents' text (flow/prose_test.tcl, step 10 below), on
   documents, records and a PEX report of its own: bound figures just inside and just past 1 % on each
   side, whole numbers on both sides, the last printed digit, the unit, a missing, doubled or garbled
   record, tag or report, one bad figure among good ones; unbound figures with and without a commit
   this repository holds, a hash that is none, the paper, conditions, limits, sizes, a table and its
   caption; values bound to the file that sets them; `-update`; bad input (exit 2).
2. `make spec-check`: every row of ../shared/spec/fuse_reader_spec.md (IDs, limits, units; a limit the
   md gives by another row's, such as REF_HAND tc and RED_TIME, from the md's own row) and its operating
   range (corners, temperatures, supplies, resistor corners, MC sizes, PEX corner pairs) against
   spec/fuse_reader_spec.tsv and what the benches simulate (each bench's `plan` proc reads its own
   condition lists), and the md's planted faults; then modified copies that must fail (an eased limit,
   a revision note, a pair of limits eased together, ...).
3. `make badinput`: the bad inputs below, each with its message checked.
4. to 8. the hand analysis reproduces ref_sizes.spice (every size in it is computed: the closed forms of
   eqs. 3, 5, 11, 12, then the same equations solved node by node with EKV fits of each device as
   drawn, which set K(MR1) and K(MN7); the closed forms alone do not fix them in this kit, so REF_HAND
   vref, eq. 11's Vref against the simulation, stands on the list of unmet figures
   at about -35 %<!--run REF_HAND vref tt/27/1.20-->);
   the sequencer's Icarus bench; the short-form
   checker, a task per block; planted faults (each must make a figure of its row fail that the clean
   design meets). A fault's check runs at tt/27/1.20 first and stops at the first figure of its rows
   that catches it (a block's `run_all` asks `flow::enough` after each bench: MR1's faults end after
   the temperature sweep, before the Monte Carlo; the fuse-sense input open ends after the trip deck,
   where a fuse model that reads wrong makes FS_MARGIN 0 whatever the mismatch sigma, before the
   mismatch MC); the other short-form corners run only where tt
   misses (a fault file with a line `# corners: tt` keeps only those MOS corners);
   DRC (the kit's full deck with its antenna rules, no density) and LVS (against the schematic alone:
   the dummies are drawn in ref.sch, nothing is added to the schematic side) of the reference layout,
   its planted layout bugs and the gate cases, side by side
   (`make layout-test`; see [the layout's README](blocks/ref/layout/README.md)): the clean layout must
   pass; a net opened, a dummy of the schematic left out of the layout, a net shorted, a device mis-sized, one MOS W or L and the MIM capacitor one
   5 nm grid step past the schematic (in a copy of the layout and in a copy of the schematic netlist),
   two ports swapped in the `.subckt` line (LAY_LVS holds the port order against the block's symbol)
   and two pin labels exchanged must fail LVS, with DRC of the copy clean where the bug is for LVS
   alone; a spacing cut and the antenna protection of the trim inputs cut off must fail DRC; and each
   check fed a removed or garbled input (no report, a report cut short, garbled or of another cell, a
   DRC report without the antenna rules, an empty extraction, a GDS cut short, a klayout-pex run that
   wrote no netlist) must stop, never read as a pass or as zero errors. Every planted bug,
   netlist or layout, is a file that says in its first line that it is a deliberate test bug; it is
   applied to a copy (a patch of the layout generator, or edits of a netlist), never a switch of the
   flow or the generator. Within one run, two results are taken from step 6 instead of made again:
   the PEX's schematic side (the reference's own short-form records: the same decks at the same
   points, paired by ID and condition) and the layout test's clean layout with its DRC and LVS reports
   (read again by the same readers). Nothing is reused across runs.
9. the equivalence cases: each cheaper method a bench uses against the method it replaced, at one
   point, within the tolerance written beside the case (`<block>::equiv_cases`, `<block>::equiv`; the
   old method stays reachable only for its case): the fuse-sense trip search that starts the margin
   levels from the offset found at the normal level against the full bisection (one trip deck and one
   mismatch MC chunk at tt/27/1.20/res_typ), KLU against the default solver on the extracted
   reference's start-up transients (REF_TSTART tt/27/1.20 zero and allhigh), and the two-phase
   top-level transient against the single run (tt/27/1.20/res_typ). A case marked `where main` is a
   study of a reported figure rather than a cheaper method: the main job runs it (the top's energy by
   block at half the step, reports/main_cases.md; `characterize.tcl -from TSV -cases` runs these alone
   on a records file).
10. the short-form datasheets, written into build/datasheets from this run's records
   (`characterize.tcl -from build/results/short.tsv -outdir build/datasheets -compare`), against the
   committed ones: a committed datasheet must hold every spec row of its block, name the form and
   commit of its records, and never say PASS where this run fails, lists or lacks the figure. Every
   figure it reports must be this run's at the points both have (flow/dscompare.tcl): the summary
   (typical, worst, the point it is at, limit, paper, result), every measured point (ID, check,
   condition: measured, limit, result, note) and the top's read energy by block; numbers within 1 %
   (a datasheet prints 4 digits, and a rerun of one commit gives the same figures to the last digit:
   every Monte Carlo has a fixed seed), words exactly. A committed row or point this run lacks, a point
   of this run the datasheet lacks, or a table line that cannot be read fails; one TEST line per
   datasheet names the IDs that differ and the first differences (the whole list goes beside the
   written datasheet, `<datasheet>.md.diff`). Where the committed datasheet is of the full form, only
   what both forms compute the same way is compared (the points of the short form, not the Monte Carlo
   of another size nor the summary's worst over other points), and the line says how many of each kind
   were left out. The text around the tables (about.md, the reference's notes and hand analysis) must
   be the text written now. Then the figures the documents state about the design (the fuse sense's
   trip levels in this README, in blocks/fsense/about.md and in fsense_sizes.spice), listed once in
   tests/cases/stated_figures.tsv with their record, tolerance and reason: each phrase must be in its
   file as listed, and the run's figure (FS_RTRIP, the trip in ohm at tt/27/1.20/res_typ; FS_TRIP, its
   ratio) within the tolerance of the stated value, the deviation worked out in floating point whether
   or not the record has a decimal point (`tclsh flow/stated.tcl -from TSV` runs this alone).
   Last, the figures in the text of the documents that no command writes (every README, the blocks'
   about.md, the reference's notes and layout report, reports/main_cases.md: `flow/prose.tcl`, two
   TEST lines per document). A figure of the design as it now is stands in the text only bound to
   this run: a tag right after it, `41.48 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout-->` (an HTML
   comment: the rendered page shows the figure alone), names the record (ID, check, condition; or the
   N-th number of its note; or a figure of the PEX report), and the figure must be this run's within
   1 % or half its last printed digit, in the record's unit. A value the project sets rather than
   measures (a bench's stimulus, a tolerance) is bound to the file and the name that set it
   (`<!--in FILE NAME-->`: a line of the file with that name must hold the number). Every other figure (a number with a unit of measure, or with a
   decimal point, that is not a size in um, nm, pF or fF) must stand in a sentence that names the
   commit it belongs to (a commit this repository holds) or cites the paper; a table row counts with
   the paragraph above the table. Conditions and values the specification states (its temperatures and
   supplies, its limits, the paper's figures it quotes) are not judged; nor are whole numbers without a
   unit (counts of devices, samples, points), sizes, and figures in code spans: what the check does not
   read is not held. `tclsh flow/prose.tcl -from TSV` runs this alone (`-pex REPORT`: the run's PEX
   report, default beside the records' form in the build folder) and `-update` writes a run's figures
   into the bound ones. A design change therefore comes with its datasheets written again from its own
   records (`tclsh flow/characterize.tcl -from build/results/short.tsv`) and the documents' bound
   figures with them (`tclsh flow/prose.tcl -from build/results/short.tsv -update`).
11. every judged figure, block and planted fault against the list of figures not yet met (below), and
   the list's own test: removing any entry, or the records of any row, must fail the verdict.
12. the issues' cases: every case folder ../shared/cases/c-* (an independent check that an issue
   names) has its check tests/shared_cases/<case>.tcl, run in a build folder of its own; a case
   without its check fails. Each check runs the case's own command (the kit's DRC or LVS runner
   called directly and read by KLayout's own report readers, the planted bugs of the case applied to
   copies, ...) and holds the flow's figure, the committed datasheets and the list of unmet figures
   against what it finds.

One list of figures not yet met: tests/cases/known_failures.tsv (id, check, condition glob, best figure
so far and where it was measured or "not built", out-of-reach file or "-", reason naming the issue that
works on it by its title). It holds every spec row, block of the specification (LAY_DRC/LAY_LVS per
block) and planted fault of the md (id FAULT, check the fault's kind, condition the block; a fault file
says which one it plants with `# planted: <kind> <block>`) that the run does not meet or has not built.
The test command prints the whole list at its end: each entry's state, this run's worst figure, the best
figure so far and the reason; rows marked out of reach (a file with the analysis and three recorded
design attempts) print apart. A listed figure that fails prints as XFAIL and counts as skipped (never as
passed). Each of these fails the run: a listed figure that passes (XPASS); an entry that matches no
figure; an entry "not built" over a measured figure; an entry with a best figure over a row that lost
its records; a spec row, block or planted fault with neither a record nor an entry. Nothing else is
skipped. The datasheets print listed figures as "FAIL (not yet met: best so far ...; reason)" and rows
without a record as "not built". Both commands
install what they need (build/venv for plots, build/pex-venv for klayout-pex) from PyPI on first use.
`make help` lists the other targets (`hand`, `check`, `seq`, ...).

Bad input stops with a message (exit 2): an unknown kit (`PDK=nokit`, or a `PDK_ROOT` without
ihp-sg13g2), an unknown corner, an `-only` ID with no spec row, a block schematic with a net that
reaches only one device terminal (a MOS terminal left floating, which xschem netlists silently as
`net1`) or a pin that reaches nothing inside (xschem's exit 10 is explained from the netlist it wrote),
a fault file that matches no instance (checked by `flow::fault_precheck` before any bench runs),
`flow/stated.tcl` or `flow/prose.tcl` without its records file, `characterize.tcl -committed` or `-pex`
without `-compare`.
`make badinput` (`tclsh flow/badinput_test.tcl`) feeds each of these and checks the exit code and the
message; its schematics and fault file are in `tests/cases/bad/`. A wall-clock limit only stops a hung
tool (xschem, the hand analysis' ngspice) with the message "... hung on X: stopped after N s"; it never
passes or fails a figure. Every ngspice run is single-threaded (`set num_threads=1` in its .spiceinit).

## How to read the results

The checker (`tclsh flow/check.tcl -form short|full ?-only ID,ID? ?-corners tt,ss?`) prints one line
per measured figure and spec limit (`-only` measures only those IDs and stops on an ID that is neither
a spec row nor a supporting figure; `-corners` keeps only the PVT points of those MOS corners):

    ID  condition  measured  unit  limit  paper  PASS/FAIL  note

The condition is `corner/temperature/VDD` (`-40..125` for a temperature sweep, `1.08..1.32` for a supply
sweep, `mc/...` for Monte Carlo; the fuse-sense and top-level points add the resistor corner,
`.../res_typ|bcs|wcs`; the start-up points add the initial state, `.../ramp1us|ramp1ms|ramp10ms|zero|halfon|dip50us`).
`typ` limits apply at tt/27 C, `pvt` limits at every point. Lines marked `info` are supporting figures
with no spec row (REF_IQ, FS_RTRIP, FS_EPB, BIAS_RATIO, LATCH_TWR, ...). The paper's
figure (0.18 um, 1.5-2.5 V, -20..110 C) is printed beside ours as a comparison only. A spec row that no
record reaches (a block or bench not built yet) prints as FAIL with the value `missing`; a figure on the
known-failure list says so in its note.

- Short form (every landing): tt/27/1.20, ss/-40/1.08, ff/125/1.32 (fuse sense and top: with res_typ,
  res_bcs, res_wcs, the resistor corner that moves the trip furthest with each MOS extreme); a
  fixed-seed Monte Carlo of 10 samples (20 for the reference's trimmed global MC, which REF_TC judges
  too: ref::mc_n), and a 10-sample mismatch MC at each fuse-sense point for that point's envelope sigma.
- Full form (main job): 5 MOS corners x 3 temperatures x 3 supplies (fuse sense and top: x 3 resistor
  corners); Monte Carlo of 100; the per-point fuse-sense mismatch MC stays at 10 samples (fsense::mm_n).

`make spec-check` prints what each bench's `plan` says it simulates against the specification.

### One job queue, and what a run costs

Every run of the test command, the checker and the main job goes into one job queue (flow/queue.tcl):
`FLOW_JOBS` runs at a time (default: one per core, `nproc`), each in its own run folder, one thread per
ngspice run. A block's benches, a planted fault's check, each test step are tasks of their own (each in
its own Tcl interpreter and build folder, build/<run>/<block>); a task that runs tools waits while the
queue runs them with everybody else's, and a task starts as soon as what it reads is there (the
reference's REF_HAND waits for the hand analysis, the PEX for the reference's records, the layout test
for the layout's reports). The queue starts the run with the highest priority: its expected CPU seconds
plus what is expected to follow it (the rest of its task's chain of runs, and the tasks waiting for it).
The expectations are flow/run_costs.tsv, written by `make run-costs` from the last test command's time
table; they order the queue and never decide a verdict (a run not listed counts as 20 s).

Every run of the queue writes a time table to build/times/ (test.tsv for the test command,
characterize.tsv for the main job, check_<form>.tsv for the checker: task, group, run, CPU-s, wall,
start, end, exit code) and prints a summary: wall, CPU-s, efficiency (CPU-s / (FLOW_JOBS x wall)) and the
five longest runs. Each finished run prints a progress line, `[17/142] short:fsense fsense/mm_tt_27_1.20_typ_0 ... 42 s`.

What the test command costs (`.ci/run` on a clean clone beside shared/, empty HOME, pinned to 2 cores
with `taskset -c 0,1`, so FLOW_JOBS=2; this machine is a virtual one whose cores run at a speed that
varies with the host's load: the same top-level transient took 115 to 174 CPU-s in the runs below):

| run | `.ci/run` | test command | CPU-s | efficiency | the other 6 cores |
|---|---|---|---|---|---|
| before the queue, commit 0917236d (measured for the issue "Test command within 25 minutes on 2 cores") | 52.1 min | | 4870 | 0.78 | idle |
| commit d287a56, 2026-12-18 01:06 | 24.0 min | 1418 s | 2767 | 0.98 | the main job |
| commit 260b4d9, 2026-12-18 01:50 | 24.8 min | 1466 s | 2876 | 0.98 | the main job |
| commit 781cad1, 2026-12-18 02:36 | 26.8 min | 1584 s | 3119 | 0.99 | the main job |
| commit 57b28fe, 2026-12-18 03:07 | 27.8 min | 1642 s | 3245 | 0.99 | mostly idle (a 1-core run, then a second clean-clone run) |
| commit 52c0b76, 2026-12-18 03:38 | 23.5 min | 1387 s | 2739 | 0.99 | mostly idle (a 4-minute 6-core run) |
| commit e309f64, 2026-12-18 07:47 | 29.1 min | 1723 s | 3401 | 0.99 | idle |
| commit c884792, 2026-12-18 14:24 | 26.9 min | 1591 s | 3136 | 0.99 | idle |

(d287a56 still ran the top's half-step energy cases in the test, 159 CPU-s; 260b4d9 on, they run in the
main job.) By step at 781cad1 (CPU-s): fuse-sense short form 869, top short form 549, planted faults 522
(the fuse-sense input open 175 at tt, the two input-buffer faults 131 each, MR1 1 each: they stop
after the temperature sweep), reference layout with PEX 289, the top's equivalence case 264 (one
transient from 0 V at tt), layout test 213, latch 93, fuse-sense equivalence cases 84, reference 71,
hand analysis 70, PEX equivalence cases 52, input buffers 39, the rest 5. The queue keeps both cores
busy (efficiency 0.98-0.99 in the runs of d287a56 to c884792): the wall is the CPU time over two, so the
time left to gain is CPU. The
same work took 2739 CPU-s in the fastest of these runs and 3245 in the slowest (one transient from 0 V
at tt: 200 against 288 CPU-s); at the slower speed, which is about the speed of the measurement before
the queue (that transient took 237..267 s there), the test command is over the 25 minutes that the
issue "Test command within 25 minutes on 2 cores" asks for, and over its 20-minute target at either
speed. Since 52c0b76 the fuse-sense input-open fault stops after its trip deck (about 175 CPU-s less). At
e309f64 the test command has more to do: the hand analysis solves the reference's sizes itself (345
CPU-s, was about 70: the refined model in four rounds and the TC search in simulation), DRC runs the
antenna rules too (about 25 s a run), and step 12 runs the issues' cases (the kit's DRC and LVS on the
generated layout, independent start-up benches, planted copies: about 100 CPU-s together). At c884792
the test command also holds the figures in the documents' text (step 10 and its own test, step 1c) and
runs two more cases: a few CPU-s together; the run's 3136 CPU-s against 3401 at e309f64 is the spread
between runs (as above), not work taken out.

The main job (`make characterize`) runs through the same queue. Its first run with it (commit d287a56,
6 cores, `taskset -c 2-7`, FLOW_JOBS=6, the venvs made before) ran 1505 runs, 26070 CPU-s in 4501 s
(efficiency 0.97), until two errors of that commit stopped it before the top's phase 2: the top's phase
1 at a 100 ns step hit "Timestep too small" at ff/-40/1.08/res_bcs, and the PEX took the full form's
reference records as its schematic side (both fixed in 781cad1). The top's 135 phase-2 transients (about
130..175 CPU-s each on this machine) were not run: a whole main job with the queue has not been timed
yet, nor the main job before it (an estimate of about 3.5 hours on 6 cores, written at commit f36011d,
stood here).

Each block datasheet is written by `make characterize` from its `about.md` (what it is and what it must
meet) and the figures of that run; each names the form (short or full) and the commit of its records,
which the checker writes into the header of its `-out` file. Every datasheet holds every spec row of its
block, the summary (reports/datasheet.md) every row, LAY_DRC and LAY_LVS once per block.
`tclsh flow/characterize.tcl -from build/results/X.tsv ?-dump DIR?` rewrites the datasheets (and, with
the checker's `-dump` folder of that run, the plots) from an existing records file without running the
benches; `-outdir DIR -compare` writes them elsewhere and holds the committed ones against them (step 10
of the test command).

Each block folder holds its schematic, symbol, benches and `datasheet.md` (what it is, what it must
meet, what it measured). Generated files (netlists, decks, waveforms, GDS, the hand analysis'
`build/hand`, the sequencer bench's `build/seq`, the Verilator build of the sequencer, results, the
venvs) go to `build/` only, or to the folder `FLOW_BUILD` names. `PEX_VENV=<folder>` shares one
klayout-pex venv between build folders (an install takes minutes and 320 MB); by default each build
folder has its own.

## Layout of the repository

    blocks/<block>/   schematic (.sch), symbol (.sym), sizes (*_sizes.spice), bench/ (Tcl drivers + SPICE
                      templates), about.md, datasheet.md (generated)
    blocks/ref/hand/  Python hand analysis (eqs. 3, 5, 11, 12, and the same equations solved node by
                      node with EKV fits per geometry, which set K(MR1) and K(MN7)) -> blocks/ref/ref_sizes.spice
    blocks/seq/       Verilog read sequencer and its Icarus bench
    spec/             the specification table
    top/              top-level schematic (generated from the block symbols by gen_top_sch.tcl) and its bench
    flow/             Tcl: netlist, simulate, check, characterize, test
    tests/cases/      planted faults and inputs the project writes itself
    reports/          generated datasheet summary

References: the documents in ../shared/seeds, listed with their titles in its INDEX.md, cited by title and section: Zhang et al., "A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors", the scheme the reference follows; Shabani and Pirmoradian, "Design a Voltage Reference Circuit Without Using Bipolar Transistors", a second all-MOS reference for comparison.
