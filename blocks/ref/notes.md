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
