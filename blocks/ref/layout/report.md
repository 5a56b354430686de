# Reference layout: measured figures

The figures below are from the test command's run of commit cfbc0e0 (`make test`, short form, FLOW_JOBS=8,
2026-12-18): the layout of that commit's schematic and sizes, drawn by `gen.py`, with the antenna
protection MANT0..4, the dummies drawn in ref.sch, the VREF capacitor CVREF and the core widths the hand
analysis now computes (mr1_w 1.260, mn7_w 1.385, mn3_w = mn6_w 7.890 um). Regenerate with
`make gds drc lvs pex` after any change; the test command remakes all of it.

Floorplan (gen.py): MS4 (5/10 PMOS, gate PBIAS) and the clamp diode MS6 (4/1 PMOS, body VDD) in the
mirror's VDD well, right of its end dummy MDP9, then MS1A/B, MS11 and MS12A/B (turned, W 0.15 um); MS5
and MS3 side by side in one NMOS segment after the MR1 chain, with the clamp diodes MS7 and MS8; the
followers MS2 (0.6/2) and MS9 (0.3/2) and the inverter MS10 (0.3/2) in one NMOS segment after the loop
pairs; MANT0..4 beside the trim switches. No device lands in the extra row. CC (45 x 45 um) and CVREF
(26 x 26 um) over the rows, CVREF above CC; both bottom plates (Metal5) on VSS, strapped to the VSS trunk.

| check | result |
| --- | --- |
| DRC, the kit's full deck with its antenna rules (`--antenna`), `--no_density` | **0** violations (893 rules listed, the 31 antenna rules among them) |
| LVS, `run_lvs.py --run_mode=deep` against the schematic alone, lvsdb read by `lvs_check.py` | **MATCH**: 62 device pairs after parallel combination, 73 schematic devices (16 of them dummies, every terminal on one net), every pair with equal W/L; CC 45 x 45 um, CVREF 26 x 26 um |
| Area (bounding box) | 137.9 x 109.7 um = **15 127 um2** |
| planted layout bugs and gate cases (`make layout-test`, in the same run) | every planted bug caught and every gate case stopped or read as it must (test command, step 8): among them the antenna protection cut off (DRC: 30 Ant.b items, 5 per metal from Metal2 up), the dummy MDP9 left out (LVS alone), a report without the antenna rules (stops) |
| PEX, klayout-pex 2.5D RC, TICER 10 ps | 80 device lines (MOS with dummies, the two MIMs), 494 R, 9 258 C; nets named after the schematic from kpex's LVS |
| PEX_REF | **pass**: Vref tt/27/1.20 schematic 0.61982 V, layout 0.61946 V, **-0.364 mV** (limit 2 mV); REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist |

Benches on the extracted netlist (short form, nominal trim), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 39.51 ppm/C | 41.48 ppm/C |
| REF_TC | ss/-40..125/1.08 | 30.01 ppm/C | 31.78 ppm/C |
| REF_TC | ff/-40..125/1.32 | 74.45 ppm/C | 74.06 ppm/C |
| REF_LR | tt / ss / ff | 0.190 / 2.449 / 2.866 mV/V | 0.181 / 2.451 / 2.857 mV/V |
| REF_PSRR100 | tt/27 1.08, 1.20 V | -76.0, -73.8 dB | -76.5, -74.2 dB |
| REF_PSRR100 | ss/-40 1.08, 1.20 V | -47.4, -53.0 dB | -47.4, -53.0 dB |
| REF_PSRR100 | ff/125 1.08, 1.20 V | -48.7, -50.9 dB | -48.8, -51.0 dB |

REF_TSTART (us; limit 20 at tt, 50 at the corners; ramp1ms and ramp10ms settle before VDD crosses
1.08 V and read 0 on both netlists; VREF carries CVREF and nothing else, as in the product):

| case | tt/27/1.20 sch | tt layout | ss/-40/1.08 sch | ss layout | ff/125/1.32 sch | ff layout |
| --- | --- | --- | --- | --- | --- | --- |
| ramp1us | 15.55 | 16.39 | 17.27 | 18.09 | 20.34 | 21.51 |
| zero | 15.68 | 16.53 | 17.45 | 18.28 | 20.63 | 21.59 |
| halfon | 14.45 | 15.46 | 16.62 | 17.66 | 17.74 | 18.65 |
| vrefhigh | 12.61 | 16.77 | 16.16 | 15.82 | 15.01 | 20.78 |
| dhigh | 12.89 | 16.79 | 16.07 | 15.70 | 15.64 | 21.56 |
| shigh | 15.59 | 16.32 | 17.31 | 17.84 | 20.56 | 21.38 |
| khigh | 13.81 | 14.69 | 16.20 | 17.73 | 17.08 | 18.83 |
| allhigh | 14.66 | 14.87 | 8.43 | 8.77 | 16.51 | 22.88 |
| dip50us | 13.52 | 14.12 | 10.78 | 13.96 | 16.98 | 21.72 |

The extracted netlist is slower by up to 4.2 us at tt (16.8 us worst, 3.2 us inside the 20 us limit)
and 6.4 us at ff/125/1.32 (every loop node at VDD: 22.9 us against 50). The first version of the new
start-up (without the clamp, MS9 and MS12)
read 18.5 us on the schematic and 21.8 us on the extracted netlist at tt: Vref overshot by +1.03 %
after the release, just outside the 1 % band; removing the parasitic capacitance of one net group at a
time put the cause in the capacitance spread over the loop, not in the start-up wiring (21 fF on s and k).

Solver of the extracted-netlist benches (`make pex` runs of 2026-12-18 in one build folder, pinned to
2 cores, `FLOW_JOBS=2`; "before": the work tree of commit 338c20b, "after": with the start-up
transients on the extracted netlist run with `.option klu`): the benches on the extracted netlist took
620.0 CPU-s (332 s wall) before and 149.4 CPU-s (92 s wall, part of it beside a layout test on the
same cores) after; the schematic side 26.7 and 27.3 CPU-s (default solver in both). Every figure of
the report, the 45 pairs above and Vref of both netlists, read the same to the four digits the
report prints. Tried on the way, in the same build folder: KLU with `noopiter` (which also avoids the
singular-matrix warning of KLU's first operating-point step) gave 124.9 CPU-s but moved the .ic
start-up cases (ss/-40/1.08 allhigh 7.91 -> 18.79 us, tt/27/1.20 halfon 14.53 -> 15.76 us), so it is not
used; the dc and ac decks stay on the default solver until flow::ngspice accepts that recovered
warning as flow::run_parallel does. The equivalence cases (`tclsh flow/layout.tcl equiv`) hold KLU
against the default solver at tt/27/1.20 (run of 2026-12-18 in the same build folder, after the "after"
run): zero 15.4112 us with both (1.7e-6 relative apart), allhigh 14.9153 us with both (1.8e-8 apart),
against a tolerance of 1e-3 relative.

Area: the 45 x 45 um MIM (2 025 um2) sits over the rows and costs no area; the paper's 0.0038 mm2 is
for its own sizes in 0.18 um, without the dummies and rings.

Sensitivity found on the way (earlier sizes): drawing MP3 (20 um) as 4 x 5 um fingers instead of one
finger moved the box TC at tt from 448 to 790 ppm/C in simulation, so the generator keeps every device
as the schematic draws it.
