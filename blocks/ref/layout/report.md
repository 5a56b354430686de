# Reference layout: measured figures

Schematic and sizes as in the work tree at the time of the run (ref.sch with MN8A..D and MS2A..C,
mirror W = 20 um, CC 45 x 45 um). Regenerate with `make gds drc lvs pex` after any change.

| check | result |
| --- | --- |
| DRC, kit deck, full (862 rule categories, extra rules on), `--no_density` | **0** violations |
| LVS, `run_lvs.py --run_mode=deep`, lvsdb read by `lvs_check.py` | **MATCH**: circuit, 4 pins, 38 device pairs (33 schematic instances and 14 dummies, parallel units combined), every W/L equal, 0 warnings |
| Area (bounding box) | 122.7 x 83.3 um = **10 217 um2 = 0.0102 mm2**; paper 0.0038 mm2 (2.7x) |
| PEX, klayout-pex 2.5D RC, TICER 10 ps | 56 MOS (incl. dummies), 355 R, 5 239 C; Vref tt/27/1.20: schematic 0.62869 V, layout 0.62832 V, **-0.38 mV** (limit 2 mV); unreduced netlist 0.62832 V too |
| PEX_REF | **pass** |
| `make layout-test` | 6 passed, 0 failed (clean DRC + LVS; MR1 x2, open VREF, short c-d caught by LVS; 0.15 um Activ gap caught by DRC Act.b); about 1 min |

Benches on the extracted netlist (short form), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 26.2 ppm/C | 25.6 ppm/C |
| REF_TC | ss/-40..125/1.08 | 18.4 ppm/C | 20.0 ppm/C |
| REF_TC | ff/-40..125/1.32 | 93.3 ppm/C | 92.7 ppm/C |
| REF_LR | tt / ss / ff | 0.400 / 1.685 / 2.773 mV/V | 0.389 / 1.694 / 2.757 mV/V |
| REF_PSRR100 | tt/27 1.08, 1.20 V | -55.1, -55.2 dB | -55.1, -55.2 dB |
| REF_PSRR100 | ff/125 1.08, 1.20 V | -47.4, -48.6 dB | -47.4, -48.6 dB |
| REF_TSTART | tt / ss / ff, 1 us ramp | 18.4 / 28.6 / 20.2 us | 17.4 / 25.9 / 20.5 us |

Area: the drawn gate area alone is 2 170 um2 (the six 20/10 mirror PMOS are 1 200 um2), plus 14
dummies, guard rings around every row and well, and one routing channel per row. The 45 x 45 um MIM
(2 025 um2) sits over the rows and costs no area. The paper's 0.0038 mm2 is for its own sizes
in 0.18 um, without the dummies and rings.

Sensitivity found on the way (earlier sizes): drawing MP3 (20 um) as 4 x 5 um fingers instead of one
finger moved the box TC at tt from 448 to 790 ppm/C in simulation, so the generator keeps every device
as the schematic draws it.
