## Design notes (kept by hand; the datasheet writer appends them)

### Scheme and what changed from seed 000, with the reason

The two parts of the paper's scheme stay: the PTAT voltage of eq. (3) across the deep-triode MOS
resistor MR1 (gate on Vref) with the amplifier-free loop MP3, MN8, MP5, MP7, MN2, MN1; and the output
stack MN3..MN7 (MN4, MN5, MN7 saturated, MN3, MN6 subthreshold) summing CTAT and PTAT per eq. (6).
Instance names are the paper's; series stacks carry a letter.

| change | reason |
|---|---|
| MP1, MP2, MP3 each in its own n-well, body to source | with the body on VDD, V_SG of MP1/MP2 moved with VDD through body effect and eq. (3) no longer held: 10 mV/V line regulation |
| MN1, MN2 as 2-segment stacks (L 20 um), MN8 as a 4-segment stack (L 40 um) | channel-length modulation of MN1 (V_DS = d - b) and MN8 (drain on PBIAS, which follows VDD) moved V_a - V_b and with it Iref; 4-segment MN8 took LR at ff/125 C/1.32 V from 3.6 to 2.9 mV/V |
| MP3 wide (20 um), PMOS mirror wide (20 um / 10 um) | the MP5-MN8-MP3 branch stacks two PMOS V_SG: at ss/-40 C/1.08 V MN8 had 20 mV of V_DS left and PSRR fell to -17 dB |
| Miller capacitor CC (cmim, ~3 pF, 45 x 45 um) from d to PBIAS | the loop has three slow poles (PBIAS, d, c: long devices, sub-uA currents); without CC a 10 mV supply step set off a ~25 us relaxation oscillation |
| start-up MS1A/B (weak always-on PMOS pull-up), MS2A..C (pulls PBIAS low), MS3 (gate on Vref, turns MS2 off) | the paper does not give its start-up; MS2 is a weak 3 x 10 um stack: a stronger kick overshoots Vref to ~0.8 V and the loop then slews back slowly (node d, Miller capacitor), and its off-state leakage into PBIAS at ff/125 C moved Iref with VDD |
| K(MP2)/K(MP1) = 8 | ln 8 puts ~3 U_T (65-85 mV) across MR1, large against the MP1/MP2 offset |

### Hand analysis against simulation

`hand/ref_hand.py` extracts from the kit (ngspice runs it makes): V_TH(T) by max-slope extrapolation
of sqrt(I_D) (eq. 7), hence V_TH0 and alpha; uCox in saturation and triode (eq. 4) and the mobility
exponent; the slope factors n (NMOS) and delta (PMOS diode); the eq. (1) prefactor. It then applies
eq. (3) for V_DS(MR1), eq. (5) for K(MR1) at the chosen Iref and the zero-TC Vref of eq. (11) (= V_TH0),
and solves the zero-TC condition (12) for K(MN7). Equations (1) and (7) are joined by the EKV
interpolation because the output stack sits at inversion coefficients 0.3..3, between the paper's two
limits.

The prediction is far from the simulation (REF_HAND fails, honestly reported): Vref 0.41 V predicted
against ~0.63 V simulated, and the hand sizing itself, simulated, does not reach zero TC. The model
misses three effects that this kit shows and the 0.18 um design of the paper did not need:

1. MN4 and MN5 do not saturate: their V_DS is V_GS4 - V_GS3 (~0.12 V) and V_GS5 - V_GS6, about equal
   to their overdrive; eq. (7) assumes saturation.
2. Narrow-width V_TH shift: MN7/MN5/MN4 (W ~1.5 um) sit ~30 mV above MN3/MN6 (W ~8.5 um); eq. (6)
   assumes the V_TH terms cancel.
3. Body effect in the stack (MN3, MN5 at V_SB ~0.12 V, MN6, MN7 at ~0.25 V).

MR1's gate is Vref, so a Vref error feeds back into Iref: the hand sizing, simulated, settles near
0.6 V with ~2.5x the intended current. The as-built sizes were refined in simulation (worst box TC over
corners and supplies, LR, PSRR, start-up), keeping every structural choice; `ref_sizes.spice` prints
both. A hand model that reaches 5 % needs per-device V_TH (width and V_SB) and the EKV forward/reverse
current for MN4/MN5: that is the next step for REF_HAND.

### Known limits

- Vref tracks V_TH0 of the kit (eq. 11): corners move it +-8 %, and the global process Monte Carlo
  (mos_tt_stat) spreads it by ~6 % sigma/mu, mismatch alone by ~1.3 %. Without trim this scheme cannot
  hold the 2.5 % MC limit when global process is included.
- Start-up takes 20-40 us from a 1 us ramp or from all-zero nodes: the loop is slow (sub-uA currents,
  long devices, the Miller capacitor).
