v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distributor for the fuse sense (issue 4). Sizes: bias_sizes.spice.} 0 -210 0 0 0.4 0.4 {}
T {MPB copies the reference mirror (PBIAS) at bi_mpb_w/5u of its 0.47 uA unit; MND/MNM turn it around;} 0 -180 0 0 0.4 0.4 {}
T {MPD makes PG, the gate voltage of the fsense current sources (unit W fs_src_w, L fs_src_l).} 0 -150 0 0 0.4 0.4 {}
T {EN=0: MPBSW and MPDSW open, MNPD pulls nb and MNPG pulls PG to VSS: only leakage flows (the fsense sources are} 0 -120 0 0 0.4 0.4 {}
T {switched off at their drains); on EN the diode MPD pulls PG up from VSS, which settles fast.} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN
l='bi_lg_l'
w='bi_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=ENB}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=ENB}
N -20 0 -40 0 {lab=EN}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 -30 20 -10 {lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNEN
l='bi_lg_l'
w='bi_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -30 280 -10 {lab=ENB}
C {lab_pin.sym} 280 -10 0 1 {name=l5 sig_type=std_logic lab=ENB}
N 240 0 220 0 {lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=EN}
N 280 30 280 50 {lab=VSS}
C {lab_pin.sym} 280 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPB
l='bi_mpb_l'
w='bi_mpb_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 30 540 50 {lab=xb}
C {lab_pin.sym} 540 50 0 1 {name=l9 sig_type=std_logic lab=xb}
N 500 0 480 0 {lab=PBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
N 540 -30 540 -10 {lab=VDD}
C {lab_pin.sym} 540 -10 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 540 0 560 0 {lab=VDD}
C {lab_pin.sym} 560 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPBSW
l='bi_sw_l'
w='bi_sw_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 30 800 50 {lab=nb}
C {lab_pin.sym} 800 50 0 1 {name=l13 sig_type=std_logic lab=nb}
N 760 0 740 0 {lab=ENB}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 800 -30 800 -10 {lab=xb}
C {lab_pin.sym} 800 -10 0 1 {name=l15 sig_type=std_logic lab=xb}
N 800 0 820 0 {lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MND
l='bi_mn_l'
w='bi_mn_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 -30 1060 -10 {lab=nb}
C {lab_pin.sym} 1060 -10 0 1 {name=l17 sig_type=std_logic lab=nb}
N 1020 0 1000 0 {lab=nb}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=nb}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNPD
l='bi_sw_l'
w='bi_sw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 -30 1320 -10 {lab=nb}
C {lab_pin.sym} 1320 -10 0 1 {name=l21 sig_type=std_logic lab=nb}
N 1280 0 1260 0 {lab=ENB}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=ENB}
N 1320 30 1320 50 {lab=VSS}
C {lab_pin.sym} 1320 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNM
l='bi_mn_l'
w='bi_mn_w'
ng=1
m='bi_mnm_m'
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -30 1580 -10 {lab=PG}
C {lab_pin.sym} 1580 -10 0 1 {name=l25 sig_type=std_logic lab=PG}
N 1540 0 1520 0 {lab=nb}
C {lab_pin.sym} 1520 0 0 0 {name=l26 sig_type=std_logic lab=nb}
N 1580 30 1580 50 {lab=VSS}
C {lab_pin.sym} 1580 50 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1580 0 1600 0 {lab=VSS}
C {lab_pin.sym} 1600 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPDSW
l='bi_sw_l'
w='bi_dsw_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 30 1840 50 {lab=sd}
C {lab_pin.sym} 1840 50 0 1 {name=l29 sig_type=std_logic lab=sd}
N 1800 0 1780 0 {lab=ENB}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=ENB}
N 1840 -30 1840 -10 {lab=VDD}
C {lab_pin.sym} 1840 -10 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1840 0 1860 0 {lab=VDD}
C {lab_pin.sym} 1860 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD
l='bi_mpd_l'
w='bi_mpd_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 230 20 250 {lab=PG}
C {lab_pin.sym} 20 250 0 1 {name=l33 sig_type=std_logic lab=PG}
N -20 200 -40 200 {lab=PG}
C {lab_pin.sym} -40 200 0 0 {name=l34 sig_type=std_logic lab=PG}
N 20 170 20 190 {lab=sd}
C {lab_pin.sym} 20 190 0 1 {name=l35 sig_type=std_logic lab=sd}
N 20 200 40 200 {lab=sd}
C {lab_pin.sym} 40 200 2 0 {name=l36 sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNPG
l='bi_sw_l'
w='bi_sw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 170 280 190 {lab=PG}
C {lab_pin.sym} 280 190 0 1 {name=l37 sig_type=std_logic lab=PG}
N 240 200 220 200 {lab=ENB}
C {lab_pin.sym} 220 200 0 0 {name=l38 sig_type=std_logic lab=ENB}
N 280 230 280 250 {lab=VSS}
C {lab_pin.sym} 280 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 280 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 500 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 540 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 580 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} 0 620 0 0 {name=p4 lab=EN}
C {opin.sym} 0 660 0 0 {name=p5 lab=PG}
