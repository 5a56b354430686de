# Reference layout: measured figures

Run of 2026-12-17 on the work tree after the start-up change (a current comparator MS4/MS5/MS3 on
node s, kicks MS2 into d and MS9 into VREF, clamp MS6..MS8 on s, PMOS kick MS12A/B into d through the
inverter MS10/MS11; MS2A..C gone; CC 45 x 45 um now from d to VSS). Regenerate with
`make gds drc lvs pex` after any change.

Floorplan (gen.py): MS4 (5/10 PMOS, gate PBIAS) and the clamp diode MS6 (4/1 PMOS, body VDD) in the
mirror's VDD well, right of its end dummy, then MS1A/B, MS11 and MS12A/B (turned, W 0.15 um); MS5 and
MS3 side by side in one NMOS segment after the MR1 chain, with the clamp diodes MS7 and MS8; the
followers MS2 (0.6/2) and MS9 (0.3/2) and the inverter MS10 (0.3/2) in one NMOS segment after the loop
pairs. No device lands in the extra row. CC's bottom plate (Metal5) is
on VSS, strapped to the VSS trunk; a supply that is also a capacitor net gets one trunk.

| check | result |
| --- | --- |
| DRC, kit deck, full, `--no_density` (antenna rules: not run by this flow yet) | **0** violations |
| LVS, `run_lvs.py --run_mode=deep`, lvsdb read by `lvs_check.py` | **MATCH**: every device pair (schematic instances and the declared dummies) with equal W/L, among them MS2 0.6/2, MS3 2.5/5, MS4 5/10, MS5 0.5/5, MS6 4/1, MS7 1/10, MS8 0.5/10, MS9 0.3/2, MS10 0.3/2, MS11 0.15/10, MS12A/B 0.15/20; CC 45 x 45 um |
| Area (bounding box) | 137.9 x 110.3 um = **15 211 um2** (120.8 x 104.5 um before the start-up change) |
| planted layout bugs and gate cases (`make layout-test` on the work tree of commit d8f70dc with the step-down cases and the one-item DRC gate) | 32 passed, 0 failed: clean layout DRC 0 and MATCH; MR1 x2, open VREF gate, short c-d caught by LVS; 0.15 um Activ gap by DRC Act.b (3 violations); MP8 W 20.005 and L 10.005 um, CC 45.005 um, each in a layout copy (DRC 0) and in a schematic copy, and MP8 W 19.995, L 9.995 um and CC 44.995 um in a schematic copy, caught by LVS (device pair MatchWithWarning); VREF/PBIAS swapped in the `.subckt` line caught by the interface check (KLayout alone: MATCH); the VREF/PBIAS pin labels exchanged caught by the pin-name check (KLayout alone: MATCH; DRC 0); 14 gate cases (removed or garbled lvsdb, lyrdb, GDS, kpex output) each stopped with its reason; the clean report with one Act.b item added read as 1 violation |
| PEX, klayout-pex 2.5D RC, TICER 10 ps | 73 MOS (with dummies), 445 R, 8 339 C; nets named after the schematic from kpex's LVS |
| PEX_REF | **pass**: Vref tt/27/1.20 schematic 0.62696 V, layout 0.62659 V, **-0.370 mV** (limit 2 mV); REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist |

Benches on the extracted netlist (short form, nominal trim), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 26.1 ppm/C | 25.4 ppm/C |
| REF_TC | ss/-40..125/1.08 | 16.2 ppm/C | 17.3 ppm/C |
| REF_TC | ff/-40..125/1.32 | 85.7 ppm/C | 85.1 ppm/C |
| REF_LR | tt / ss / ff | 0.167 / 2.650 / 2.711 mV/V | 0.157 / 2.653 / 2.705 mV/V |
| REF_PSRR100 | tt/27 1.08, 1.20 V | -78.9, -74.8 dB | -79.6, -75.2 dB |
| REF_PSRR100 | ss/-40 1.08, 1.20 V | -48.2, -52.2 dB | -48.2, -52.2 dB |
| REF_PSRR100 | ff/125 1.08, 1.20 V | -49.1, -51.4 dB | -49.1, -51.5 dB |

REF_TSTART (us; limit 20 at tt, 50 at the corners; ramp1ms and ramp10ms settle before VDD crosses
1.08 V and read 0 on both netlists):

| case | tt/27/1.20 sch | tt layout | ss/-40/1.08 sch | ss layout | ff/125/1.32 sch | ff layout |
| --- | --- | --- | --- | --- | --- | --- |
| ramp1us | 14.59 | 15.27 | 16.60 | 17.49 | 18.48 | 19.02 |
| zero | 14.72 | 15.41 | 16.78 | 17.68 | 18.59 | 19.13 |
| halfon | 13.70 | 14.53 | 15.84 | 17.03 | 16.93 | 17.78 |
| vrefhigh | 12.72 | 15.92 | 16.52 | 16.36 | 15.18 | 15.26 |
| dhigh | 12.95 | 13.01 | 16.42 | 16.17 | 15.69 | 16.05 |
| shigh | 14.62 | 15.20 | 16.65 | 17.24 | 18.50 | 18.93 |
| khigh | 13.28 | 14.07 | 13.10 | 16.97 | 16.30 | 18.15 |
| allhigh | 14.63 | 14.92 | 7.66 | 7.91 | 16.62 | **21.88** |
| dip50us | 12.96 | 13.54 | 11.28 | 14.47 | 18.50 | 19.04 |

The extracted netlist is slower by up to 3.2 us at tt (15.9 us worst, 4.1 us inside the 20 us limit)
and 5.3 us at ff/125/1.32 (every loop node at VDD: 21.9 us against 50). The first version of the new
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
