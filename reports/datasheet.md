# Fuse read path: datasheet summary

Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv). Every row of spec/fuse_reader_spec.tsv (LAY_DRC and LAY_LVS once per block of the specification); typical at tt/27 C, worst over tt/27/1.20, ss/-40/1.08 and ff/125/1.32: the smallest margin to the limit (both edges of a range). A figure on tests/cases/known_failures.tsv reads "FAIL (not yet met: ...)" with the best figure so far and the reason; a row that no bench measures yet reads "not built".

| ID | check | typical | worst | at | limit | paper | result | block datasheet |
|---|---|---|---|---|---|---|---|---|
| REF_TC | typ | 39.51 ppm/C | 39.51 ppm/C | tt/-40..125/1.20 | <= 50 ppm/C | 18.6096 (TT) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_TC | pvt | 39.51 ppm/C | 74.45 ppm/C | ff/-40..125/1.32 | <= 100 ppm/C | 23.3690 worst (FS) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_TC | mc | - | 79.91 ppm/C | mc/tt/-40..125/1.20/n=20/median | <= 50 ppm/C | not given | FAIL (not yet met: best so far median 52.3 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up; the sample draw moves with the instances); 58.6 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, median: the one-point PTAT-ratio trim that centres Vref moves TC ~14 ppm/C per % of Vref; the issue "Reference: a trim that holds TC over process and mismatch") | [ref](../blocks/ref/datasheet.md) |
| REF_TC | mc-all | - | 185.8 ppm/C | mc/tt/-40..125/1.20/n=20/worst | <= 100 ppm/C | not given | FAIL (not yet met: best so far worst sample 117.0 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up); 180.8 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, every sample: the trim detunes TC of the outlying samples; the issue "Reference: a trim that holds TC over process and mismatch") | [ref](../blocks/ref/datasheet.md) |
| REF_LR | typ | 0.1899 mV/V | 0.1899 mV/V | tt/27/1.08..1.32 | <= 1 mV/V | 0.037 (TT) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_LR | pvt | 0.1899 mV/V | 2.866 mV/V | ff/125/1.08..1.32 | <= 3 mV/V | 0.053 worst | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_PSRR100 | typ | -73.83 dB | -73.83 dB | tt/27/1.20 | <= -50 dB | -75.77 (TT, 1.5 V) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_PSRR100 | pvt | -73.83 dB | -47.36 dB | ss/-40/1.08 | <= -40 dB | -70.46 worst (SF) | PASS | [ref](../blocks/ref/datasheet.md) |
| SUB_IQ | typ | 3.321 uA | 3.321 uA | tt/27/1.20/res_typ | 0.5..5 uA | 3.77 (TT, 1.5 V) | PASS | [bias](../blocks/bias/datasheet.md) |
| SUB_IQ | pvt | 3.321 uA | 3.848 uA | ss/-40/1.08/res_bcs | <= 10 uA | 3.77 (TT, 1.5 V) | PASS | [bias](../blocks/bias/datasheet.md) |
| REF_TSTART | typ | 15.55 us | 15.68 us | tt/27/1.20/zero | <= 20 us | not given | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_TSTART | pvt | 15.55 us | 20.63 us | ff/125/1.32/zero | <= 50 us | not given | PASS | [ref](../blocks/ref/datasheet.md) |
| FS_RTRIP_SPREAD | mc | - | 3.728 % | mc/tt/27/1.20/mhigh/n=10 | <= 5 % | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| FS_RTRIP_SPREAD | pvt | 1.028 x nominal | 1.19 x nominal | ff/125/1.32/res_wcs/mhigh | 0.7..1.3 x nominal | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| RD_EPB | typ | 4.546 pJ/bit | 4.546 pJ/bit | tt/27/1.20/res_typ | <= 5 pJ/bit | not given | PASS | [top](../top/datasheet.md) |
| RD_EPB | pvt | 4.546 pJ/bit | 5.805 pJ/bit | ff/125/1.32/res_wcs | <= 10 pJ/bit | not given | PASS | [top](../top/datasheet.md) |
| REF_VREF | corner | 0 % of tt | -8.471 % of tt | ff/27/1.20 | +-5 % of tt | 958.971 mV (TT), 917.955..999.698 over corners | FAIL (not yet met: best so far -8.22 % of tt at ff/27/1.20 (short form of 21659c1); at the nominal trim code the fast corner lowers Vref (stack -18.1 %, MR1 +8.7 %); the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") | [ref](../blocks/ref/datasheet.md) |
| REF_VREF | mc | - | 0.8888 % | mc/tt/27/1.20/n=20 | <= 2.5 % | 2.27 % (sigma/mu, untrimmed) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_VREF | mcm | - | 1.231 % | mcm/tt/27/1.20/n=10 | <= 2.5 % | 2.27 % (sigma/mu) | PASS | [ref](../blocks/ref/datasheet.md) |
| REF_HAND | vref | -35 % error | -35 % error | tt/27/1.20 | +-5 % error | not given | FAIL (not yet met: best so far -35.00 % error at tt/27/1.20 (eq. 11: Vref = VTH0 = 0.4029 V against 0.6198 V simulated; short form of cfbc0e0); eq. 11 puts the zero-TC Vref at VTH0 of the output stack; in this kit the stack runs ~0.2 V above it: the narrow MN4/MN5/MN7 sit ~30 mV higher in V_TH than MN3/MN6, MN4 and MN5 run at V_DS ~ V_ov rather than saturated, the stack's sources see body effect, and MR1's gate is Vref (each error comes out ~2.3x at Vref). The same equations solved node by node with EKV fits per geometry (ref_hand.py's refined model, which sets K(MR1)) predict the simulated Vref within ~1 %; the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") | [ref](../blocks/ref/datasheet.md) |
| REF_HAND | tc | - | 575.4 ppm/C | hand/-40..125/1.20 | <= 50 ppm/C | not given | FAIL (not yet met: best so far 575.4 ppm/C at hand/-40..125/1.20 (the closed-form sizing of eqs. 5 and 12 simulated; short form of cfbc0e0); the closed-form sizing (K(MR1) 0.0946, K(MN7) 0.420) runs at ~2.5x the intended current and far from zero TC in this kit, for the reasons of REF_HAND vref; the sizes built come from the refined model and a TC search in simulation (ref_hand.py); the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") | [ref](../blocks/ref/datasheet.md) |
| FS_MARGIN | pvt | 6.035 x | 4.929 x | ff/125/1.32/res_wcs | >= 3 x | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| FS_MARGINAL | pvt | pass | pass | tt/27/1.20/res_typ | pass | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| LATCH_WR | pvt | pass | pass | tt/27/1.20 | pass | not given | PASS | [latch](../blocks/latch/datasheet.md) |
| RD_TIME | pvt | 11.45 us | 11.45 us | tt/27/1.20/res_typ | <= 20 us | not given | PASS | [top](../top/datasheet.md) |
| TOP_READ | pvt | pass | pass | tt/27/1.20/res_typ | pass | not given | PASS | [top](../top/datasheet.md) |
| LAY_DRC | block | - | 0 errors | ref | <= 0 errors | not given | PASS | [ref](../blocks/ref/datasheet.md) |
| LAY_DRC | block | - | - | bias | <= 0 errors | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| LAY_DRC | block | - | - | fmux | <= 0 errors | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [fsense](../blocks/fsense/datasheet.md) |
| LAY_DRC | block | - | - | fsense | <= 0 errors | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | [fsense](../blocks/fsense/datasheet.md) |
| LAY_DRC | block | - | - | latch | <= 0 errors | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | [latch](../blocks/latch/datasheet.md) |
| LAY_DRC | block | - | - | top | <= 0 errors | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | [top](../top/datasheet.md) |
| LAY_LVS | block | - | pass | ref | pass | not given | PASS | [ref](../blocks/ref/datasheet.md) |
| LAY_LVS | block | - | - | bias | pass | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| LAY_LVS | block | - | - | fmux | pass | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [fsense](../blocks/fsense/datasheet.md) |
| LAY_LVS | block | - | - | fsense | pass | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | [fsense](../blocks/fsense/datasheet.md) |
| LAY_LVS | block | - | - | latch | pass | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | [latch](../blocks/latch/datasheet.md) |
| LAY_LVS | block | - | - | top | pass | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | [top](../top/datasheet.md) |
| PEX_REF | pex | pass | pass | tt/27/1.20 | pass | 0.054 mV (post-layout vs schematic, TT) | PASS | [ref](../blocks/ref/datasheet.md) |
| FS_TRIP | mlow | 0.6682 x normal | 0.6693 x normal | ff/125/1.32/res_wcs/mlow | 0.633..0.700 x normal | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| FS_TRIP | mhigh | 1.33 x normal | 1.33 x normal | tt/27/1.20/res_typ/mhigh | 1.267..1.400 x normal | not given | PASS | [fsense](../blocks/fsense/datasheet.md) |
| BIAS_SETTLE | strobe | - | - | - | +-2 % of settled | not given | not built (no bench measures the fuse-sense bias during a read yet, and the bias does not settle in the time the sequencer allows; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| BIAS_SETTLE | read | - | - | - | +-10 % of settled | not given | not built (no bench measures the fuse-sense bias during a read yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| SUB_IQ_OFF | typ | - | - | - | <= 100 nA | not given | not built (the reference and the bias have no power-down yet; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | [top](../top/datasheet.md) |
| SUB_IQ_OFF | pvt | - | - | - | <= 2000 nA | not given | not built (as SUB_IQ_OFF typ; the issue "Power-down after the read: the reference and bias off, the latch holding, SUB_IQ_OFF") | [top](../top/datasheet.md) |
| LATCH_RET | pvt | - | - | - | >= 10 ms | not given | not built (no retention bench of the latch yet (LD low, every digital input toggling, 10 ms at ff/125/1.32 and fs/125/1.32); the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | [latch](../blocks/latch/datasheet.md) |
| PEX_BIAS | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| PEX_BIAS | pex | - | - | - | pass | not given | not built (no layout of the bias distributor yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [bias](../blocks/bias/datasheet.md) |
| PEX_FMUX | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [fsense](../blocks/fsense/datasheet.md) |
| PEX_FMUX | pex | - | - | - | pass | not given | not built (no layout of the fuse mux yet; the issue "One layout engine for every block; the bias distributor and the fuse mux laid out and signed off") | [fsense](../blocks/fsense/datasheet.md) |
| PEX_FSENSE | trip | - | - | - | +-2 % of schematic | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | [fsense](../blocks/fsense/datasheet.md) |
| PEX_FSENSE | pex | - | - | - | pass | not given | not built (no layout of the fuse-sense comparator yet; the issue "Fuse-sense comparator laid out: DRC, LVS, extracted trip and margins, the input-open fault in layout") | [fsense](../blocks/fsense/datasheet.md) |
| PEX_LATCH | pex | - | - | - | pass | not given | not built (no layout of the shadow latch yet; the issue "Shadow latch laid out: an 8-bit array, DRC, LVS, write/read test on the extracted array") | [latch](../blocks/latch/datasheet.md) |
| PEX_TOP | pex | - | - | - | pass | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | [top](../top/datasheet.md) |
| PEX_TOP | rdtime | - | - | - | <= 20 us | not given | not built (no top-level layout yet (the next phase: a top-level layout; no issue filed yet)) | [top](../top/datasheet.md) |
| SEQ_STA | setup | - | - | - | >= 0 ns | not given | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") | [seq](../blocks/seq/datasheet.md) |
| SEQ_STA | hold | - | - | - | >= 0 ns | not given | not built (the sequencer is not synthesized onto the kit's standard cells yet; the issue "The read sequencer synthesized onto the kit's standard cells: SDC from the spec, static timing, logic energy") | [seq](../blocks/seq/datasheet.md) |
| HV_IPGM | pvt | - | - | - | >= 10 mA | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| HV_SOA | pvt | - | - | - | <= 1.32 V | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| HV_LS | delay | - | - | - | <= 50 ns | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| HV_LS | istatic | - | - | - | <= 10 nA | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| HV_NOPGM | pvt | - | - | - | <= 100 uA | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| HV_DISTURB | pvt | - | - | - | <= 2 % of the trip | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| RED_READ | pvt | - | - | - | pass | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |
| RED_TIME | pvt | - | - | - | <= 40 us | not given | not built (phase 2 (3.3 V domain and redundant bit): no issue filed yet) | - |

The limits are the specification's, frozen (../shared/spec/fuse_reader_spec.md; make spec-check).

