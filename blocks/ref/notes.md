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
2. Refined model: the same equations (3), (5), (6), but every device follows the EKV law with forward
   and reverse currents (MN4/MN5 near triode and MR1 in triode are in the same law) with V_TO, n and
   I_spec fitted on its own geometry over this design's current range, and eq. (6) is solved node by
   node (f, h, w, i). It predicts the as-built Vref at tt/27 C within about 1 % (REF_HAND vref). Its
   temperature slope is still wrong (it predicts several hundred ppm/C where the circuit shows
   ~25 ppm/C): Vref sits on a loop (MR1's gate) that amplifies a few mV of error in V_DS(MR1) over
   temperature, so the model's own zero-TC sizing does not land at zero TC in simulation (REF_HAND tc,
   a known failure).

The as-built sizes were refined in simulation (worst box TC over corners and supplies, LR, PSRR,
start-up), keeping every structural choice; `ref_sizes.spice` prints the closed-form sizes, the
refined-model prediction and the as-built values side by side.

### Known limits

- Vref tracks V_TH0 of the kit (eq. 11): corners move it +-8 %, and the global process Monte Carlo
  (mos_tt_stat) spreads it by ~6 % sigma/mu, mismatch alone by ~1.3 %. Without trim this scheme cannot
  hold the 2.5 % MC limit when global process is included.
- Start-up takes 20-40 us from a 1 us ramp or from all-zero nodes: the loop is slow (sub-uA currents,
  long devices, the Miller capacitor).
