# Reference (blocks/ref): datasheet

Resistorless all-MOS voltage reference after Zhang et al., "A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors" (Section II, Fig. 1), sg13_lv devices, VDD 1.08..1.32 V, -40..125 C.
Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit f2898b8 (records of 2026-12-18, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32, Monte Carlo of 20 (global + mismatch, seed 12). Paper figures (0.18 um, 1.5-2.5 V, -20..110 C) are comparisons only.

Pins: VDD, VSS, VREF (output; the block carries its own 1 pF MIM capacitor CVREF from VREF to VSS, which the start-up time counts on; the top level hangs nothing else on the pin; its benches hang nothing on it), PBIAS (gate of the PMOS mirror, for the bias distributor; the reference's own benches load it with 50 fF to VDD standing in for the distributor's mirror gate), TRIM4..0 (trim code, VDD logic levels; the nominal code is trim_nominal in ref_sizes.spice). Schematic ref.sch, symbol ref.sym, sizes ref_sizes.spice (written by hand/ref_hand.py).

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| REF_TC | typ | 39.51 ppm/C | 39.51 ppm/C | tt/-40..125/1.20 | <= 50 ppm/C | 18.6096 (TT) | PASS |
| REF_TC | pvt | 39.51 ppm/C | 74.45 ppm/C | ff/-40..125/1.32 | <= 100 ppm/C | 23.3690 worst (FS) | PASS |
| REF_TC | mc | - | 79.91 ppm/C | mc/tt/-40..125/1.20/n=20/median | <= 50 ppm/C | not given | FAIL (not yet met: best so far median 52.3 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up; the sample draw moves with the instances); 58.6 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, median: the one-point PTAT-ratio trim that centres Vref moves TC ~14 ppm/C per % of Vref; the issue "Reference: a trim that holds TC over process and mismatch") |
| REF_TC | mc-all | - | 185.8 ppm/C | mc/tt/-40..125/1.20/n=20/worst | <= 100 ppm/C | not given | FAIL (not yet met: best so far worst sample 117.0 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up); 180.8 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, every sample: the trim detunes TC of the outlying samples; the issue "Reference: a trim that holds TC over process and mismatch") |
| REF_LR | typ | 0.1899 mV/V | 0.1899 mV/V | tt/27/1.08..1.32 | <= 1 mV/V | 0.037 (TT) | PASS |
| REF_LR | pvt | 0.1899 mV/V | 2.866 mV/V | ff/125/1.08..1.32 | <= 3 mV/V | 0.053 worst | PASS |
| REF_PSRR100 | typ | -73.83 dB | -73.83 dB | tt/27/1.20 | <= -50 dB | -75.77 (TT, 1.5 V) | PASS |
| REF_PSRR100 | pvt | -73.83 dB | -47.36 dB | ss/-40/1.08 | <= -40 dB | -70.46 worst (SF) | PASS |
| REF_TSTART | typ | 15.55 us | 15.68 us | tt/27/1.20/zero | <= 20 us | not given | PASS |
| REF_TSTART | pvt | 15.55 us | 20.63 us | ff/125/1.32/zero | <= 50 us | not given | PASS |
| REF_VREF | corner | 0 % of tt | -8.471 % of tt | ff/27/1.20 | +-5 % of tt | 958.971 mV (TT), 917.955..999.698 over corners | FAIL (not yet met: best so far -8.22 % of tt at ff/27/1.20 (short form of 21659c1); at the nominal trim code the fast corner lowers Vref (stack -18.1 %, MR1 +8.7 %); the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") |
| REF_VREF | mc | - | 0.8888 % | mc/tt/27/1.20/n=20 | <= 2.5 % | 2.27 % (sigma/mu, untrimmed) | PASS |
| REF_VREF | mcm | - | 1.231 % | mcm/tt/27/1.20/n=10 | <= 2.5 % | 2.27 % (sigma/mu) | PASS |
| REF_HAND | vref | -35 % error | -35 % error | tt/27/1.20 | +-5 % error | not given | FAIL (not yet met: best so far -35.00 % error at tt/27/1.20 (eq. 11: Vref = VTH0 = 0.4029 V against 0.6198 V simulated; short form of cfbc0e0); eq. 11 puts the zero-TC Vref at VTH0 of the output stack; in this kit the stack runs ~0.2 V above it: the narrow MN4/MN5/MN7 sit ~30 mV higher in V_TH than MN3/MN6, MN4 and MN5 run at V_DS ~ V_ov rather than saturated, the stack's sources see body effect, and MR1's gate is Vref (each error comes out ~2.3x at Vref). The same equations solved node by node with EKV fits per geometry (ref_hand.py's refined model, which sets K(MR1)) predict the simulated Vref within ~1 %; the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") |
| REF_HAND | tc | - | 575.4 ppm/C | hand/-40..125/1.20 | <= 50 ppm/C | not given | FAIL (not yet met: best so far 575.4 ppm/C at hand/-40..125/1.20 (the closed-form sizing of eqs. 5 and 12 simulated; short form of cfbc0e0); the closed-form sizing (K(MR1) 0.0946, K(MN7) 0.420) runs at ~2.5x the intended current and far from zero TC in this kit, for the reasons of REF_HAND vref; the sizes built come from the refined model and a TC search in simulation (ref_hand.py); the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") |
| LAY_DRC | block | - | 0 errors | ref | <= 0 errors | not given | PASS |
| LAY_LVS | block | - | pass | ref | pass | not given | PASS |
| PEX_REF | pex | pass | pass | tt/27/1.20 | pass | 0.054 mV (post-layout vs schematic, TT) | PASS |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| REF_LR | typ | tt/27/1.08..1.32 | 0.1899 mV/V | <= 1 mV/V | PASS |  |
| REF_LR | pvt | tt/27/1.08..1.32 | 0.1899 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | tt/27/1.20 | 3.301 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_LR | pvt | ss/-40/1.08..1.32 | 2.449 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | ss/-40/1.08 | 3.835 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_LR | pvt | ff/125/1.08..1.32 | 2.866 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | ff/125/1.32 | 2.843 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_TC | typ | tt/-40..125/1.20 | 39.51 ppm/C | <= 50 ppm/C | PASS | Vref 0.6163..0.6204 V |
| REF_TC | pvt | tt/-40..125/1.20 | 39.51 ppm/C | <= 100 ppm/C | PASS | Vref 0.6163..0.6204 V |
| REF_TC | pvt | ss/-40..125/1.08 | 30.01 ppm/C | <= 100 ppm/C | PASS | Vref 0.6689..0.6722 V |
| REF_TC | pvt | ff/-40..125/1.32 | 74.45 ppm/C | <= 100 ppm/C | PASS | Vref 0.5610..0.5679 V |
| REF_VREF | corner | tt/27/1.20 | 0 % of tt | +-5 % of tt | PASS | Vref = 0.6198 V |
| REF_VREF | corner | ss/27/1.20 | 8.397 % of tt | +-5 % of tt | FAIL (not yet met: best so far +8.14 % of tt at ss/27/1.20 (short form of 21659c1); at the nominal trim code the slow corner raises Vref: the output stack MN3..MN7 moves it +16.5 %, MR1 -10.2 %; the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") | Vref = 0.6719 V |
| REF_VREF | corner | ff/27/1.20 | -8.471 % of tt | +-5 % of tt | FAIL (not yet met: best so far -8.22 % of tt at ff/27/1.20 (short form of 21659c1); at the nominal trim code the fast corner lowers Vref (stack -18.1 %, MR1 +8.7 %); the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") | Vref = 0.5673 V |
| REF_PSRR100 | typ | tt/27/1.08 | -75.99 dB | <= -50 dB | PASS |  |
| REF_PSRR100 | pvt | tt/27/1.08 | -75.99 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | typ | tt/27/1.20 | -73.83 dB | <= -50 dB | PASS |  |
| REF_PSRR100 | pvt | tt/27/1.20 | -73.83 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ss/-40/1.08 | -47.36 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ss/-40/1.20 | -52.97 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ff/125/1.08 | -48.74 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ff/125/1.20 | -50.94 dB | <= -40 dB | PASS |  |
| REF_TSTART | typ | tt/27/1.20/ramp1us | 15.55 us | <= 20 us | PASS | ramp1us |
| REF_TSTART | pvt | tt/27/1.20/ramp1us | 15.55 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | typ | tt/27/1.20/ramp1ms | 0 us | <= 20 us | PASS | ramp1ms |
| REF_TSTART | pvt | tt/27/1.20/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | typ | tt/27/1.20/ramp10ms | 0 us | <= 20 us | PASS | ramp10ms |
| REF_TSTART | pvt | tt/27/1.20/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | typ | tt/27/1.20/zero | 15.68 us | <= 20 us | PASS | zero |
| REF_TSTART | pvt | tt/27/1.20/zero | 15.68 us | <= 50 us | PASS | zero |
| REF_TSTART | typ | tt/27/1.20/halfon | 14.45 us | <= 20 us | PASS | halfon |
| REF_TSTART | pvt | tt/27/1.20/halfon | 14.45 us | <= 50 us | PASS | halfon |
| REF_TSTART | typ | tt/27/1.20/vrefhigh | 12.61 us | <= 20 us | PASS | vrefhigh |
| REF_TSTART | pvt | tt/27/1.20/vrefhigh | 12.61 us | <= 50 us | PASS | vrefhigh |
| REF_TSTART | typ | tt/27/1.20/dhigh | 12.89 us | <= 20 us | PASS | dhigh |
| REF_TSTART | pvt | tt/27/1.20/dhigh | 12.89 us | <= 50 us | PASS | dhigh |
| REF_TSTART | typ | tt/27/1.20/shigh | 15.59 us | <= 20 us | PASS | shigh |
| REF_TSTART | pvt | tt/27/1.20/shigh | 15.59 us | <= 50 us | PASS | shigh |
| REF_TSTART | typ | tt/27/1.20/khigh | 13.81 us | <= 20 us | PASS | khigh |
| REF_TSTART | pvt | tt/27/1.20/khigh | 13.81 us | <= 50 us | PASS | khigh |
| REF_TSTART | typ | tt/27/1.20/allhigh | 14.66 us | <= 20 us | PASS | allhigh |
| REF_TSTART | pvt | tt/27/1.20/allhigh | 14.66 us | <= 50 us | PASS | allhigh |
| REF_TSTART | typ | tt/27/1.20/dip50us | 13.52 us | <= 20 us | PASS | dip50us |
| REF_TSTART | pvt | tt/27/1.20/dip50us | 13.52 us | <= 50 us | PASS | dip50us |
| REF_TSTART | pvt | ss/-40/1.08/ramp1us | 17.27 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | pvt | ss/-40/1.08/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | pvt | ss/-40/1.08/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | pvt | ss/-40/1.08/zero | 17.45 us | <= 50 us | PASS | zero |
| REF_TSTART | pvt | ss/-40/1.08/halfon | 16.62 us | <= 50 us | PASS | halfon |
| REF_TSTART | pvt | ss/-40/1.08/vrefhigh | 16.16 us | <= 50 us | PASS | vrefhigh |
| REF_TSTART | pvt | ss/-40/1.08/dhigh | 16.07 us | <= 50 us | PASS | dhigh |
| REF_TSTART | pvt | ss/-40/1.08/shigh | 17.31 us | <= 50 us | PASS | shigh |
| REF_TSTART | pvt | ss/-40/1.08/khigh | 16.2 us | <= 50 us | PASS | khigh |
| REF_TSTART | pvt | ss/-40/1.08/allhigh | 8.432 us | <= 50 us | PASS | allhigh |
| REF_TSTART | pvt | ss/-40/1.08/dip50us | 10.78 us | <= 50 us | PASS | dip50us |
| REF_TSTART | pvt | ff/125/1.32/ramp1us | 20.34 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | pvt | ff/125/1.32/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | pvt | ff/125/1.32/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | pvt | ff/125/1.32/zero | 20.63 us | <= 50 us | PASS | zero |
| REF_TSTART | pvt | ff/125/1.32/halfon | 17.74 us | <= 50 us | PASS | halfon |
| REF_TSTART | pvt | ff/125/1.32/vrefhigh | 15.01 us | <= 50 us | PASS | vrefhigh |
| REF_TSTART | pvt | ff/125/1.32/dhigh | 15.64 us | <= 50 us | PASS | dhigh |
| REF_TSTART | pvt | ff/125/1.32/shigh | 20.56 us | <= 50 us | PASS | shigh |
| REF_TSTART | pvt | ff/125/1.32/khigh | 17.08 us | <= 50 us | PASS | khigh |
| REF_TSTART | pvt | ff/125/1.32/allhigh | 16.51 us | <= 50 us | PASS | allhigh |
| REF_TSTART | pvt | ff/125/1.32/dip50us | 16.98 us | <= 50 us | PASS | dip50us |
| REF_STEP | - | tt/27/1.08/dev | 0.2447 mV | - | info | largest Vref deviation after a 10 mV, 100 ns VDD step (Vref 0.6198 -> 0.6198 V) |
| REF_STEP | - | tt/27/1.08/settle | 3.33 us | - | info | time from the step until Vref stays within 0.1 mV of its final value |
| REF_STEP | - | ss/-40/1.08/dev | 0.3092 mV | - | info | largest Vref deviation after a 10 mV, 100 ns VDD step (Vref 0.6689 -> 0.6688 V) |
| REF_STEP | - | ss/-40/1.08/settle | 3.47 us | - | info | time from the step until Vref stays within 0.1 mV of its final value |
| REF_STEP | - | ff/125/1.08/dev | 0.2339 mV | - | info | largest Vref deviation after a 10 mV, 100 ns VDD step (Vref 0.5603 -> 0.5603 V) |
| REF_STEP | - | ff/125/1.08/settle | 4.01 us | - | info | time from the step until Vref stays within 0.1 mV of its final value |
| REF_VREF | mc | mc/tt/27/1.20/n=20 | 0.8888 % | <= 2.5 % | PASS | global+mismatch, trimmed at 27 C (codes 0..31, 2 at the range end): mu 0.6189 V, sigma 5.50 mV; target 0.6198 V |
| REF_VREF_UNTRIMMED | - | mc/tt/27/1.20/n=20 | 7.251 % | - | info | info: the same samples at the nominal code 12: mu 0.6147 V, sigma 44.57 mV |
| REF_TC | mc | mc/tt/-40..125/1.20/n=20/median | 79.91 ppm/C | <= 50 ppm/C | FAIL (not yet met: best so far median 52.3 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up; the sample draw moves with the instances); 58.6 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, median: the one-point PTAT-ratio trim that centres Vref moves TC ~14 ppm/C per % of Vref; the issue "Reference: a trim that holds TC over process and mismatch") | median box TC of the 20 trimmed samples (global+mismatch, seed 12); range 27.4..185.8 |
| REF_TC | mc-all | mc/tt/-40..125/1.20/n=20/worst | 185.8 ppm/C | <= 100 ppm/C | FAIL (not yet met: best so far worst sample 117.0 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form, 2026-12-17, the comparator start-up); 180.8 ppm/C over the 100 samples of the full form of ff9eb8b; REF_TC over trimmed MC, every sample: the trim detunes TC of the outlying samples; the issue "Reference: a trim that holds TC over process and mismatch") | largest box TC of the 20 trimmed samples: sample 1, code 31; median 79.9 |
| REF_TC_UNTRIMMED | - | mc/tt/-40..125/1.20/n=20/worst | 400.2 ppm/C | - | info | info: the same samples at the nominal code 12, largest box TC; median 46.5 |
| REF_VREF | mcm | mcm/tt/27/1.20/n=10 | 1.231 % | <= 2.5 % | PASS | mismatch, untrimmed: mu 0.6152 V, sigma 7.57 mV |
| REF_HAND | vref | tt/27/1.20 | -35 % error | +-5 % error | FAIL (not yet met: best so far -35.00 % error at tt/27/1.20 (eq. 11: Vref = VTH0 = 0.4029 V against 0.6198 V simulated; short form of cfbc0e0); eq. 11 puts the zero-TC Vref at VTH0 of the output stack; in this kit the stack runs ~0.2 V above it: the narrow MN4/MN5/MN7 sit ~30 mV higher in V_TH than MN3/MN6, MN4 and MN5 run at V_DS ~ V_ov rather than saturated, the stack's sources see body effect, and MR1's gate is Vref (each error comes out ~2.3x at Vref). The same equations solved node by node with EKV fits per geometry (ref_hand.py's refined model, which sets K(MR1)) predict the simulated Vref within ~1 %; the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") | eq. 11 (Vref = VTH0) 0.4029 V, simulated 0.6198 V; the refined model of the same equations, which sets the sizes: 0.6239 V (+0.65 %) |
| REF_HAND | tc | hand/-40..125/1.20 | 575.4 ppm/C | <= 50 ppm/C | FAIL (not yet met: best so far 575.4 ppm/C at hand/-40..125/1.20 (the closed-form sizing of eqs. 5 and 12 simulated; short form of cfbc0e0); the closed-form sizing (K(MR1) 0.0946, K(MN7) 0.420) runs at ~2.5x the intended current and far from zero TC in this kit, for the reasons of REF_HAND vref; the sizes built come from the refined model and a TC search in simulation (ref_hand.py); the issue "The hand analysis does not fix the reference's sizes: K(MR1) and K(MN7) are typed constants from a search the project does not hold, and eq. (11) predicts 0.407 V against 0.627 V simulated") | TC of the closed-form sizing (eqs. 5, 12) |
| LAY_DRC | block | ref | 0 errors | <= 0 errors | PASS | kit DRC, full deck with the antenna rules, no density |
| LAY_LVS | block | ref | pass | pass | PASS | MATCH, deep mode |
| PEX_REF | pex | tt/27/1.20 | pass | pass | PASS | Vref tt/27/1.20 schematic 0.61982 V, layout 0.61946 V (-0.364 mV); REF_TC, REF_LR, REF_PSRR100, REF_TSTART met on the extracted netlist |

## Plots

![Vref over temperature, every corner of the form at 1.20 V](plots/vref_vs_temp.png)

![Vref Monte Carlo histogram](plots/vref_mc.png)

![Vref start-up from every start state, the typical and the slowest point](plots/vref_tstart.png)


Layout, DRC, LVS and extraction: [layout/report.md](layout/report.md) (area, analog practice, schematic against extracted figures).

## Hand analysis (eqs. 3, 5, 11, 12) against simulation

From ref_sizes.spice (written by hand/ref_hand.py):

```
Reference sizes, written by blocks/ref/hand/ref_hand.py (hand analysis). Do not edit.
extracted (tt): NMOS L=10u VTH0=0.4029 V alpha=0.789 mV/K n=1.202 m=2.02; PMOS diode delta=1.221
MR1 (L=8u) VTH(27C)=0.1986 V uCox_t=374.6 uA/V2
eq.3  V_DS(MR1) = 64.91 mV at 27 C (K(MP2)/K(MP1) = 8)
eq.11 zero-TC Vref = VTH0 = 0.4029 V
eq.5  K(MR1) = 0.09461 for Iref = 470 nA
eq.12 K(MN7) = 0.4202, K(MN5) = 2 K7, K(MN4) = 3 K7, K(MN3) = K(MN6) = 5.70 K7
closed form predicts: Vref(27 C) = 0.4068 V, Iref = 478.9 nA, box TC -40..125 C = 588.9 ppm/C
closed-form sizes: W(MR1) = 3.027 um x4 (L 8 um), W(MN7) = 4.202 um, W(MN3) = W(MN6) = 23.941 um (L 10 um)
refined model (the same equations node by node, EKV fits per geometry): K(MR1) for Iref = 470 nA,
  K(MN7) for the smallest box TC; rounds (fitted at W(MN7), W(MR1) -> K(MR1), K(MN7)):
    4.200 um, 3.025 um -> 0.04508, 0.1533
    1.535 um, 1.440 um -> 0.03927, 0.1426
    1.425 um, 1.255 um -> 0.03929, 0.1436
    1.435 um, 1.255 um -> 0.03934, 0.1439
refined solve on the 5 nm grid: W(MR1) = 1.260 um, W(MN7) = 1.440 um
TC search in simulation (box TC over tt/ss/ff/sf/fs x 1.08/1.20/1.32 V against REF_TC's limits, nominal trim),
  W(MN7) -> worst TC / limit (TC at):
    1.345 um -> 1.0602 (53.01 ppm/C at tt/1.20)
    1.365 um -> 0.9154 (45.77 ppm/C at tt/1.20)
    1.375 um -> 0.8516 (42.58 ppm/C at tt/1.20)
    1.380 um -> 0.8190 (40.95 ppm/C at tt/1.20)
    1.385 um -> 0.7979 (79.79 ppm/C at ff/1.08)
    1.390 um -> 0.8234 (82.34 ppm/C at ff/1.08)
    1.395 um -> 0.8501 (85.01 ppm/C at ff/1.08)
    1.400 um -> 0.8763 (87.63 ppm/C at ff/1.08)
    1.430 um -> 1.0469 (104.69 ppm/C at ff/1.08)
    1.480 um -> 1.3672 (136.72 ppm/C at ff/1.08)
as built: K(MR1) = 0.03938 (x0.42 of eq. 5, the refined solve), K(MN7) = 0.1385 (x0.33 of eq. 12, the search)
  refined model predicts: Vref(27 C) = 0.6239 V, Iref = 490.0 nA, box TC = 55.7 ppm/C
REF_HAND vref judges eq. 11's Vref (VTH0) against the simulation of these sizes; REF_HAND tc simulates the closed-form sizing (eqs. 5, 12: build/hand/ref_sizes_hand.spice)
```

## Design notes (kept by hand; the datasheet writer appends them)

### Scheme and what changed from the paper's (Zhang et al., Section II, Fig. 1), with the reason

The two parts of the paper's scheme stay: the PTAT voltage of eq. (3) across the deep-triode MOS
resistor MR1 (gate on Vref) with the amplifier-free loop MP3, MN8, MP5, MP7, MN2, MN1; and the output
stack MN3..MN7 (MN4, MN5, MN7 saturated, MN3, MN6 subthreshold) summing CTAT and PTAT per eq. (6).
Instance names are the paper's; series stacks carry a letter.

| change | reason |
|---|---|
| MP1, MP2, MP3 each in its own n-well, body to source | with the body on VDD, V_SG of MP1/MP2 moved with VDD through body effect and eq. (3) no longer held: 10 mV/V line regulation (design of commit b39dc4d) |
| MN1, MN2 as 2-segment stacks (L 20 um), MN8 as a 4-segment stack (L 40 um) | channel-length modulation of MN1 (V_DS = d - b) and MN8 (drain on PBIAS, which follows VDD) moved V_a - V_b and with it Iref; 4-segment MN8 took LR at ff/125 C/1.32 V from 3.6 to 2.9 mV/V (commit b39dc4d) |
| MP3 wide (16 um), PMOS mirror wide (20 um / 10 um) | the MP5-MN8-MP3 branch stacks two PMOS V_SG: at ss/-40 C/1.08 V MN8 had 20 mV of V_DS left and PSRR fell to -17 dB (design of commit b39dc4d) |
| compensation capacitor CC (cmim, ~3 pF, 45 x 45 um) from d to VSS | the loop has three slow poles (PBIAS, d, c: long devices, sub-uA currents); without CC a 10 mV supply step set off a ~25 us relaxation oscillation (commit b39dc4d). Its bottom plate was on PBIAS (Miller, across MN8) until that was found to couple the supply: see "Supply rejection" |
| start-up: current comparator MS4 (PMOS copy of the mirror, 1/4), MS5 (NMOS diode), MS3 (5 x MS5) against the weak pull-up MS1A/B on node s; kicks MS2 (NMOS follower from VDD into d) and MS9 (into VREF), gates on s; s clamped by MS6..MS8 (diodes); MS12A/B (weak PMOS current into d) through the inverter MS10/MS11 | the paper does not give its start-up. The kick stays on until the mirror current is 0.25..0.70 of its final value (45 PVT points of the full form at commit 0a57e3f), from any state; see "Start-up" |
| K(MP2)/K(MP1) = 8 | ln 8 puts ~3 U_T (65-85 mV at commit b39dc4d) across MR1, large against the MP1/MP2 offset |
| 5-bit trim of K(MP2)/K(MP1): MP2 = 5 units + MP2T0..T4 (1/4 .. 4 units) joined to x by NMOS switches MSW0..4, pins TRIM0..4; code 12 gives N = 8, the untrimmed design | the kit's global spread moved Vref by 5.3 % sigma/mu (Monte Carlo at commit 6246fb8, below); see "Trim" |

### Hand analysis against simulation

`hand/ref_hand.py` runs in two stages, both on parameters it extracts from the kit by ngspice runs it
makes (nothing typed in):

1. Closed form, as the paper writes it: V_TH(T) by max-slope extrapolation of sqrt(I_D) (eq. 7), hence
   V_TH0 and alpha; uCox in saturation and in triode (eq. 4) and the mobility exponent; slope factors;
   the eq. (1) prefactor. Eq. (3) gives V_DS(MR1), eq. (5) K(MR1) at the chosen Iref and the zero-TC
   Vref of eq. (11) (= V_TH0), and the zero-TC condition (12) K(MN7). Equations (1) and (7) are joined
   by the EKV interpolation because the stack sits at inversion coefficients 0.3..3 (design of commit
   b39dc4d).
   This stage is far off: it predicts Vref = 0.40 V<!--run REF_HAND vref tt/27/1.20 #2--> where the circuit runs at
   0.62 V<!--run REF_HAND vref tt/27/1.20 #3-->. It gives all
   five stack devices one V_TH and assumes MN4 and MN5 saturate; in this kit MN4/MN5 run at
   V_DS ~ V_ov (V_DS(MN4) = V_GS4 - V_GS3 ~ 0.12 V), the narrow MN4/MN5/MN7 (W ~1.5 um) sit ~30 mV
   above the wide MN3/MN6 in V_TH, and eq. (3) holds only in weak inversion while MP1/MP2 run near
   inversion coefficient 1 (V_DS(MR1) is 88 mV, not 65 mV; these figures are of the design of commit
   b109ba2). MR1's gate is Vref, so each error feeds
   back into Iref: the closed-form sizing, simulated, ran at ~2.5x the intended current at commit b39dc4d.
2. Refined model: the same equations (3), (5), (6), each device by a law fitted on its own geometry and
   in the regime it runs in, over this design's current range, at each extraction temperature:
   source-referenced EKV (V_TO, n, I_spec fitted at V_SB = 0..0.45 V<!--in blocks/ref/hand/ref_hand.py VSB_GRID-->, since the stack's sources
   sat up to ~0.3 V above ground at commit c9c23ea and the bulk-referenced law with the subthreshold n overstated body effect);
   MR1 on its real segment width and in deep triode, its four segments solved one by one; diodes
   fitted diode-connected, MN3/MN6 and MN4/MN5 at their own V_DS (DIBL); the PMOS mirror's output
   conductance from the kit. Eq. (6) is solved node by node (f, h, w, i). MR1's gate is Vref and the
   loop gain through it is ~0.55, so an error anywhere reaches Vref ~2.3x larger: each device has to
   be right to ~0.5 % (figures of the design of commit c9c23ea).
3. The sizes: the refined model sets K(MR1) (its Iref at 27 C equals the design choice IREF, the role
   of eq. 5) and a first K(MN7) (the smallest box TC over -40..125 C at tt, the role of condition 12),
   with K(MN5), K(MN4), K(MN3) = K(MN6) in the closed form's ratios. The fits depend on the widths, so
   it runs in rounds from the closed-form sizes: fit at the round's widths, solve, snap to the 5 nm
   grid, until a round gives its own widths back or one grid step from them.
4. W(MN7) is then searched in simulation about that width: the refined model is fitted at tt, while
   the worst box TC over the corners sits at ff and falls as W(MN7) falls, where the tt and ss TCs
   rise. The search (a golden section over whole 5 nm steps within +-12 %<!--in blocks/ref/hand/ref_hand.py SEARCH_SPAN-->, then one step either side;
   nothing drawn at random) takes the width with the largest margin to REF_TC's limits over the full
   form's 5 corners x 3 supplies (pvt limit everywhere, typical at tt/1.20 V). The rounds, the widths
   the search tried and their TCs are printed in ref_sizes.spice. Nothing of the sizing is typed in:
   until the issue "The hand analysis does not fix the reference's sizes" the file carried K(MR1) and
   K(MN7) as constants from a simulation search that the project did not hold (ref_sizes.spice of commit
   265b16d: K(MR1) 0.04200, K(MN7) 0.1491, at about 541 nA). The refined solve alone (W(MN7) 1.440 um at 470 nA) measured a
   worst box TC of 104.6 ppm/C at ff/-40..125/1.32 in the short form (test command run of 2f3da05),
   over REF_TC's 100. The search's 1.385 um: 79.79 ppm/C<!--in blocks/ref/ref_sizes.spice 1.385--> worst
   (ff/1.08) in the search's own decks; REF_TC typ 39.51 ppm/C<!--run REF_TC typ tt/-40..125/1.20-->.
   What the change of sizes moved elsewhere (test command runs of 265b16d, with the typed sizes, and
   of e309f64, clean clone on 2 cores): REF_TC typ 26.1 -> 39.5 ppm/C at tt/1.20, REF_TC pvt worst
   85.7 -> 74.5 ppm/C (ff/1.32, short form), SUB_IQ 3.66 -> 3.32 uA, REF_LR at ff/125 2.71 -> 2.87 mV/V
   (limit 3), REF_TSTART at tt 14.6 -> 15.6 us, and the trimmed Monte Carlo's REF_TC median 62.0 ->
   79.9 ppm/C and worst sample 210 -> 186 ppm/C (both on the list of unmet figures before and after:
   the search does not see the Monte Carlo; the one-point trim is the issue "Reference: a trim that
   holds TC over process and mismatch").

REF_HAND holds the equations the specification names against the circuit: eq. (11)'s Vref (V_TH0,
0.40 V<!--run REF_HAND vref tt/27/1.20 #2-->) against the simulated Vref of the sizes built
(0.62 V<!--run REF_HAND vref tt/27/1.20 #3-->), -35 %<!--run REF_HAND vref tt/27/1.20-->, outside its 5 %; and the box TC of the closed-form sizing of eqs. (5) and (12), simulated. The row stands on the
list of unmet figures: the closed forms do not fix K(MR1) and K(MN7) in this kit, for the reasons of
stage 1. The refined model's Vref for the sizes built is printed beside it (the note of REF_HAND vref
and ref_sizes.spice).

### Trim

Why: Vref sits on V_TH (eq. 11: at zero TC, Vref = V_TH0). In the kit's global Monte Carlo
(mos_tt_stat, cornerMOSlv.lib) the lv NMOS flat-band parameters dphibo and dphibl are drawn
independently; at commit 6246fb8 their 1-sigma shifts moved the V_GS of a 10/10 um NMOS by -18.8 and
+25.9 mV, 32 mV together, and Vref by -3.2 and +4.3 %/sigma (5.5 % rss, which is what that commit's
MC measured untrimmed). The kit's ss and ff corners move both parameters together, in opposite
directions in V_TH, and shifted the same device by only +29/-28 mV (commit 6246fb8): one corner is
about one sigma of the statistical model. (The lv PMOS is consistent: 14 mV sigma against +-48 mV
corners, commit 6246fb8.) A Vref that follows V_TH one for one cannot hold 2.5 % sigma/mu untrimmed
with this spread.

How: eq. (3) puts V_DS(MR1) = delta U_T ln N across MR1, N = K(MP2)/K(MP1); Iref and Vref follow N.
MP2 is 5 units plus trim units of 1/4, 1/2, 1, 2, 4 units (W 0.5..8 um, L 1 um, in MP2's well), each
joined to x by an NMOS switch (W 0.3 um, L 0.13 um; x is ~0.1 V above ground at commit 6246fb8, so a gate on
VDD turns it fully on, and its R_on is in series with a PMOS diode, so VDD does not reach Iref through it).
N = 5 + code/4 = 5..12.75; one code step moved Vref by ~0.8 % at the nominal code (tt: 1.4 % near
code 0, 0.5 % near code 31; design of commit 6246fb8). The trim is set once, at 27 C and 1.20 V (production test); the bench tries
every code on each Monte Carlo sample and keeps the one nearest the tt nominal Vref.
Range: Vref moves less with ln N than Iref does (tt: 0.555 V at code 0, 0.692 V at code 30, -11/+10 %
in the full form of commit 9ad8336), so the code range spans about +-2 sigma of the global spread: in
that form's 100-sample Monte Carlo 6 samples ended at code 0 or 31 and kept part of their error (trimmed
sigma/mu 1.0 %, full form of commit 9ad8336). In this run's short form the trimmed sigma/mu is
0.89 %<!--run REF_VREF mc mc/tt/27/1.20/n=20--> over its 20 samples, 2<!--run REF_VREF mc mc/tt/27/1.20/n=20 #4-->
of them at the range end. A wider range (a smaller MP2 base and larger units) puts
more gate area on x, which the start-up pays for.

Knobs tried before this one (at commit 6246fb8, each simulated at tt/ss/ff and on +-2 sigma
dphibo/dphibl shifts):
a series trim of MR1 with bypass switches (its segments load Vref, the start-up's slow node: +2.5 us;
the switches' gates on VDD put VDD into R(MR1): LR 1.5 mV/V at tt with 6 um switches; wide switches
leak at 125 C and moved the ff box TC to 600 ppm/C), MN7's width (steep, TC 60..120 after trim), the
MP10 mirror ratio (range too small upward), MN3's width (too weak, TC not restored).

What it costs: eq. (11) pins the zero-TC Vref to V_TH0, so a single trim that moves Vref back to the
target moves the circuit off zero TC by an amount that grows with the V_TH shift it corrects
(box TC of the trimmed MC samples: the REF_TC mc rows judge their median and worst; the untrimmed TC
of the same samples is the info record REF_TC_UNTRIMMED). Holding both Vref and zero TC needs a second trim and a second test
temperature. The REF_TC and REF_VREF corner rows judge the untrimmed circuit (nominal code).

### Start-up

The loop (MN8, MP5..MP7, MN1/MN2, MR1 with its gate on Vref) has a stable zero-current state and, at
low currents, a region where its own gain is near one: MR1's gate is Vref, which is low when the
current is low, so MR1 is weak exactly when the PTAT core would need it to ask for more current.
The first start-up (MS2A..C pulling PBIAS low, released by MS3 with its gate on Vref; the design
before commit 0a57e3f) let go at Vref ~0.25 V, about 1 % of the final current: from the half-on state
(VDD up, PBIAS at VDD, every other node at 0 V) Vref then crept for 1..2.6 ms (commit 0a57e3f). The
bench had not looked at that state.

The start-up now judges the current, not Vref: MS4 copies 1/4 of the mirror current into the NMOS
diode MS5, and MS3 (5 x MS5) sinks 5/4 of the mirror current from node s against the weak always-on
pull-up MS1A/B. While the mirror current is below I(MS1)/(5/4), s is high and MS2, an NMOS source
follower from VDD, lifts d (the gate of MN8), which draws the mirror current through MN8. The trip
point was 0.25..0.70 of the final current over the 45 PVT points of the full form at commit 0a57e3f
(I(MS1) is a strong-inversion PMOS current that grows with VDD, the core current does not): always
below one, so the kick always lets go, with s at 12..65 mV in operation (MS2, MS9, MS10 off; Monte
Carlo included; design of commit ff9eb8b). The kick acts on d rather than on PBIAS:
pulling PBIAS left d, the node with the large capacitor, to be charged by the core alone (~15 mV/us).

Attempts, each on the benches' start states at tt/27/1.20, ss/-40/1.08, ff/125/1.32, sf/-40/1.08,
fs/125/1.08, ff/125/1.08 (worst times; the spec: 20 us typ, 50 us PVT; the design goal set at commit
0a57e3f beyond it: 10 us at tt, 25 us everywhere). These are earlier designs, each row with the figures of the run that
wrote it: attempts 0 to 7 at commit 0a57e3f, 8 to 10 at f8a27a9, 11, 12 and the row "built" at
ff9eb8b (the design of that commit; the core sizes and CVREF changed since, and this run's start-up
times are under "Known limits"):

| attempt | what changed | tt worst | PVT worst |
|---|---|---|---|
| 0 (before) | MS2A..C on PBIAS, MS3 gate on Vref, CC to PBIAS | half-on: not settled in 150 us (~1.1 ms) | not settled |
| 1 | CC to VSS, start-up unchanged | zero and half-on stuck at Vref 0.31 V | stuck |
| 2 | + comparator (MS4/MS5/MS3 on k), kick still on PBIAS | 31 us | 48 us |
| 3 | + kick MS2 into d (NMOS 0.3/2) with the PBIAS kick | 22 us (Vref at VDD) | 33 us |
| 4 | kick into d only, 0.3..1 um / 1..20 um, comparator 4x or 5x | 17.5..20 us | 24..42 us |
| 5 | comparator pulled down by an NMOS with its gate on Vref (tracks the core current within 5 %) | 25.8 us; the kick leaked at 125 C (s at 0.2 V) | 31 us |
| 6 | small Miller capacitor (0.3..0.9 pF) beside CC, or a MOS resistor in series with CC | 17.4..21 us; PSRR100 back to -65..-71 dB | 33..50 us |
| 7 | mirror 14/7 um (PBIAS pole 2x faster) | 14.5 us | 28.6 us, but REF_LR 3.4 mV/V at ss/-40 C (limit 3) |
| 8 | attempt 4 (comparator 5x, MS5 0.5/5, MS3 2.5/5, kick MS2 0.6/2 um) | 18.5 us (zero); 21.8 us on the extracted netlist | 31.0 us (ss/-40/1.08, Vref or d at VDD) |
| 9 | + clamp of s: MS6 (PMOS diode 4/1) and MS7, MS8 (NMOS diodes 1/10, 0.5/10): d lifted to about its operating value, not beyond | 16.4 us; peak Vref 0.65 V (was 0.82) | 33.8 us |
| 10 | clamp as replicas of MP3 and MN8 (MS6 8/1 in its own well, MS7 0.75/10, MS8 0.6..2.4/2) | 16.0..18.5 us, no overshoot but a slow approach from below | 34..38 us |
| 11 | attempt 9 + MS9, an NMOS follower 0.3/2 um from VDD into VREF (gate s) | 14.7 us; 19.5 us on the extracted netlist | 33.0 us (ss/-40/1.08, Vref or d at VDD) |
| 12 | + a PMOS current kick into d: PMOS 0.15 um x 10, 20 or 40 um (or 0.3/10), gate on s inverted | 14.7..18.4 us (more overshoot as it gets stronger) | 22.4..23.7 us |
| built | attempt 11 + MS10/MS11 (inverter of s) and MS12A/B (two PMOS 0.15/20 um in series, ~0.1 uA into d) | 14.7 us; full form 15.9 us (tt/27/1.32, every loop node at VDD); extracted 15.9 us | 22.4 us; full form 25.0 us (ss/125/1.08, d at VDD) |

The clamp (MS6..MS8) holds s at V_SG + 2 V_GS, about one V_GS above the operating d, so the follower
MS2 lifts d close to its operating value and not beyond; MS9 lifts Vref at once to ~s - V_GS, so that
MR1 (gate on Vref) conducts when the mirror starts: with Vref still at 0 the core reads the rising
current as too high and pulls d down again (the undershoot of attempts 4..8). What sets the rest:
the loop rings once with a period of ~8 us (commit f8a27a9; the ~10 pF of mirror gates on PBIAS,
the 3 pF on d) and its approach from below runs at the low-current loop gain. The mirror's gate area is what the line
regulation at 1.08 V needs (attempt 7). At 1.08 V and -40 C the follower MS2 (gate at most VDD, V_TH
~0.55 V) cannot lift d to its operating value (0.86 V at ss/-40 C/1.08 V, commit ff9eb8b) and the
core crawled the rest (33 us); MS10/MS11 invert s and MS12A/B, a weak PMOS current into d, finish the
kick there up to VDD (16.8 us at commit ff9eb8b). In operation s sat at <= 70 mV at commit ff9eb8b:
MS2, MS9 and MS10 are off, sb is at VDD and MS12 off.

### Supply rejection

With CC from d to PBIAS (the design before commit 0a57e3f), PBIAS (which follows VDD through the
MP5 diode) drove d through CC: a zero at ~6 Hz rising 20 dB/decade put PSRR100 at -55.3 dB
(tt/27 C/1.20 V) over a DC rejection of -79.5 dB, and a 10 mV, 100 ns supply step moved Vref by
7.6 mV. With CC to VSS: PSRR100 -75.99 dB<!--run REF_PSRR100 typ tt/27/1.08--> (tt/27/1.08) and
-73.83 dB<!--run REF_PSRR100 typ tt/27/1.20--> (tt/27/1.20); a 10 mV<!--in blocks/ref/bench/ref_benches.tcl step_dv-->,
100 ns<!--in blocks/ref/bench/ref_benches.tcl step_rise--> supply step moves Vref by
0.24 mV<!--run REF_STEP - tt/27/1.08/dev--> and it settles within
0.1 mV<!--in blocks/ref/bench/ref_benches.tcl step_band--> in 3.33 us<!--run REF_STEP - tt/27/1.08/settle--> (REF_STEP).
At the corners at 1.08 V PSRR100 is the DC line regulation (-47.36 dB<!--run REF_PSRR100 pvt ss/-40/1.08-->
at ss/-40 C, -48.74 dB<!--run REF_PSRR100 pvt ff/125/1.08--> at ff/125 C): the supply reaches Vref
through the mirror's output conductance, not CC.

### Operating regions (not restored)

Measured at the operating point over 45 PVT points (full form, design of commit 0a57e3f): MN3 and MN6 (diode-connected, subthreshold)
have V_DS = V_GS down to 3.3 U_T (MN3) and 3.8 U_T (MN6) at ff/125 C/1.08 V, where eq. (1) assumes
V_DS >= 4 U_T: their current is 3.7 % below the saturated law there, which bends the CTAT term at
hot/fast (part of the 85..91 ppm/C box TC at ff then). MN4 and MN5 ran at V_DS 0.11..0.16 V (commit
0a57e3f), below their V_DS,sat: eq. (6) holds for them only as the refined model writes it (their own V_DS), not as the
paper does. MP6 and MP7 kept 0.22 and 0.24 V of source-drain at ss/-40 C/1.08 V (commit
0a57e3f), which sets REF_LR there (2.449 mV/V<!--run REF_LR pvt ss/-40/1.08..1.32--> in this run). Holding these
regions needs more headroom than 1.08 V gives with this stack; tried at commit 0a57e3f (sizes changed
one at a time, TC not re-balanced): MN1/MN2 twice as wide or MN8 twice as wide (to
lower c and d) moved the box TC to 40..380 ppm/C; MP3 twice as wide raised REF_LR to 17.8 mV/V at
ss/-40 C; MP1/MP2 (and the trim units) twice as wide brought the worst REF_LR from 2.7 to 1.9 mV/V
but the box TC to 106..157 ppm/C, which would need K(MN7) and K(MR1) re-balanced (the sizing of the
hand-analysis issue): not done here.

### Known limits

- Untrimmed, Vref tracks V_TH0 of the kit (eq. 11): the corners move it by
  +8.40 %<!--run REF_VREF corner ss/27/1.20--> (ss) and -8.47 %<!--run REF_VREF corner ff/27/1.20--> (ff),
  the global and mismatch Monte Carlo of the short form by 7.25 %<!--run REF_VREF_UNTRIMMED - mc/tt/27/1.20/n=20-->
  sigma/mu at the nominal code, mismatch alone by 1.23 %<!--run REF_VREF mcm mcm/tt/27/1.20/n=10-->. The REF_VREF MC row is met after the one-point
  trim; the TC cost of that trim is above.
- Start-up takes 12.61 us<!--run REF_TSTART typ tt/27/1.20/vrefhigh--> to
  15.68 us<!--run REF_TSTART typ tt/27/1.20/zero--> at tt/27/1.20 over the start states of the short form
  (ramp1ms and ramp10ms settle before VDD reaches 1.08 V and read 0;
  16.79 us<!--run pex REF_TSTART tt/27/1.20/dhigh layout--> worst on the extracted netlist, d held at
  VDD) and up to 20.63 us<!--run REF_TSTART pvt ff/125/1.32/zero--> at its corners (ff/125/1.32 from 0 V;
  22.88 us<!--run pex REF_TSTART ff/125/1.32/allhigh layout--> on the extracted netlist with every loop
  node at VDD). The loop is slow (sub-uA currents, long devices, ~10 pF of mirror gates on PBIAS, the
  3 pF CC) and still rings once after the kick lets go: on the design of commit ff9eb8b (full form)
  Vref peaked up to ~290 mV above its final value at tt/27 C/1.32 V and ~350 mV at ff/125 C/1.32 V
  before it settled (the kick releases at 0.25..0.70 of the final current, not at the final current).
- PSRR100 at the corners at 1.08 V (-47.36 dB<!--run REF_PSRR100 pvt ss/-40/1.08--> at ss/-40 C) and
  REF_LR (2.449<!--run REF_LR pvt ss/-40/1.08..1.32--> and 2.866 mV/V<!--run REF_LR pvt ff/125/1.08..1.32-->
  at ss/-40 C and ff/125 C) are the mirror's output conductance at low headroom; see "Operating regions".

### Extracted against schematic

The layout (blocks/ref/layout, report.md there) is re-simulated from its klayout-pex RC netlist at
tt/27/1.20, ss/-40/1.08 and ff/125/1.32 (PEX_REF): Vref moves by -0.364 mV<!--run pex vref delta-->;
box TC 41.48<!--run pex REF_TC tt/-40..125/1.20 layout--> / 31.78<!--run pex REF_TC ss/-40..125/1.08 layout--> /
74.06 ppm/C<!--run pex REF_TC ff/-40..125/1.32 layout--> at tt / ss / ff (schematic
39.51<!--run pex REF_TC tt/-40..125/1.20 schematic--> / 30.01<!--run pex REF_TC ss/-40..125/1.08 schematic--> /
74.45<!--run pex REF_TC ff/-40..125/1.32 schematic-->); REF_LR and PSRR100 pair by pair in report.md; the
start-up is slower: at tt 16.79 us<!--run pex REF_TSTART tt/27/1.20/dhigh layout--> worst (d held at VDD)
against 15.68 us<!--run pex REF_TSTART tt/27/1.20/zero schematic--> on the schematic (from 0 V), at
ff/125/1.32 22.88 us<!--run pex REF_TSTART ff/125/1.32/allhigh layout--> with every loop node at VDD
against 20.63 us<!--run pex REF_TSTART ff/125/1.32/zero schematic--> (from 0 V). The table of every case,
schematic beside layout, is in report.md.

