# Reference layout: measured figures

The figures below are of the layout of the schematic and sizes as they now are, drawn by `gen.py`,
with the antenna protection MANT0..4, the dummies drawn in ref.sch, the VREF capacitor CVREF and the
core widths the hand analysis now computes (mr1_w 1.260 um<!--in blocks/ref/ref_sizes.spice mr1_w-->,
mn7_w 1.385 um<!--in blocks/ref/ref_sizes.spice mn7_w-->,
mn3_w = mn6_w 7.890 um<!--in blocks/ref/ref_sizes.spice mn6_w-->). Regenerate with `make gds drc lvs pex`
after any change; the test command remakes all of it. Every figure below that a record of the test
command's run holds (the DRC count, PEX_REF, the benches on both netlists) is bound to that record by a
tag in the source of this page, and `flow/prose.tcl` holds it against every run in step 10 of the test
command. Figures that no record holds name the run they come from: the area, the LVS and extraction
counts and the layout test are the test command's run of commit f2898b8 (`make test`, short form,
FLOW_JOBS=8, 2026-12-18); the studies further down name their own.

Floorplan (gen.py): MS4 (5/10 PMOS, gate PBIAS) and the clamp diode MS6 (4/1 PMOS, body VDD) in the
mirror's VDD well, right of its end dummy MDP9, then MS1A/B, MS11 and MS12A/B (turned, W 0.15 um); MS5
and MS3 side by side in one NMOS segment after the MR1 chain, with the clamp diodes MS7 and MS8; the
followers MS2 (0.6/2) and MS9 (0.3/2) and the inverter MS10 (0.3/2) in one NMOS segment after the loop
pairs; MANT0..4 beside the trim switches. No device lands in the extra row. CC (45 x 45 um) and CVREF
(26 x 26 um) over the rows, CVREF above CC; both bottom plates (Metal5) on VSS, strapped to the VSS trunk.

Checks of the test command's run of commit f2898b8 (the DRC count and PEX_REF bound to its records;
the rest as that run printed it):

| check | result |
| --- | --- |
| DRC, the kit's full deck with its antenna rules (`--antenna`), `--no_density` | **0<!--run LAY_DRC block ref-->** violations (893 rules listed, the 31 antenna rules among them) |
| LVS, `run_lvs.py --run_mode=deep` against the schematic alone, lvsdb read by `lvs_check.py` | **MATCH**: 62 device pairs after parallel combination, 73 schematic devices (16 of them dummies, every terminal on one net), every pair with equal W/L; CC 45 x 45 um, CVREF 26 x 26 um |
| Area (bounding box, as gen.py printed it) | 137.92 x 109.68 um = **15127 um2** |
| planted layout bugs and gate cases (`make layout-test`, in the same run) | every planted bug caught and every gate case stopped or read as it must (test command, step 8: 36 passed, 0 failed): among them the antenna protection cut off (DRC: 30 Ant.b items, 5 per metal from Metal2 up), the dummy MDP9 left out (LVS alone), a report without the antenna rules (stops) |
| PEX, klayout-pex 2.5D RC, TICER 10 ps<!--in flow/layout.tcl tau--> | 80 device lines (MOS with dummies, the two MIMs), 494 R, 9258 C; nets named after the schematic from kpex's LVS |
| PEX_REF | **pass**: Vref tt/27/1.20 schematic 0.61982 V<!--run PEX_REF pex tt/27/1.20 #3-->, layout 0.61946 V<!--run PEX_REF pex tt/27/1.20 #4-->, **-0.364 mV<!--run PEX_REF pex tt/27/1.20 #5-->** (limit 2 mV); REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist |

