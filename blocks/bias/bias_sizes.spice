* Bias distributor sizes (the one place they are written). Included by the benches with the netlist.
* MPB copies the reference mirror unit (ref_sizes.spice: mp_mir_w x mp_mir_l, ~0.5 uA) at 1/8 of its width,
* so it follows a retuned reference; MNM returns bi_mnm_m times that into the PMOS diode MPD (PG).
.param bi_mpb_w='0.125*mp_mir_w'
.param bi_mpb_l='mp_mir_l'
.param bi_mn_w=1u
.param bi_mn_l=4u
.param bi_mnm_m=2
.param bi_mpd_w=0.36u
.param bi_mpd_l=10u
.param bi_sw_w=0.5u
.param bi_sw_l=0.13u
.param bi_dsw_w=2u
.param bi_lg_wn=0.3u
.param bi_lg_wp=0.6u
.param bi_lg_l=0.13u
