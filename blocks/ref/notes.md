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