Benches on the extracted netlist (short form, nominal trim), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 39.51 ppm/C<!--run pex REF_TC tt/-40..125/1.20 schematic--> | 41.48 ppm/C<!--run pex REF_TC tt/-40..125/1.20 layout--> |
| REF_TC | ss/-40..125/1.08 | 30.01 ppm/C<!--run pex REF_TC ss/-40..125/1.08 schematic--> | 31.78 ppm/C<!--run pex REF_TC ss/-40..125/1.08 layout--> |
| REF_TC | ff/-40..125/1.32 | 74.45 ppm/C<!--run pex REF_TC ff/-40..125/1.32 schematic--> | 74.06 ppm/C<!--run pex REF_TC ff/-40..125/1.32 layout--> |
| REF_LR | tt/27/1.08..1.32 | 0.190 mV/V<!--run pex REF_LR tt/27/1.08..1.32 schematic--> | 0.181 mV/V<!--run pex REF_LR tt/27/1.08..1.32 layout--> |
| REF_LR | ss/-40/1.08..1.32 | 2.449 mV/V<!--run pex REF_LR ss/-40/1.08..1.32 schematic--> | 2.451 mV/V<!--run pex REF_LR ss/-40/1.08..1.32 layout--> |
| REF_LR | ff/125/1.08..1.32 | 2.866 mV/V<!--run pex REF_LR ff/125/1.08..1.32 schematic--> | 2.857 mV/V<!--run pex REF_LR ff/125/1.08..1.32 layout--> |
| REF_PSRR100 | tt/27/1.08 | -76.0 dB<!--run pex REF_PSRR100 tt/27/1.08 schematic--> | -76.5 dB<!--run pex REF_PSRR100 tt/27/1.08 layout--> |
| REF_PSRR100 | tt/27/1.20 | -73.8 dB<!--run pex REF_PSRR100 tt/27/1.20 schematic--> | -74.2 dB<!--run pex REF_PSRR100 tt/27/1.20 layout--> |
| REF_PSRR100 | ss/-40/1.08 | -47.4 dB<!--run pex REF_PSRR100 ss/-40/1.08 schematic--> | -47.4 dB<!--run pex REF_PSRR100 ss/-40/1.08 layout--> |
| REF_PSRR100 | ss/-40/1.20 | -53.0 dB<!--run pex REF_PSRR100 ss/-40/1.20 schematic--> | -53.0 dB<!--run pex REF_PSRR100 ss/-40/1.20 layout--> |
| REF_PSRR100 | ff/125/1.08 | -48.7 dB<!--run pex REF_PSRR100 ff/125/1.08 schematic--> | -48.8 dB<!--run pex REF_PSRR100 ff/125/1.08 layout--> |
| REF_PSRR100 | ff/125/1.20 | -50.9 dB<!--run pex REF_PSRR100 ff/125/1.20 schematic--> | -51.0 dB<!--run pex REF_PSRR100 ff/125/1.20 layout--> |

REF_TSTART (us; limit 20 at tt, 50 at the corners; ramp1ms and ramp10ms settle before VDD crosses
1.08 V and read 0 on both netlists; VREF carries CVREF and nothing else, as in the product):

| case | tt/27/1.20 sch | tt layout | ss/-40/1.08 sch | ss layout | ff/125/1.32 sch | ff layout |
| --- | --- | --- | --- | --- | --- | --- |
| ramp1us | 15.55<!--run pex REF_TSTART tt/27/1.20/ramp1us schematic--> | 16.39<!--run pex REF_TSTART tt/27/1.20/ramp1us layout--> | 17.27<!--run pex REF_TSTART ss/-40/1.08/ramp1us schematic--> | 18.09<!--run pex REF_TSTART ss/-40/1.08/ramp1us layout--> | 20.34<!--run pex REF_TSTART ff/125/1.32/ramp1us schematic--> | 21.51<!--run pex REF_TSTART ff/125/1.32/ramp1us layout--> |
| zero | 15.68<!--run pex REF_TSTART tt/27/1.20/zero schematic--> | 16.53<!--run pex REF_TSTART tt/27/1.20/zero layout--> | 17.45<!--run pex REF_TSTART ss/-40/1.08/zero schematic--> | 18.28<!--run pex REF_TSTART ss/-40/1.08/zero layout--> | 20.63<!--run pex REF_TSTART ff/125/1.32/zero schematic--> | 21.59<!--run pex REF_TSTART ff/125/1.32/zero layout--> |
| halfon | 14.45<!--run pex REF_TSTART tt/27/1.20/halfon schematic--> | 15.46<!--run pex REF_TSTART tt/27/1.20/halfon layout--> | 16.62<!--run pex REF_TSTART ss/-40/1.08/halfon schematic--> | 17.66<!--run pex REF_TSTART ss/-40/1.08/halfon layout--> | 17.74<!--run pex REF_TSTART ff/125/1.32/halfon schematic--> | 18.65<!--run pex REF_TSTART ff/125/1.32/halfon layout--> |
| vrefhigh | 12.61<!--run pex REF_TSTART tt/27/1.20/vrefhigh schematic--> | 16.77<!--run pex REF_TSTART tt/27/1.20/vrefhigh layout--> | 16.16<!--run pex REF_TSTART ss/-40/1.08/vrefhigh schematic--> | 15.82<!--run pex REF_TSTART ss/-40/1.08/vrefhigh layout--> | 15.01<!--run pex REF_TSTART ff/125/1.32/vrefhigh schematic--> | 20.78<!--run pex REF_TSTART ff/125/1.32/vrefhigh layout--> |
| dhigh | 12.89<!--run pex REF_TSTART tt/27/1.20/dhigh schematic--> | 16.79<!--run pex REF_TSTART tt/27/1.20/dhigh layout--> | 16.07<!--run pex REF_TSTART ss/-40/1.08/dhigh schematic--> | 15.70<!--run pex REF_TSTART ss/-40/1.08/dhigh layout--> | 15.64<!--run pex REF_TSTART ff/125/1.32/dhigh schematic--> | 21.56<!--run pex REF_TSTART ff/125/1.32/dhigh layout--> |
| shigh | 15.59<!--run pex REF_TSTART tt/27/1.20/shigh schematic--> | 16.32<!--run pex REF_TSTART tt/27/1.20/shigh layout--> | 17.31<!--run pex REF_TSTART ss/-40/1.08/shigh schematic--> | 17.84<!--run pex REF_TSTART ss/-40/1.08/shigh layout--> | 20.56<!--run pex REF_TSTART ff/125/1.32/shigh schematic--> | 21.38<!--run pex REF_TSTART ff/125/1.32/shigh layout--> |
| khigh | 13.81<!--run pex REF_TSTART tt/27/1.20/khigh schematic--> | 14.69<!--run pex REF_TSTART tt/27/1.20/khigh layout--> | 16.20<!--run pex REF_TSTART ss/-40/1.08/khigh schematic--> | 17.73<!--run pex REF_TSTART ss/-40/1.08/khigh layout--> | 17.08<!--run pex REF_TSTART ff/125/1.32/khigh schematic--> | 18.83<!--run pex REF_TSTART ff/125/1.32/khigh layout--> |
| allhigh | 14.66<!--run pex REF_TSTART tt/27/1.20/allhigh schematic--> | 14.87<!--run pex REF_TSTART tt/27/1.20/allhigh layout--> | 8.43<!--run pex REF_TSTART ss/-40/1.08/allhigh schematic--> | 8.77<!--run pex REF_TSTART ss/-40/1.08/allhigh layout--> | 16.51<!--run pex REF_TSTART ff/125/1.32/allhigh schematic--> | 22.88<!--run pex REF_TSTART ff/125/1.32/allhigh layout--> |
| dip50us | 13.52<!--run pex REF_TSTART tt/27/1.20/dip50us schematic--> | 14.12<!--run pex REF_TSTART tt/27/1.20/dip50us layout--> | 10.78<!--run pex REF_TSTART ss/-40/1.08/dip50us schematic--> | 13.96<!--run pex REF_TSTART ss/-40/1.08/dip50us layout--> | 16.98<!--run pex REF_TSTART ff/125/1.32/dip50us schematic--> | 21.72<!--run pex REF_TSTART ff/125/1.32/dip50us layout--> |

