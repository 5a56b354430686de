# Bias distributor (blocks/bias): datasheet

From the reference's PMOS mirror gate (PBIAS) it makes PG, the gate voltage of the fuse-sense unit
current sources, with an enable so the read path draws only leakage between reads.

- `bias.sch` / `bias.sym`, subcircuit `bias`: pins VDD, VSS, PBIAS (from blocks/ref), EN (from the
  sequencer's `bias_en`), PG (to blocks/fsense).
- Sizes: `bias_sizes.spice` (bi_*). MPB copies the reference mirror unit at 1/8 of its width (its size
  is written as a fraction of `mp_mir_w` in blocks/ref/ref_sizes.spice, so it follows a retuned
  reference); MND/MNM return bi_mnm_m times that current into the PMOS diode MPD, whose gate is PG. The
  fuse-sense unit current is the MPD current times the W/L ratio of a unit source to MPD.
- EN = 0: MPBSW and MPDSW open, MNPD pulls the NMOS mirror gate and MNPG pulls PG to VSS; only leakage
  flows (the fuse-sense sources are also switched off at their drains).

What it must meet: its idle current is part of SUB_IQ (reference + bias distributor, read path idle:
0.5..5 uA at tt/27/1.20, <= 10 uA anywhere), measured at the top level after a read. Its current ratio
must hold under MC: BIAS_RATIO below is the sigma/mu of I(MPD)/I(reference supply). That spread moves
the fuse-sense unit current, but not the trip, which is a ratio of units and resistors inside the fuse
sense.

Not done here: no layout of this block (only the reference is laid out).
