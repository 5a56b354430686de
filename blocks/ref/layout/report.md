# Reference layout: measured figures

Schematic and sizes as in the work tree at the time of the run (ref.sch with MN8A..D, MS2A..C and the
5-bit trim MP2T0..4 / MSW0..4, MP3 16 um, mirror W = 20 um, CC 45 x 45 um), from the full-form
check of commit 9ad8336 (the layout checks and PEX are the same in the short form). Regenerate with `make gds drc lvs pex` after any change.

| check | result |
| --- | --- |
| DRC, kit deck, full (862 rule categories, extra rules on), `--no_density` | **0** violations |
| LVS, `run_lvs.py --run_mode=deep`, lvsdb read by `lvs_check.py` | **MATCH**: circuit, 9 pins, 48 device pairs (43 schematic instances and 16 dummies, parallel units combined), every W/L equal, 0 warnings |
| Area (bounding box) | 120.8 x 104.5 um = **12 619 um2 = 0.0126 mm2**; paper 0.0038 mm2 (3.3x) |
| PEX, klayout-pex 2.5D RC, TICER 10 ps | 65 MOS (incl. dummies), 402 R, 6 893 C; Vref tt/27/1.20: schematic 0.62694 V, layout 0.62659 V, **-0.35 mV** (limit 2 mV) |
| PEX_REF | **pass** |
| layout faults (in `make test`) | 6 passed, 0 failed (clean DRC + LVS; MR1 x2, open VREF, short c-d caught by LVS; 0.15 um Activ gap caught by DRC Act.b) |

Benches on the extracted netlist (short form, nominal trim code 12), schematic -> layout:

| ID | condition | schematic | layout |
| --- | --- | --- | --- |
| REF_TC | tt/-40..125/1.20 | 26.4 ppm/C | 25.7 ppm/C |
| REF_TC | ss/-40..125/1.08 | 16.3 ppm/C | 17.2 ppm/C |
| REF_TC | ff/-40..125/1.32 | 85.7 ppm/C | 85.1 ppm/C |
| REF_LR | tt / ss / ff | 0.166 / 2.650 / 2.701 mV/V | 0.157 / 2.654 / 2.694 mV/V |
| REF_PSRR100 | tt/27 1.08, 1.20 V | -55.3, -55.3 dB | -55.3, -55.3 dB |
| REF_PSRR100 | ss/-40 1.08, 1.20 V | -47.6, -50.8 dB | -47.5, -50.8 dB |
| REF_PSRR100 | ff/125 1.08, 1.20 V | -47.3, -48.6 dB | -47.3, -48.7 dB |
| REF_TSTART | tt / ss / ff, 1 us ramp | 18.3 / 27.2 / 20.1 us | 17.1 / 23.6 / 20.5 us |

The trim adds a row at the bottom: the five MP2 trim units in MP2's well (body a) and the five NMOS
switches, turned (gate L 0.13 um is too short for a contact over the channel; the generator widens the
poly head beyond the Activ end). The pins sit at the top right edge, on metal pin purposes.

Area: the drawn gate area alone is 2 170 um2 (the six 20/10 mirror PMOS are 1 200 um2), plus 14
dummies, guard rings around every row and well, and one routing channel per row. The 45 x 45 um MIM
(2 025 um2) sits over the rows and costs no area. The paper's 0.0038 mm2 is for its own sizes
in 0.18 um, without the dummies and rings.

Sensitivity found on the way (earlier sizes): drawing MP3 (20 um) as 4 x 5 um fingers instead of one
finger moved the box TC at tt from 448 to 790 ppm/C in simulation, so the generator keeps every device
as the schematic draws it.
