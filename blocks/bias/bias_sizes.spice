* Bias distributor sizes (the one place they are written). Included by the benches with the netlist.
* MPB copies the reference mirror unit (W=5u L=10u, ~0.47 uA) scaled by bi_mpb_w/5u.
.param bi_mpb_w=2.5u
.param bi_mpb_l=10u
.param bi_mn_w=1u
.param bi_mn_l=4u
.param bi_mnm_m=1
.param bi_mpd_w=0.5u
.param bi_mpd_l=8u
.param bi_sw_w=0.5u
.param bi_sw_l=0.13u
.param bi_lg_wn=0.3u
.param bi_lg_wp=0.6u
.param bi_lg_l=0.13u