The extracted netlist is slower at tt, most in vrefhigh
(12.61 us<!--run pex REF_TSTART tt/27/1.20/vrefhigh schematic--> ->
16.77 us<!--run pex REF_TSTART tt/27/1.20/vrefhigh layout-->); its slowest tt case, dhigh at
16.79 us<!--run pex REF_TSTART tt/27/1.20/dhigh layout-->, stays inside the 20 us limit. At
ff/125/1.32 the largest step is with every loop node at VDD (allhigh,
16.51 us<!--run pex REF_TSTART ff/125/1.32/allhigh schematic--> ->
22.88 us<!--run pex REF_TSTART ff/125/1.32/allhigh layout-->, against 50).

The first version of the start-up of commit f8a27a9, before its clamp and MS9 were added (MS12 came
with ff9eb8b), read 18.5 us on the schematic and 21.8 us on the extracted netlist at tt: Vref overshot
by +1.03 % after the release, just outside the 1 % band; removing the parasitic capacitance of one net
group at a time put the cause in the capacitance spread over the loop, not in the start-up wiring
(21 fF on s and k).

Solver of the extracted-netlist benches (`make pex` runs of 2026-12-18 for commit b022080, in one build
folder, pinned to 2 cores, `FLOW_JOBS=2`; "before": the work tree of commit 338c20b, "after": with the
start-up transients on the extracted netlist run with `.option klu`): the benches on the extracted
netlist took 620.0 CPU-s (332 s wall) before and 149.4 CPU-s (92 s wall, part of it beside a layout
test on the same cores) after; the schematic side 26.7 and 27.3 CPU-s (default solver in both). Every
figure of the report, the 45 pairs above and Vref of both netlists, read the same to the four digits
the report prints. Tried on the way to b022080, in the same build folder: KLU with `noopiter` (which
also avoids the singular-matrix warning of KLU's first operating-point step) gave 124.9 CPU-s but moved
the .ic start-up cases (ss/-40/1.08 allhigh 7.91 -> 18.79 us, tt/27/1.20 halfon 14.53 -> 15.76 us), so
it is not used; the dc and ac decks stay on the default solver until flow::ngspice accepts that
recovered warning as flow::run_parallel does. The equivalence cases (`tclsh flow/layout.tcl equiv`)
hold KLU against the default solver at tt/27/1.20 (run of 2026-12-18 for b022080 in the same build
folder, after the "after" run): zero 15.4112 us with both (1.7e-6 relative apart), allhigh 14.9153 us
with both (1.8e-8 apart), against a tolerance of 1e-3 relative. In step 9 of the test command's run of
f2898b8 they read zero 16.531 us (default) against 16.5309 us (KLU), allhigh 14.8741 us with both.

Area: the 45 x 45 um MIM (2 025 um2) sits over the rows and costs no area; the paper's 0.0038 mm2 is
for its own sizes in 0.18 um, without the dummies and rings.

Sensitivity found on the way (earlier sizes, written at commit 298b844): drawing MP3 (20 um) as
4 x 5 um fingers instead of one finger moved the box TC at tt from 448 to 790 ppm/C in simulation, so
the generator keeps every device as the schematic draws it.
