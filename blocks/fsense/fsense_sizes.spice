* Fuse sense sizes (the one place they are written). Included by the benches with the netlist.
* current sources: fuse side fs_nf units, replica side 1 unit, gate PG from blocks/bias (~30 uA per unit)
.param fs_nf=4
.param fs_src_w=6u
.param fs_src_l=1u
.param fs_sw_w=2u
.param fs_sw_l=0.13u
* replica string: 8 rppd units; trip = n_tap * R(unit) / fs_nf, taps 3 / 5 / 8
.param fs_rr_w=2u
.param fs_rr_l=8.35u
.param fs_mx_w=1u
.param fs_mx_l=0.13u
* sample-and-hold switches and caps
.param fs_sm_w=1u
.param fs_sm_l=0.13u
.param fs_cs_w=7u
* StrongARM
.param fs_in_w=16u
.param fs_in_l=1u
.param fs_tail_w=8u
.param fs_tail_l=0.13u
.param fs_cp_w=8u
.param fs_cp_l=0.5u
.param fs_cn_w=8u
.param fs_cn_l=1u
.param fs_rs_w=0.5u
.param fs_rs_l=0.13u
* sample window: three slow inverters with MIM loads
.param fs_dl_wn=0.3u
.param fs_dl_wp=0.6u
.param fs_dl_l=1u
.param fs_dlc_w=4u
* logic
.param fs_lg_wn=0.3u
.param fs_lg_wp=0.6u
.param fs_lg_l=0.13u
.param fs_ob_wn=1u
.param fs_ob_wp=2u
