# Reference layout: measured figures

Run of 2026-12-17 on the work tree after the start-up change (a current comparator MS4/MS5/MS3 on
node s, kicks MS2 into d and MS9 into VREF, clamp MS6..MS8 on s; MS2A..C gone; CC 45 x 45 um now from
d to VSS). Regenerate with `make gds drc lvs pex` after any change.

Floorplan (gen.py): MS4 (5/10 PMOS, gate PBIAS) and the clamp diode MS6 (4/1 PMOS, body VDD) in the
mirror's VDD well, right of its end dummy, before MS1A/B; MS5 and MS3 side by side in one NMOS segment
after the MR1 chain, with the clamp diodes MS7 and MS8; the followers MS2 (0.6/2) and MS9 (0.3/2) in
one NMOS segment after the loop pairs. No device lands in the extra row. CC's bottom plate (Metal5) is
on VSS, strapped to the VSS trunk; a supply that is also a capacitor net gets one trunk.

| check | result |
| --- | --- |
| DRC, kit deck, full, `--no_density` (antenna rules: not run by this flow yet) | **0** violations |
| LVS, `run_lvs.py --run_mode=deep`, lvsdb read by `lvs_check.py` | **MATCH**: every device pair (schematic instances and the declared dummies) with equal W/L, among them MS2 0.6/2, MS3 2.5/5, MS4 5/10, MS5 0.5/5, MS6 4/1, MS7 1/10, MS8 0.5/10, MS9 0.3/2; CC 45 x 45 um |
| Area (bounding box) | 132.1 x 108.2 um = **14 289 um2** (120.8 x 104.5 um before the start-up change) |
| layout faults (`make layout-test`) | 6 passed, 0 failed (clean layout DRC 0 and MATCH; MR1 x2, open VREF gate, short c-d caught by LVS; 0.15 um Activ gap by DRC Act.b) |
| PEX, klayout-pex 2.5D RC, TICER 10 ps | 69 MOS (with dummies), 429 R, 7 835 C; nets named after the schematic from kpex's LVS |
| PEX_REF | **pass**: Vref tt/27/1.20 schematic 0.62696 V, layout 0.62659 V, **-0.375 mV** (limit 2 mV); REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist |

Benches on the extracted netlist (short form, nominal trim), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 26.2 ppm/C | 25.5 ppm/C |
| REF_TC | ss/-40..125/1.08 | 16.3 ppm/C | 17.3 ppm/C |
| REF_TC | ff/-40..125/1.32 | 86.0 ppm/C | 85.5 ppm/C |
| REF_LR | tt / ss / ff | 0.167 / 2.650 / 2.681 mV/V | 0.158 / 2.652 / 2.674 mV/V |
| REF_PSRR100 | tt/27 1.08, 1.20 V | -78.9, -74.8 dB | -79.6, -75.2 dB |
| REF_PSRR100 | ss/-40 1.08, 1.20 V | -48.2, -52.2 dB | -48.2, -52.2 dB |
| REF_PSRR100 | ff/125 1.08, 1.20 V | -49.2, -51.5 dB | -49.2, -51.6 dB |

REF_TSTART (us; limit 20 at tt, 50 at the corners; ramp1ms and ramp10ms settle before VDD crosses
1.08 V and read 0 on both netlists):

| case | tt/27/1.20 sch | tt layout | ss/-40/1.08 sch | ss layout | ff/125/1.32 sch | ff layout |
| --- | --- | --- | --- | --- | --- | --- |
| ramp1us | 14.46 | 15.00 | 22.91 | 25.82 | 18.19 | 18.69 |
| zero | 14.59 | 15.14 | 23.09 | 26.01 | 18.29 | 18.80 |
| halfon | 13.68 | 14.39 | 20.63 | 23.73 | 16.69 | 17.46 |
| vrefhigh | 13.00 | 15.68 | 32.90 | 33.03 | 13.89 | 16.86 |
| dhigh | 13.51 | 16.23 | 32.75 | 32.83 | 13.53 | 17.76 |
| shigh | 14.48 | 14.94 | 22.78 | 25.45 | 18.21 | 18.62 |
| khigh | 13.09 | 14.15 | 19.24 | 20.15 | 13.01 | 12.71 |
| allhigh | 16.76 | **19.46** | 7.69 | 7.95 | 17.76 | 18.48 |
| dip50us | 13.00 | 13.57 | 29.60 | 31.21 | 18.20 | 18.70 |

The extracted netlist is slower by up to 2.7 us at tt: its case "every loop node at VDD" (allhigh) is
0.54 us inside the 20 us limit. The first version of the new start-up (without the clamp and MS9)
read 18.5 us on the schematic and 21.8 us on the extracted netlist at tt: Vref overshot by +1.03 %
after the release, just outside the 1 % band; removing the parasitic capacitance of one net group at a
time put the cause in the capacitance spread over the loop, not in the start-up wiring (21 fF on s and k).

Area: the 45 x 45 um MIM (2 025 um2) sits over the rows and costs no area; the paper's 0.0038 mm2 is
for its own sizes in 0.18 um, without the dummies and rings.

Sensitivity found on the way (earlier sizes): drawing MP3 (20 um) as 4 x 5 um fingers instead of one
finger moved the box TC at tt from 448 to 790 ppm/C in simulation, so the generator keeps every device
as the schematic draws it.
