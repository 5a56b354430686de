* Fuse sense sizes (the one place they are written). Included by the benches with the netlist.
* current sources (unit W x L, gate PG from blocks/bias, ~23 uA per unit at tt). Fuse side: group A always, B
* for normal and margin-low, C for margin-low only; replica: fs_nr units. Trip = R(replica) * fs_nr / (units on):
* normal 5.6k / 4 = 1.4 k, margin-low 5.6k / 6 = 0.933 k (0.667 x), margin-high 5.6k / 3 = 1.87 k (1.333 x).
* Why these counts: the sense energy is (units on) x unit current x window, summed over the three reads;
* 6/4/3 fuse-side units with one replica unit is 16 unit-windows per bit (8/5/3 with two was 22). The unit
* current stays high because the comparator's offset is referred to the trip voltage (units x I x R ~ 0.16 V):
* halving it doubled the mismatch spread of the trip. Source area (6u x 1.5u) keeps their own mismatch small.
.param fs_na=3
.param fs_nb=1
.param fs_nc=2
.param fs_nr=1
.param fs_src_w=6u
.param fs_src_l=1.5u
.param fs_sw_w=2u
.param fs_sw_l=0.13u
* replica string: 6 rppd segments in series (~0.93 kohm each: 260 ohm/sq x 6.9/2 + 35 ohm ends, 5.6 kohm)
.param fs_rr_w=2u
.param fs_rr_l=6.9u
* sample-and-hold switches and caps
.param fs_sm_w=1u
.param fs_sm_l=0.13u
.param fs_cs_w=8u
* StrongARM. Its tail must limit the current: with a strong tail (6u/0.13u) the input pair ran at ~0.7 V
* source-gate (gm/Id ~4), its drains x1/x2 charged to within ~0.1 V of the tail before the latch fired, and
* the comparator sat ~1 ns in a balanced state with the input pair in triode: a 5 mV offset on a
* cross-coupled device moved the trip 2.9..3.2 %, on an input device 3.9 % (gain from input to latch ~1.3),
* and the offset also followed the global MOS corner. A long tail (1u/1u) keeps the input pair near weak
* inversion and in saturation while x1/x2 integrate: latch offsets are divided by ~4 at the input
* (global + mismatch sigma/mu, n=40 seed 20: normal 3.95 -> 2.96 %, margin-low 3.45 -> 2.84 %,
* margin-high 4.29 -> 3.03 %; the remainder is mostly the rppd replica's global sheet spread).
* Input pair wide and short (24u/0.5u, same area and VTH mismatch as the former 12u/1u): more gm/Id at the
* limited current, half the gate charge kicked onto the hold caps. The NMOS cross-coupled pair 3u/0.5u:
* its offset is now divided by the preamp gain, and the smaller oa/ob load keeps the sense energy below
* the former sizing (FS_EPB tt 6.15 -> 5.86 pJ/bit); the former 6u/1u (and doubling L) only slowed the latch.
.param fs_in_w=24u
.param fs_in_l=0.5u
.param fs_tail_w=1u
.param fs_tail_l=1u
.param fs_cp_w=6u
.param fs_cp_l=0.5u
.param fs_cn_w=3u
.param fs_cn_l=0.5u
.param fs_rs_w=0.5u
.param fs_rs_l=0.13u
* sample window: three slow inverters with MIM loads (~5.5 ns at tt: the fuse node at the margin-high trip and
* the replica settle to ~0.3 %; a shorter window shifted the trip with the RC of each node)
.param fs_dl_wn=0.3u
.param fs_dl_wp=0.6u
.param fs_dl_l=1u
.param fs_dlc_w=4.8u
* logic
.param fs_lg_wn=0.3u
.param fs_lg_wp=0.6u
.param fs_lg_l=0.13u
.param fs_ob_wn=1u
.param fs_ob_wp=2u
* Kelvin fuse mux (fmux.sch): the force switch carries the fuse current (up to 8 units), its drop only
* takes headroom; the sense switch carries no DC current, so it is small
.param fm_f_w=4u
.param fm_f_l=0.13u
.param fm_s_w=1u
.param fm_s_l=0.13u
