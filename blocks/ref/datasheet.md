# Reference (blocks/ref): datasheet

Resistorless all-MOS voltage reference after Zhang et al., "A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors" (Section II, Fig. 1), sg13_lv devices, VDD 1.08..1.32 V, -40..125 C.
Written by `make characterize` (flow/characterize.tcl) from the **short form** of commit 659da1c (records of 2026-12-17, short.tsv): tt/27/1.20, ss/-40/1.08 and ff/125/1.32, Monte Carlo of 20 (global + mismatch, seed 12). Paper figures (0.18 um, 1.5-2.5 V, -20..110 C) are comparisons only.

Pins: VDD, VSS, VREF (output, no load but a gate), PBIAS (gate of the PMOS mirror, for the bias distributor), TRIM4..0 (trim code, VDD logic levels; the nominal code is trim_nominal in ref_sizes.spice). Schematic ref.sch, symbol ref.sym, sizes ref_sizes.spice (written by hand/ref_hand.py).

## Summary against the specification

| ID | check | typical (tt/27 C) | worst | at | limit | paper | result |
|---|---|---|---|---|---|---|---|
| REF_TC | typ | 26.37 ppm/C | 26.37 ppm/C | tt/-40..125/1.20 | <= 50 ppm/C | 18.6096 (TT) | PASS |
| REF_TC | pvt | 26.37 ppm/C | 85.65 ppm/C | ff/-40..125/1.32 | <= 100 ppm/C | 23.3690 worst (FS) | PASS |
| REF_TC | mc | - | 53.38 ppm/C | mc/tt/-40..125/1.20/n=20/median | <= 50 ppm/C | not given | FAIL (not yet met: best so far median 53.4 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form of 21659c1); REF_TC over trimmed MC, median: the one-point PTAT-ratio trim that centres Vref moves TC ~14 ppm/C per % of Vref; the issue "Reference: a trim that holds TC over process and mismatch") |
| REF_TC | mc-all | - | 145.6 ppm/C | mc/tt/-40..125/1.20/n=20/worst | <= 100 ppm/C | not given | FAIL (not yet met: best so far worst sample 145.6 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form of 21659c1); REF_TC over trimmed MC, every sample: the trim detunes TC of the outlying samples; the issue "Reference: a trim that holds TC over process and mismatch") |
| REF_LR | typ | 0.1664 mV/V | 0.1664 mV/V | tt/27/1.08..1.32 | <= 1 mV/V | 0.037 (TT) | PASS |
| REF_LR | pvt | 0.1664 mV/V | 2.701 mV/V | ff/125/1.08..1.32 | <= 3 mV/V | 0.053 worst | PASS |
| REF_PSRR100 | typ | -55.33 dB | -55.31 dB | tt/27/1.08 | <= -50 dB | -75.77 (TT, 1.5 V) | PASS |
| REF_PSRR100 | pvt | -55.33 dB | -47.25 dB | ff/125/1.08 | <= -40 dB | -70.46 worst (SF) | PASS |
| REF_TSTART | typ | 18.25 us | 150 us | tt/27/1.20/halfon | <= 20 us | not given | FAIL (not yet met: best so far 150 us (window end, not settled; Vref within 1 % after ~1.1 ms) at tt/27/1.20/halfon (short form of 21659c1); never stuck, half-on state (VDD up, mirror gate PBIAS at VDD, other nodes at 0 V): the start-up pull-down MS3 turns the kick off at Vref ~0.2-0.3 V and Vref creeps up through leakage; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") |
| REF_TSTART | pvt | 18.25 us | 150 us | tt/27/1.20/halfon | <= 50 us | not given | FAIL (not yet met: best so far 150 us (window end, not settled) at tt/27/1.20/halfon and ss/-40/1.08/halfon, 119 us at ff/125/1.32/halfon (short form of 21659c1); never stuck, half-on state: as the typ entry, at every corner; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") |
| REF_VREF | corner | 0 % of tt | -8.218 % of tt | ff/27/1.20 | +-5 % of tt | 958.971 mV (TT), 917.955..999.698 over corners | FAIL (not yet met: best so far -8.22 % of tt at ff/27/1.20 (short form of 21659c1); at the nominal trim code the fast corner lowers Vref (stack -18.1 %, MR1 +8.7 %); the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") |
| REF_VREF | mc | - | 0.2385 % | mc/tt/27/1.20/n=20 | <= 2.5 % | 2.27 % (sigma/mu, untrimmed) | PASS |
| REF_VREF | mcm | - | 1.543 % | mcm/tt/27/1.20/n=10 | <= 2.5 % | 2.27 % (sigma/mu) | PASS |
| REF_HAND | vref | 0.4284 % error | 0.4284 % error | tt/27/1.20 | +-5 % error | not given | PASS |
| REF_HAND | tc | - | 33.96 ppm/C | hand/-40..125/1.20 | <= 50 ppm/C | not given | PASS |
| LAY_DRC | block | - | 0 errors | ref | <= 0 errors | not given | PASS |
| LAY_LVS | block | - | pass | ref | pass | not given | PASS |
| PEX_REF | pex | fail | fail | tt/27/1.20 | pass | 0.054 mV (post-layout vs schematic, TT) | FAIL (not yet met: best so far fail: half-on start-up 150 / 150 / 119 us at tt/27/1.20, ss/-40/1.08, ff/125/1.32 on the extracted netlist; TC, LR, PSRR and Vref (-0.35 mV) met (short form of 21659c1); REF_TSTART's half-on case fails on the extracted netlist as on the schematic; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") |

## Every measured point

| ID | check | condition | measured | limit | result | note |
|---|---|---|---|---|---|---|
| REF_LR | typ | tt/27/1.08..1.32 | 0.1664 mV/V | <= 1 mV/V | PASS |  |
| REF_LR | pvt | tt/27/1.08..1.32 | 0.1664 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | tt/27/1.20 | 3.488 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_LR | pvt | ss/-40/1.08..1.32 | 2.65 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | ss/-40/1.08 | 4.109 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_LR | pvt | ff/125/1.08..1.32 | 2.701 mV/V | <= 3 mV/V | PASS |  |
| REF_IQ | - | ff/125/1.32 | 2.816 uA | - | info | reference alone (its share of SUB_IQ) |
| REF_TC | typ | tt/-40..125/1.20 | 26.37 ppm/C | <= 50 ppm/C | PASS | Vref 0.6243..0.6270 V |
| REF_TC | pvt | tt/-40..125/1.20 | 26.37 ppm/C | <= 100 ppm/C | PASS | Vref 0.6243..0.6270 V |
| REF_TC | pvt | ss/-40..125/1.08 | 16.33 ppm/C | <= 100 ppm/C | PASS | Vref 0.6762..0.6780 V |
| REF_TC | pvt | ff/-40..125/1.32 | 85.65 ppm/C | <= 100 ppm/C | PASS | Vref 0.5675..0.5756 V |
| REF_VREF | corner | tt/27/1.20 | 0 % of tt | +-5 % of tt | PASS | Vref = 0.6269 V |
| REF_VREF | corner | ss/27/1.20 | 8.14 % of tt | +-5 % of tt | FAIL (not yet met: best so far +8.14 % of tt at ss/27/1.20 (short form of 21659c1); at the nominal trim code the slow corner raises Vref: the output stack MN3..MN7 moves it +16.5 %, MR1 -10.2 %; the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") | Vref = 0.6780 V |
| REF_VREF | corner | ff/27/1.20 | -8.218 % of tt | +-5 % of tt | FAIL (not yet met: best so far -8.22 % of tt at ff/27/1.20 (short form of 21659c1); at the nominal trim code the fast corner lowers Vref (stack -18.1 %, MR1 +8.7 %); the issue "Reference: Vref corner spread within +-5 % at the nominal code, and a trim that reaches every corner") | Vref = 0.5754 V |
| REF_PSRR100 | typ | tt/27/1.08 | -55.31 dB | <= -50 dB | PASS |  |
| REF_PSRR100 | pvt | tt/27/1.08 | -55.31 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | typ | tt/27/1.20 | -55.33 dB | <= -50 dB | PASS |  |
| REF_PSRR100 | pvt | tt/27/1.20 | -55.33 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ss/-40/1.08 | -47.57 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ss/-40/1.20 | -50.82 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ff/125/1.08 | -47.25 dB | <= -40 dB | PASS |  |
| REF_PSRR100 | pvt | ff/125/1.20 | -48.64 dB | <= -40 dB | PASS |  |
| REF_TSTART | typ | tt/27/1.20/ramp1us | 18.25 us | <= 20 us | PASS | ramp1us |
| REF_TSTART | pvt | tt/27/1.20/ramp1us | 18.25 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | typ | tt/27/1.20/ramp1ms | 0 us | <= 20 us | PASS | ramp1ms |
| REF_TSTART | pvt | tt/27/1.20/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | typ | tt/27/1.20/ramp10ms | 0 us | <= 20 us | PASS | ramp10ms |
| REF_TSTART | pvt | tt/27/1.20/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | typ | tt/27/1.20/zero | 18.37 us | <= 20 us | PASS | zero |
| REF_TSTART | pvt | tt/27/1.20/zero | 18.37 us | <= 50 us | PASS | zero |
| REF_TSTART | typ | tt/27/1.20/halfon | 150 us | <= 20 us | FAIL (not yet met: best so far 150 us (window end, not settled; Vref within 1 % after ~1.1 ms) at tt/27/1.20/halfon (short form of 21659c1); never stuck, half-on state (VDD up, mirror gate PBIAS at VDD, other nodes at 0 V): the start-up pull-down MS3 turns the kick off at Vref ~0.2-0.3 V and Vref creeps up through leakage; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") | halfon: not settled within 150 us (lower bound): Vref 0.2235 V at the end, DC value 0.6269 V |
| REF_TSTART | pvt | tt/27/1.20/halfon | 150 us | <= 50 us | FAIL (not yet met: best so far 150 us (window end, not settled) at tt/27/1.20/halfon and ss/-40/1.08/halfon, 119 us at ff/125/1.32/halfon (short form of 21659c1); never stuck, half-on state: as the typ entry, at every corner; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") | halfon: not settled within 150 us (lower bound): Vref 0.2235 V at the end, DC value 0.6269 V |
| REF_TSTART | typ | tt/27/1.20/dip50us | 19.75 us | <= 20 us | PASS | dip50us |
| REF_TSTART | pvt | tt/27/1.20/dip50us | 19.75 us | <= 50 us | PASS | dip50us |
| REF_TSTART | pvt | ss/-40/1.08/ramp1us | 27.21 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | pvt | ss/-40/1.08/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | pvt | ss/-40/1.08/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | pvt | ss/-40/1.08/zero | 27.37 us | <= 50 us | PASS | zero |
| REF_TSTART | pvt | ss/-40/1.08/halfon | 150 us | <= 50 us | FAIL (not yet met: best so far 150 us (window end, not settled) at tt/27/1.20/halfon and ss/-40/1.08/halfon, 119 us at ff/125/1.32/halfon (short form of 21659c1); never stuck, half-on state: as the typ entry, at every corner; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") | halfon: not settled within 150 us (lower bound): Vref 0.3255 V at the end, DC value 0.6763 V |
| REF_TSTART | pvt | ss/-40/1.08/dip50us | 12.93 us | <= 50 us | PASS | dip50us |
| REF_TSTART | pvt | ff/125/1.32/ramp1us | 20.13 us | <= 50 us | PASS | ramp1us |
| REF_TSTART | pvt | ff/125/1.32/ramp1ms | 0 us | <= 50 us | PASS | ramp1ms |
| REF_TSTART | pvt | ff/125/1.32/ramp10ms | 0 us | <= 50 us | PASS | ramp10ms |
| REF_TSTART | pvt | ff/125/1.32/zero | 20.27 us | <= 50 us | PASS | zero |
| REF_TSTART | pvt | ff/125/1.32/halfon | 119 us | <= 50 us | FAIL (not yet met: best so far 150 us (window end, not settled) at tt/27/1.20/halfon and ss/-40/1.08/halfon, 119 us at ff/125/1.32/halfon (short form of 21659c1); never stuck, half-on state: as the typ entry, at every corner; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") | halfon |
| REF_TSTART | pvt | ff/125/1.32/dip50us | 22.95 us | <= 50 us | PASS | dip50us |
| REF_VREF | mc | mc/tt/27/1.20/n=20 | 0.2385 % | <= 2.5 % | PASS | global+mismatch, trimmed at 27 C (codes 3..29, 0 at the range end): mu 0.6268 V, sigma 1.49 mV; target 0.6269 V |
| REF_VREF_UNTRIMMED | - | mc/tt/27/1.20/n=20 | 4.528 % | - | info | info: the same samples at the nominal code 12: mu 0.6291 V, sigma 28.48 mV |
| REF_TC | mc | mc/tt/-40..125/1.20/n=20/median | 53.38 ppm/C | <= 50 ppm/C | FAIL (not yet met: best so far median 53.4 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form of 21659c1); REF_TC over trimmed MC, median: the one-point PTAT-ratio trim that centres Vref moves TC ~14 ppm/C per % of Vref; the issue "Reference: a trim that holds TC over process and mismatch") | median box TC of the 20 trimmed samples (global+mismatch, seed 12); range 27.5..145.6 |
| REF_TC | mc-all | mc/tt/-40..125/1.20/n=20/worst | 145.6 ppm/C | <= 100 ppm/C | FAIL (not yet met: best so far worst sample 145.6 ppm/C over 20 trimmed samples, seed 12, at mc/tt/1.20 (short form of 21659c1); REF_TC over trimmed MC, every sample: the trim detunes TC of the outlying samples; the issue "Reference: a trim that holds TC over process and mismatch") | largest box TC of the 20 trimmed samples: sample 11, code 3; median 53.4 |
| REF_TC_UNTRIMMED | - | mc/tt/-40..125/1.20/n=20/worst | 201.7 ppm/C | - | info | info: the same samples at the nominal code 12, largest box TC; median 38.7 |
| REF_VREF | mcm | mcm/tt/27/1.20/n=10 | 1.543 % | <= 2.5 % | PASS | mismatch, untrimmed: mu 0.6234 V, sigma 9.62 mV |
| REF_HAND | vref | tt/27/1.20 | 0.4284 % error | +-5 % error | PASS | hand 0.6296 V, simulated 0.6269 V |
| REF_HAND | tc | hand/-40..125/1.20 | 33.96 ppm/C | <= 50 ppm/C | PASS | TC of the hand sizing |
| LAY_DRC | block | ref | 0 errors | <= 0 errors | PASS | kit DRC, full deck, no density |
| LAY_LVS | block | ref | pass  | pass | PASS | MATCH, deep mode |
| PEX_REF | pex | tt/27/1.20 | fail  | pass | FAIL (not yet met: best so far fail: half-on start-up 150 / 150 / 119 us at tt/27/1.20, ss/-40/1.08, ff/125/1.32 on the extracted netlist; TC, LR, PSRR and Vref (-0.35 mV) met (short form of 21659c1); REF_TSTART's half-on case fails on the extracted netlist as on the schematic; the issue "Reference: start-up from any state, supply rejection, and benches for the hard cases") | Vref tt/27/1.20 schematic 0.62694 V, layout 0.62659 V (-0.350 mV); failing: REF_TSTART tt/27/1.20/halfon = 150 us (limit max 20); REF_TSTART tt/27/1.20/halfon = 150 us (limit max 50); REF_TSTART ss/-40/1.08/halfon = 150 us (limit max 50); REF_TSTART ff/125/1.32/halfon = 119.4 us (limit max 50) |

## Plots

![Vref over temperature, every corner of the form at 1.20 V](plots/vref_vs_temp.png)

![Vref Monte Carlo histogram](plots/vref_mc.png)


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
refined model (EKV forward/reverse, parameters per geometry; eqs. 3, 5, 6 node by node):
  as built: Vref(27 C) = 0.6296 V, Iref = 541.4 nA, box TC = 37.3 ppm/C
  zero-TC K(MN7) at the as-built K(MR1) = 0.1511 (model TC 31.8 ppm/C); as built K(MN7) = 0.1491
  at that K(MN7) (build/hand/ref_sizes_hand.spice): Vref(27 C) = 0.6247 V, Iref = 532.4 nA
as built (simulation-refined, see ref_hand.py): K(MR1) = 0.04200 (x0.44 of closed form), K(MN7) = 0.1491 (x0.35)
```

## Design notes (kept by hand; the datasheet writer appends them)

### Scheme and what changed from the paper's (Zhang et al., Section II, Fig. 1), with the reason

The two parts of the paper's scheme stay: the PTAT voltage of eq. (3) across the deep-triode MOS
resistor MR1 (gate on Vref) with the amplifier-free loop MP3, MN8, MP5, MP7, MN2, MN1; and the output
stack MN3..MN7 (MN4, MN5, MN7 saturated, MN3, MN6 subthreshold) summing CTAT and PTAT per eq. (6).
Instance names are the paper's; series stacks carry a letter.

| change | reason |
|---|---|
| MP1, MP2, MP3 each in its own n-well, body to source | with the body on VDD, V_SG of MP1/MP2 moved with VDD through body effect and eq. (3) no longer held: 10 mV/V line regulation |
| MN1, MN2 as 2-segment stacks (L 20 um), MN8 as a 4-segment stack (L 40 um) | channel-length modulation of MN1 (V_DS = d - b) and MN8 (drain on PBIAS, which follows VDD) moved V_a - V_b and with it Iref; 4-segment MN8 took LR at ff/125 C/1.32 V from 3.6 to 2.9 mV/V |
| MP3 wide (16 um), PMOS mirror wide (20 um / 10 um) | the MP5-MN8-MP3 branch stacks two PMOS V_SG: at ss/-40 C/1.08 V MN8 had 20 mV of V_DS left and PSRR fell to -17 dB |
| Miller capacitor CC (cmim, ~3 pF, 45 x 45 um) from d to PBIAS | the loop has three slow poles (PBIAS, d, c: long devices, sub-uA currents); without CC a 10 mV supply step set off a ~25 us relaxation oscillation |
| start-up MS1A/B (weak always-on PMOS pull-up), MS2A..C (pulls PBIAS low), MS3 (gate on Vref, turns MS2 off) | the paper does not give its start-up; MS2 is a weak 3 x 10 um stack: a stronger kick overshoots Vref to ~0.8 V and the loop then slews back slowly (node d, Miller capacitor), and its off-state leakage into PBIAS at ff/125 C moved Iref with VDD |
| K(MP2)/K(MP1) = 8 | ln 8 puts ~3 U_T (65-85 mV) across MR1, large against the MP1/MP2 offset |
| 5-bit trim of K(MP2)/K(MP1): MP2 = 5 units + MP2T0..T4 (1/4 .. 4 units) joined to x by NMOS switches MSW0..4, pins TRIM0..4; code 12 gives N = 8, the untrimmed design | the kit's global spread moves Vref by 5.3 % sigma/mu (below); see "Trim" |

### Hand analysis against simulation

`hand/ref_hand.py` runs in two stages, both on parameters it extracts from the kit by ngspice runs it
makes (nothing typed in):

1. Closed form, as the paper writes it: V_TH(T) by max-slope extrapolation of sqrt(I_D) (eq. 7), hence
   V_TH0 and alpha; uCox in saturation and in triode (eq. 4) and the mobility exponent; slope factors;
   the eq. (1) prefactor. Eq. (3) gives V_DS(MR1), eq. (5) K(MR1) at the chosen Iref and the zero-TC
   Vref of eq. (11) (= V_TH0), and the zero-TC condition (12) K(MN7). Equations (1) and (7) are joined
   by the EKV interpolation because the stack sits at inversion coefficients 0.3..3.
   This stage is far off: it predicts Vref = 0.41 V where the circuit runs at ~0.63 V. It gives all
   five stack devices one V_TH and assumes MN4 and MN5 saturate; in this kit MN4/MN5 run at
   V_DS ~ V_ov (V_DS(MN4) = V_GS4 - V_GS3 ~ 0.12 V), the narrow MN4/MN5/MN7 (W ~1.5 um) sit ~30 mV
   above the wide MN3/MN6 in V_TH, and eq. (3) holds only in weak inversion while MP1/MP2 run near
   inversion coefficient 1 (V_DS(MR1) is 88 mV, not 65 mV). MR1's gate is Vref, so each error feeds
   back into Iref: the closed-form sizing, simulated, runs at ~2.5x the intended current.
2. Refined model: the same equations (3), (5), (6), each device by a law fitted on its own geometry and
   in the regime it runs in, over this design's current range, at each extraction temperature:
   source-referenced EKV (V_TO, n, I_spec fitted at V_SB = 0..0.45 V, since the stack's sources sit up
   to ~0.3 V above ground and the bulk-referenced law with the subthreshold n overstated body effect);
   MR1 on its real segment width (the first version swept a quarter of it) and in deep triode, its four
   segments solved one by one; diodes fitted diode-connected, MN3/MN6 and MN4/MN5 at their own V_DS
   (DIBL); the PMOS mirror's output conductance from the kit. Eq. (6) is solved node by node
   (f, h, w, i). MR1's gate is Vref and the loop gain through it is ~0.55, so an error anywhere reaches
   Vref ~2.3x larger: each device has to be right to ~0.5 %. It predicts the as-built Vref at tt/27 C
   within ~0.5 % (REF_HAND vref) and a box TC of 37 ppm/C where the circuit shows ~27; its own zero-TC
   K(MN7), simulated, gives ~34 ppm/C (REF_HAND tc). Remaining error: a ~0.3 mV offset in V_DS(MR1)
   from the MN1/MN2 pair, which the model leaves out.

The as-built sizes were refined in simulation (worst box TC over corners and supplies, LR, PSRR,
start-up), keeping every structural choice; `ref_sizes.spice` prints the closed-form sizes, the
refined-model prediction and the as-built values side by side.

### Trim

Why: Vref sits on V_TH (eq. 11: at zero TC, Vref = V_TH0). In the kit's global Monte Carlo
(mos_tt_stat, cornerMOSlv.lib) the lv NMOS flat-band parameters dphibo and dphibl are drawn
independently; their 1-sigma shifts move the V_GS of a 10/10 um NMOS by -18.8 and +25.9 mV, 32 mV
together, and Vref by -3.2 and +4.3 %/sigma (5.5 % rss, which is what the MC measured untrimmed). The
kit's ss and ff corners move both parameters together, in opposite directions in V_TH, and shift the
same device by only +29/-28 mV: one corner is about one sigma of the statistical model. (The lv PMOS
is consistent: 14 mV sigma against +-48 mV corners.) A Vref that follows V_TH one for one cannot hold
2.5 % sigma/mu untrimmed with this spread.

How: eq. (3) puts V_DS(MR1) = delta U_T ln N across MR1, N = K(MP2)/K(MP1); Iref and Vref follow N.
MP2 is 5 units plus trim units of 1/4, 1/2, 1, 2, 4 units (W 0.5..8 um, L 1 um, in MP2's well), each
joined to x by an NMOS switch (W 0.3 um, L 0.13 um; x is ~0.1 V above ground, so a gate on VDD turns it
fully on, and its R_on is in series with a PMOS diode, so VDD does not reach Iref through it).
N = 5 + code/4 = 5..12.75; one code step moves Vref by ~0.8 % at the nominal code (tt: 1.4 % near
code 0, 0.5 % near code 31). The trim is set once, at 27 C and 1.20 V (production test); the bench tries
every code on each Monte Carlo sample and keeps the one nearest the tt nominal Vref.
Range: Vref moves less with ln N than Iref does (tt: 0.555 V at code 0, 0.692 V at code 30, -11/+10 %),
so the code range spans about +-2 sigma of the global spread: in the 100-sample Monte Carlo 6 samples
end at code 0 or 31 and keep part of their error (trimmed sigma/mu 1.0 %; 0.2 % over the 10 samples
of the short form, none at the range end). A wider range (a smaller MP2 base and larger units) puts
more gate area on x, which the start-up pays for.

Knobs tried before this one (each simulated at tt/ss/ff and on +-2 sigma dphibo/dphibl shifts):
a series trim of MR1 with bypass switches (its segments load Vref, the start-up's slow node: +2.5 us;
the switches' gates on VDD put VDD into R(MR1): LR 1.5 mV/V at tt with 6 um switches; wide switches
leak at 125 C and moved the ff box TC to 600 ppm/C), MN7's width (steep, TC 60..120 after trim), the
MP10 mirror ratio (range too small upward), MN3's width (too weak, TC not restored).

What it costs: eq. (11) pins the zero-TC Vref to V_TH0, so a single trim that moves Vref back to the
target moves the circuit off zero TC by an amount that grows with the V_TH shift it corrects
(box TC of the trimmed MC samples: the REF_TC mc rows judge their median and worst; the untrimmed TC
of the same samples is the info record REF_TC_UNTRIMMED). Holding both Vref and zero TC needs a second trim and a second test
temperature. The REF_TC and REF_VREF corner rows judge the untrimmed circuit (nominal code).

### Known limits

- Untrimmed, Vref tracks V_TH0 of the kit (eq. 11): corners move it +-8 %, the global process Monte
  Carlo by ~5.5 % sigma/mu, mismatch alone by ~1.5 %. The REF_VREF MC row is met after the one-point
  trim; the TC cost of that trim is above.
- Start-up takes 20-40 us from a 1 us ramp or from all-zero nodes: the loop is slow (sub-uA currents,
  long devices, the Miller capacitor), and Vref's own capacitance (the 1 pF bench load and MR1's
  gates) sets much of it: on the MR1-trim variant, 0.8 pF on Vref instead of 1 pF took the tt
  start-up from 21 to 13 us.

