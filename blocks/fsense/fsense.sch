v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fuse sense (issue 4): fuse current fs_nf units against 1 unit into an 8-segment rppd replica; taps 3/5/8 =} 0 -210 0 0 0.4 0.4 {}
T {margin-low / normal / margin-high (TRIP 01 / 00 / 10). Trip = R(tap) / fs_nf. Sizes: fsense_sizes.spice.} 0 -180 0 0 0.4 0.4 {}
T {On SEN.STB the currents flow for a short window (slow inverters DL1..3) while the fuse node and the} 0 -150 0 0 0.4 0.4 {}
T {selected tap are sampled on CSF/CSR; then the hold opens, the currents stop, the StrongARM compares the} 0 -120 0 0 0.4 0.4 {}
T {held voltages and the SR latch holds OUT (1 = blown) until the next strobe.} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSF
l='fs_src_l'
w='fs_src_w'
ng=1
m='fs_nf'
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=dsf}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=dsf}
N -20 0 -40 0 {lab=PG}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=PG}
N 20 -30 20 -10 {lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSR
l='fs_src_l'
w='fs_src_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 30 280 50 {lab=dsr}
C {lab_pin.sym} 280 50 0 1 {name=l5 sig_type=std_logic lab=dsr}
N 240 0 220 0 {lab=PG}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=PG}
N 280 -30 280 -10 {lab=VDD}
C {lab_pin.sym} 280 -10 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 300 0 {lab=VDD}
C {lab_pin.sym} 300 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MWF
l='fs_sw_l'
w='fs_sw_w'
ng=1
m='fs_nf'
model=sg13_lv_pmos
spiceprefix=X
}
N 540 30 540 50 {lab=FUSE}
C {lab_pin.sym} 540 50 0 1 {name=l9 sig_type=std_logic lab=FUSE}
N 500 0 480 0 {lab=swg}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=swg}
N 540 -30 540 -10 {lab=dsf}
C {lab_pin.sym} 540 -10 0 1 {name=l11 sig_type=std_logic lab=dsf}
N 540 0 560 0 {lab=VDD}
C {lab_pin.sym} 560 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MWR
l='fs_sw_l'
w='fs_sw_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 30 800 50 {lab=rt8}
C {lab_pin.sym} 800 50 0 1 {name=l13 sig_type=std_logic lab=rt8}
N 760 0 740 0 {lab=swg}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=swg}
N 800 -30 800 -10 {lab=dsr}
C {lab_pin.sym} 800 -10 0 1 {name=l15 sig_type=std_logic lab=dsr}
N 800 0 820 0 {lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RR1
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1040 -30 1040 -50 {lab=rt1}
C {lab_pin.sym} 1040 -50 0 1 {name=l17 sig_type=std_logic lab=rt1}
N 1040 30 1040 50 {lab=VSS}
C {lab_pin.sym} 1040 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RR2
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1300 -30 1300 -50 {lab=rt2}
C {lab_pin.sym} 1300 -50 0 1 {name=l19 sig_type=std_logic lab=rt2}
N 1300 30 1300 50 {lab=rt1}
C {lab_pin.sym} 1300 50 0 1 {name=l20 sig_type=std_logic lab=rt1}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RR3
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1560 -30 1560 -50 {lab=rt3}
C {lab_pin.sym} 1560 -50 0 1 {name=l21 sig_type=std_logic lab=rt3}
N 1560 30 1560 50 {lab=rt2}
C {lab_pin.sym} 1560 50 0 1 {name=l22 sig_type=std_logic lab=rt2}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RR4
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1820 -30 1820 -50 {lab=rt4}
C {lab_pin.sym} 1820 -50 0 1 {name=l23 sig_type=std_logic lab=rt4}
N 1820 30 1820 50 {lab=rt3}
C {lab_pin.sym} 1820 50 0 1 {name=l24 sig_type=std_logic lab=rt3}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RR5
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2080 -30 2080 -50 {lab=rt5}
C {lab_pin.sym} 2080 -50 0 1 {name=l25 sig_type=std_logic lab=rt5}
N 2080 30 2080 50 {lab=rt4}
C {lab_pin.sym} 2080 50 0 1 {name=l26 sig_type=std_logic lab=rt4}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RR6
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2340 -30 2340 -50 {lab=rt6}
C {lab_pin.sym} 2340 -50 0 1 {name=l27 sig_type=std_logic lab=rt6}
N 2340 30 2340 50 {lab=rt5}
C {lab_pin.sym} 2340 50 0 1 {name=l28 sig_type=std_logic lab=rt5}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RR7
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 170 0 150 {lab=rt7}
C {lab_pin.sym} 0 150 0 1 {name=l29 sig_type=std_logic lab=rt7}
N 0 230 0 250 {lab=rt6}
C {lab_pin.sym} 0 250 0 1 {name=l30 sig_type=std_logic lab=rt6}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RR8
w='fs_rr_w'
l='fs_rr_l'
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 260 170 260 150 {lab=rt8}
C {lab_pin.sym} 260 150 0 1 {name=l31 sig_type=std_logic lab=rt8}
N 260 230 260 250 {lab=rt7}
C {lab_pin.sym} 260 250 0 1 {name=l32 sig_type=std_logic lab=rt7}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPT0
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 230 540 250 {lab=t0b}
C {lab_pin.sym} 540 250 0 1 {name=l33 sig_type=std_logic lab=t0b}
N 500 200 480 200 {lab=TRIP0}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=TRIP0}
N 540 170 540 190 {lab=VDD}
C {lab_pin.sym} 540 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 540 200 560 200 {lab=VDD}
C {lab_pin.sym} 560 200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNT0
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 170 800 190 {lab=t0b}
C {lab_pin.sym} 800 190 0 1 {name=l37 sig_type=std_logic lab=t0b}
N 760 200 740 200 {lab=TRIP0}
C {lab_pin.sym} 740 200 0 0 {name=l38 sig_type=std_logic lab=TRIP0}
N 800 230 800 250 {lab=VSS}
C {lab_pin.sym} 800 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 800 200 820 200 {lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPT1
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 230 1060 250 {lab=t1b}
C {lab_pin.sym} 1060 250 0 1 {name=l41 sig_type=std_logic lab=t1b}
N 1020 200 1000 200 {lab=TRIP1}
C {lab_pin.sym} 1000 200 0 0 {name=l42 sig_type=std_logic lab=TRIP1}
N 1060 170 1060 190 {lab=VDD}
C {lab_pin.sym} 1060 190 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1060 200 1080 200 {lab=VDD}
C {lab_pin.sym} 1080 200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNT1
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 170 1320 190 {lab=t1b}
C {lab_pin.sym} 1320 190 0 1 {name=l45 sig_type=std_logic lab=t1b}
N 1280 200 1260 200 {lab=TRIP1}
C {lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=TRIP1}
N 1320 230 1320 250 {lab=VSS}
C {lab_pin.sym} 1320 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1320 200 1340 200 {lab=VSS}
C {lab_pin.sym} 1340 200 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPDMLA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 230 1580 250 {lab=p_dml}
C {lab_pin.sym} 1580 250 0 1 {name=l49 sig_type=std_logic lab=p_dml}
N 1540 200 1520 200 {lab=TRIP1}
C {lab_pin.sym} 1520 200 0 0 {name=l50 sig_type=std_logic lab=TRIP1}
N 1580 170 1580 190 {lab=VDD}
C {lab_pin.sym} 1580 190 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1580 200 1600 200 {lab=VDD}
C {lab_pin.sym} 1600 200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPDMLB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 230 1840 250 {lab=sel_ml}
C {lab_pin.sym} 1840 250 0 1 {name=l53 sig_type=std_logic lab=sel_ml}
N 1800 200 1780 200 {lab=t0b}
C {lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=t0b}
N 1840 170 1840 190 {lab=p_dml}
C {lab_pin.sym} 1840 190 0 1 {name=l55 sig_type=std_logic lab=p_dml}
N 1840 200 1860 200 {lab=VDD}
C {lab_pin.sym} 1860 200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MNDMLA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 170 2100 190 {lab=sel_ml}
C {lab_pin.sym} 2100 190 0 1 {name=l57 sig_type=std_logic lab=sel_ml}
N 2060 200 2040 200 {lab=TRIP1}
C {lab_pin.sym} 2040 200 0 0 {name=l58 sig_type=std_logic lab=TRIP1}
N 2100 230 2100 250 {lab=VSS}
C {lab_pin.sym} 2100 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 2100 200 2120 200 {lab=VSS}
C {lab_pin.sym} 2120 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MNDMLB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 170 2360 190 {lab=sel_ml}
C {lab_pin.sym} 2360 190 0 1 {name=l61 sig_type=std_logic lab=sel_ml}
N 2320 200 2300 200 {lab=t0b}
C {lab_pin.sym} 2300 200 0 0 {name=l62 sig_type=std_logic lab=t0b}
N 2360 230 2360 250 {lab=VSS}
C {lab_pin.sym} 2360 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2360 200 2380 200 {lab=VSS}
C {lab_pin.sym} 2380 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPDMHA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 430 20 450 {lab=p_dmh}
C {lab_pin.sym} 20 450 0 1 {name=l65 sig_type=std_logic lab=p_dmh}
N -20 400 -40 400 {lab=TRIP0}
C {lab_pin.sym} -40 400 0 0 {name=l66 sig_type=std_logic lab=TRIP0}
N 20 370 20 390 {lab=VDD}
C {lab_pin.sym} 20 390 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPDMHB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 430 280 450 {lab=sel_mh}
C {lab_pin.sym} 280 450 0 1 {name=l69 sig_type=std_logic lab=sel_mh}
N 240 400 220 400 {lab=t1b}
C {lab_pin.sym} 220 400 0 0 {name=l70 sig_type=std_logic lab=t1b}
N 280 370 280 390 {lab=p_dmh}
C {lab_pin.sym} 280 390 0 1 {name=l71 sig_type=std_logic lab=p_dmh}
N 280 400 300 400 {lab=VDD}
C {lab_pin.sym} 300 400 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNDMHA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 370 540 390 {lab=sel_mh}
C {lab_pin.sym} 540 390 0 1 {name=l73 sig_type=std_logic lab=sel_mh}
N 500 400 480 400 {lab=TRIP0}
C {lab_pin.sym} 480 400 0 0 {name=l74 sig_type=std_logic lab=TRIP0}
N 540 430 540 450 {lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 540 400 560 400 {lab=VSS}
C {lab_pin.sym} 560 400 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNDMHB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 370 800 390 {lab=sel_mh}
C {lab_pin.sym} 800 390 0 1 {name=l77 sig_type=std_logic lab=sel_mh}
N 760 400 740 400 {lab=t1b}
C {lab_pin.sym} 740 400 0 0 {name=l78 sig_type=std_logic lab=t1b}
N 800 430 800 450 {lab=VSS}
C {lab_pin.sym} 800 450 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 800 400 820 400 {lab=VSS}
C {lab_pin.sym} 820 400 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPDMNA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 430 1060 450 {lab=p_dmn}
C {lab_pin.sym} 1060 450 0 1 {name=l81 sig_type=std_logic lab=p_dmn}
N 1020 400 1000 400 {lab=sel_ml}
C {lab_pin.sym} 1000 400 0 0 {name=l82 sig_type=std_logic lab=sel_ml}
N 1060 370 1060 390 {lab=VDD}
C {lab_pin.sym} 1060 390 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1060 400 1080 400 {lab=VDD}
C {lab_pin.sym} 1080 400 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MPDMNB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 430 1320 450 {lab=sel_n}
C {lab_pin.sym} 1320 450 0 1 {name=l85 sig_type=std_logic lab=sel_n}
N 1280 400 1260 400 {lab=sel_mh}
C {lab_pin.sym} 1260 400 0 0 {name=l86 sig_type=std_logic lab=sel_mh}
N 1320 370 1320 390 {lab=p_dmn}
C {lab_pin.sym} 1320 390 0 1 {name=l87 sig_type=std_logic lab=p_dmn}
N 1320 400 1340 400 {lab=VDD}
C {lab_pin.sym} 1340 400 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MNDMNA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 370 1580 390 {lab=sel_n}
C {lab_pin.sym} 1580 390 0 1 {name=l89 sig_type=std_logic lab=sel_n}
N 1540 400 1520 400 {lab=sel_ml}
C {lab_pin.sym} 1520 400 0 0 {name=l90 sig_type=std_logic lab=sel_ml}
N 1580 430 1580 450 {lab=VSS}
C {lab_pin.sym} 1580 450 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1580 400 1600 400 {lab=VSS}
C {lab_pin.sym} 1600 400 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MNDMNB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 370 1840 390 {lab=sel_n}
C {lab_pin.sym} 1840 390 0 1 {name=l93 sig_type=std_logic lab=sel_n}
N 1800 400 1780 400 {lab=sel_mh}
C {lab_pin.sym} 1780 400 0 0 {name=l94 sig_type=std_logic lab=sel_mh}
N 1840 430 1840 450 {lab=VSS}
C {lab_pin.sym} 1840 450 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1840 400 1860 400 {lab=VSS}
C {lab_pin.sym} 1860 400 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MXL
l='fs_mx_l'
w='fs_mx_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 370 2100 390 {lab=rt3}
C {lab_pin.sym} 2100 390 0 1 {name=l97 sig_type=std_logic lab=rt3}
N 2060 400 2040 400 {lab=sel_ml}
C {lab_pin.sym} 2040 400 0 0 {name=l98 sig_type=std_logic lab=sel_ml}
N 2100 430 2100 450 {lab=inr}
C {lab_pin.sym} 2100 450 0 1 {name=l99 sig_type=std_logic lab=inr}
N 2100 400 2120 400 {lab=VSS}
C {lab_pin.sym} 2120 400 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=MXN
l='fs_mx_l'
w='fs_mx_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 370 2360 390 {lab=rt5}
C {lab_pin.sym} 2360 390 0 1 {name=l101 sig_type=std_logic lab=rt5}
N 2320 400 2300 400 {lab=sel_n}
C {lab_pin.sym} 2300 400 0 0 {name=l102 sig_type=std_logic lab=sel_n}
N 2360 430 2360 450 {lab=inr}
C {lab_pin.sym} 2360 450 0 1 {name=l103 sig_type=std_logic lab=inr}
N 2360 400 2380 400 {lab=VSS}
C {lab_pin.sym} 2380 400 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MXH
l='fs_mx_l'
w='fs_mx_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 590 {lab=rt8}
C {lab_pin.sym} 20 590 0 1 {name=l105 sig_type=std_logic lab=rt8}
N -20 600 -40 600 {lab=sel_mh}
C {lab_pin.sym} -40 600 0 0 {name=l106 sig_type=std_logic lab=sel_mh}
N 20 630 20 650 {lab=inr}
C {lab_pin.sym} 20 650 0 1 {name=l107 sig_type=std_logic lab=inr}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MSMF
l='fs_sm_l'
w='fs_sm_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 570 280 590 {lab=FUSE}
C {lab_pin.sym} 280 590 0 1 {name=l109 sig_type=std_logic lab=FUSE}
N 240 600 220 600 {lab=smp}
C {lab_pin.sym} 220 600 0 0 {name=l110 sig_type=std_logic lab=smp}
N 280 630 280 650 {lab=sf}
C {lab_pin.sym} 280 650 0 1 {name=l111 sig_type=std_logic lab=sf}
N 280 600 300 600 {lab=VSS}
C {lab_pin.sym} 300 600 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSMR
l='fs_sm_l'
w='fs_sm_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 570 540 590 {lab=inr}
C {lab_pin.sym} 540 590 0 1 {name=l113 sig_type=std_logic lab=inr}
N 500 600 480 600 {lab=smp}
C {lab_pin.sym} 480 600 0 0 {name=l114 sig_type=std_logic lab=smp}
N 540 630 540 650 {lab=sr}
C {lab_pin.sym} 540 650 0 1 {name=l115 sig_type=std_logic lab=sr}
N 540 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CSF
model=cap_cmim
w='fs_cs_w'
l='fs_cs_w'
m=1
spiceprefix=X
}
N 780 570 780 550 {lab=sf}
C {lab_pin.sym} 780 550 0 1 {name=l117 sig_type=std_logic lab=sf}
N 780 630 780 650 {lab=VSS}
C {lab_pin.sym} 780 650 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CSR
model=cap_cmim
w='fs_cs_w'
l='fs_cs_w'
m=1
spiceprefix=X
}
N 1040 570 1040 550 {lab=sr}
C {lab_pin.sym} 1040 550 0 1 {name=l119 sig_type=std_logic lab=sr}
N 1040 630 1040 650 {lab=VSS}
C {lab_pin.sym} 1040 650 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPACTA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 630 1320 650 {lab=actb}
C {lab_pin.sym} 1320 650 0 1 {name=l121 sig_type=std_logic lab=actb}
N 1280 600 1260 600 {lab=SEN}
C {lab_pin.sym} 1260 600 0 0 {name=l122 sig_type=std_logic lab=SEN}
N 1320 570 1320 590 {lab=VDD}
C {lab_pin.sym} 1320 590 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 1320 600 1340 600 {lab=VDD}
C {lab_pin.sym} 1340 600 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MPACTB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 630 1580 650 {lab=actb}
C {lab_pin.sym} 1580 650 0 1 {name=l125 sig_type=std_logic lab=actb}
N 1540 600 1520 600 {lab=STB}
C {lab_pin.sym} 1520 600 0 0 {name=l126 sig_type=std_logic lab=STB}
N 1580 570 1580 590 {lab=VDD}
C {lab_pin.sym} 1580 590 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 1580 600 1600 600 {lab=VDD}
C {lab_pin.sym} 1600 600 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MNACTA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 570 1840 590 {lab=actb}
C {lab_pin.sym} 1840 590 0 1 {name=l129 sig_type=std_logic lab=actb}
N 1800 600 1780 600 {lab=SEN}
C {lab_pin.sym} 1780 600 0 0 {name=l130 sig_type=std_logic lab=SEN}
N 1840 630 1840 650 {lab=n_act}
C {lab_pin.sym} 1840 650 0 1 {name=l131 sig_type=std_logic lab=n_act}
N 1840 600 1860 600 {lab=VSS}
C {lab_pin.sym} 1860 600 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MNACTB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 570 2100 590 {lab=n_act}
C {lab_pin.sym} 2100 590 0 1 {name=l133 sig_type=std_logic lab=n_act}
N 2060 600 2040 600 {lab=STB}
C {lab_pin.sym} 2040 600 0 0 {name=l134 sig_type=std_logic lab=STB}
N 2100 630 2100 650 {lab=VSS}
C {lab_pin.sym} 2100 650 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 2100 600 2120 600 {lab=VSS}
C {lab_pin.sym} 2120 600 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 600 0 0 {name=MPACI
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 630 2360 650 {lab=act}
C {lab_pin.sym} 2360 650 0 1 {name=l137 sig_type=std_logic lab=act}
N 2320 600 2300 600 {lab=actb}
C {lab_pin.sym} 2300 600 0 0 {name=l138 sig_type=std_logic lab=actb}
N 2360 570 2360 590 {lab=VDD}
C {lab_pin.sym} 2360 590 0 1 {name=l139 sig_type=std_logic lab=VDD}
N 2360 600 2380 600 {lab=VDD}
C {lab_pin.sym} 2380 600 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNACI
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 770 20 790 {lab=act}
C {lab_pin.sym} 20 790 0 1 {name=l141 sig_type=std_logic lab=act}
N -20 800 -40 800 {lab=actb}
C {lab_pin.sym} -40 800 0 0 {name=l142 sig_type=std_logic lab=actb}
N 20 830 20 850 {lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l143 sig_type=std_logic lab=VSS}
N 20 800 40 800 {lab=VSS}
C {lab_pin.sym} 40 800 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPDL1
l='fs_dl_l'
w='fs_dl_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 830 280 850 {lab=s1}
C {lab_pin.sym} 280 850 0 1 {name=l145 sig_type=std_logic lab=s1}
N 240 800 220 800 {lab=actb}
C {lab_pin.sym} 220 800 0 0 {name=l146 sig_type=std_logic lab=actb}
N 280 770 280 790 {lab=VDD}
C {lab_pin.sym} 280 790 0 1 {name=l147 sig_type=std_logic lab=VDD}
N 280 800 300 800 {lab=VDD}
C {lab_pin.sym} 300 800 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNDL1
l='fs_dl_l'
w='fs_dl_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 770 540 790 {lab=s1}
C {lab_pin.sym} 540 790 0 1 {name=l149 sig_type=std_logic lab=s1}
N 500 800 480 800 {lab=actb}
C {lab_pin.sym} 480 800 0 0 {name=l150 sig_type=std_logic lab=actb}
N 540 830 540 850 {lab=VSS}
C {lab_pin.sym} 540 850 0 1 {name=l151 sig_type=std_logic lab=VSS}
N 540 800 560 800 {lab=VSS}
C {lab_pin.sym} 560 800 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CDL1
model=cap_cmim
w='fs_dlc_w'
l='fs_dlc_w'
m=1
spiceprefix=X
}
N 780 770 780 750 {lab=s1}
C {lab_pin.sym} 780 750 0 1 {name=l153 sig_type=std_logic lab=s1}
N 780 830 780 850 {lab=VSS}
C {lab_pin.sym} 780 850 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPDL2
l='fs_dl_l'
w='fs_dl_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 830 1060 850 {lab=s2}
C {lab_pin.sym} 1060 850 0 1 {name=l155 sig_type=std_logic lab=s2}
N 1020 800 1000 800 {lab=s1}
C {lab_pin.sym} 1000 800 0 0 {name=l156 sig_type=std_logic lab=s1}
N 1060 770 1060 790 {lab=VDD}
C {lab_pin.sym} 1060 790 0 1 {name=l157 sig_type=std_logic lab=VDD}
N 1060 800 1080 800 {lab=VDD}
C {lab_pin.sym} 1080 800 2 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNDL2
l='fs_dl_l'
w='fs_dl_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 770 1320 790 {lab=s2}
C {lab_pin.sym} 1320 790 0 1 {name=l159 sig_type=std_logic lab=s2}
N 1280 800 1260 800 {lab=s1}
C {lab_pin.sym} 1260 800 0 0 {name=l160 sig_type=std_logic lab=s1}
N 1320 830 1320 850 {lab=VSS}
C {lab_pin.sym} 1320 850 0 1 {name=l161 sig_type=std_logic lab=VSS}
N 1320 800 1340 800 {lab=VSS}
C {lab_pin.sym} 1340 800 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CDL2
model=cap_cmim
w='fs_dlc_w'
l='fs_dlc_w'
m=1
spiceprefix=X
}
N 1560 770 1560 750 {lab=s2}
C {lab_pin.sym} 1560 750 0 1 {name=l163 sig_type=std_logic lab=s2}
N 1560 830 1560 850 {lab=VSS}
C {lab_pin.sym} 1560 850 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MPDL3
l='fs_dl_l'
w='fs_dl_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 830 1840 850 {lab=s3}
C {lab_pin.sym} 1840 850 0 1 {name=l165 sig_type=std_logic lab=s3}
N 1800 800 1780 800 {lab=s2}
C {lab_pin.sym} 1780 800 0 0 {name=l166 sig_type=std_logic lab=s2}
N 1840 770 1840 790 {lab=VDD}
C {lab_pin.sym} 1840 790 0 1 {name=l167 sig_type=std_logic lab=VDD}
N 1840 800 1860 800 {lab=VDD}
C {lab_pin.sym} 1860 800 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MNDL3
l='fs_dl_l'
w='fs_dl_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 770 2100 790 {lab=s3}
C {lab_pin.sym} 2100 790 0 1 {name=l169 sig_type=std_logic lab=s3}
N 2060 800 2040 800 {lab=s2}
C {lab_pin.sym} 2040 800 0 0 {name=l170 sig_type=std_logic lab=s2}
N 2100 830 2100 850 {lab=VSS}
C {lab_pin.sym} 2100 850 0 1 {name=l171 sig_type=std_logic lab=VSS}
N 2100 800 2120 800 {lab=VSS}
C {lab_pin.sym} 2120 800 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 800 0 0 {name=CDL3
model=cap_cmim
w='fs_dlc_w'
l='fs_dlc_w'
m=1
spiceprefix=X
}
N 2340 770 2340 750 {lab=s3}
C {lab_pin.sym} 2340 750 0 1 {name=l173 sig_type=std_logic lab=s3}
N 2340 830 2340 850 {lab=VSS}
C {lab_pin.sym} 2340 850 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPSMPA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1030 20 1050 {lab=p_smp}
C {lab_pin.sym} 20 1050 0 1 {name=l175 sig_type=std_logic lab=p_smp}
N -20 1000 -40 1000 {lab=actb}
C {lab_pin.sym} -40 1000 0 0 {name=l176 sig_type=std_logic lab=actb}
N 20 970 20 990 {lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l177 sig_type=std_logic lab=VDD}
N 20 1000 40 1000 {lab=VDD}
C {lab_pin.sym} 40 1000 2 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPSMPB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 1030 280 1050 {lab=smp}
C {lab_pin.sym} 280 1050 0 1 {name=l179 sig_type=std_logic lab=smp}
N 240 1000 220 1000 {lab=s3}
C {lab_pin.sym} 220 1000 0 0 {name=l180 sig_type=std_logic lab=s3}
N 280 970 280 990 {lab=p_smp}
C {lab_pin.sym} 280 990 0 1 {name=l181 sig_type=std_logic lab=p_smp}
N 280 1000 300 1000 {lab=VDD}
C {lab_pin.sym} 300 1000 2 0 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNSMPA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 970 540 990 {lab=smp}
C {lab_pin.sym} 540 990 0 1 {name=l183 sig_type=std_logic lab=smp}
N 500 1000 480 1000 {lab=actb}
C {lab_pin.sym} 480 1000 0 0 {name=l184 sig_type=std_logic lab=actb}
N 540 1030 540 1050 {lab=VSS}
C {lab_pin.sym} 540 1050 0 1 {name=l185 sig_type=std_logic lab=VSS}
N 540 1000 560 1000 {lab=VSS}
C {lab_pin.sym} 560 1000 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNSMPB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 970 800 990 {lab=smp}
C {lab_pin.sym} 800 990 0 1 {name=l187 sig_type=std_logic lab=smp}
N 760 1000 740 1000 {lab=s3}
C {lab_pin.sym} 740 1000 0 0 {name=l188 sig_type=std_logic lab=s3}
N 800 1030 800 1050 {lab=VSS}
C {lab_pin.sym} 800 1050 0 1 {name=l189 sig_type=std_logic lab=VSS}
N 800 1000 820 1000 {lab=VSS}
C {lab_pin.sym} 820 1000 2 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPE1
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1030 1060 1050 {lab=e1}
C {lab_pin.sym} 1060 1050 0 1 {name=l191 sig_type=std_logic lab=e1}
N 1020 1000 1000 1000 {lab=s3}
C {lab_pin.sym} 1000 1000 0 0 {name=l192 sig_type=std_logic lab=s3}
N 1060 970 1060 990 {lab=VDD}
C {lab_pin.sym} 1060 990 0 1 {name=l193 sig_type=std_logic lab=VDD}
N 1060 1000 1080 1000 {lab=VDD}
C {lab_pin.sym} 1080 1000 2 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNE1
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 970 1320 990 {lab=e1}
C {lab_pin.sym} 1320 990 0 1 {name=l195 sig_type=std_logic lab=e1}
N 1280 1000 1260 1000 {lab=s3}
C {lab_pin.sym} 1260 1000 0 0 {name=l196 sig_type=std_logic lab=s3}
N 1320 1030 1320 1050 {lab=VSS}
C {lab_pin.sym} 1320 1050 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 1320 1000 1340 1000 {lab=VSS}
C {lab_pin.sym} 1340 1000 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MPE2
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 1030 1580 1050 {lab=e2}
C {lab_pin.sym} 1580 1050 0 1 {name=l199 sig_type=std_logic lab=e2}
N 1540 1000 1520 1000 {lab=e1}
C {lab_pin.sym} 1520 1000 0 0 {name=l200 sig_type=std_logic lab=e1}
N 1580 970 1580 990 {lab=VDD}
C {lab_pin.sym} 1580 990 0 1 {name=l201 sig_type=std_logic lab=VDD}
N 1580 1000 1600 1000 {lab=VDD}
C {lab_pin.sym} 1600 1000 2 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=MNE2
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 970 1840 990 {lab=e2}
C {lab_pin.sym} 1840 990 0 1 {name=l203 sig_type=std_logic lab=e2}
N 1800 1000 1780 1000 {lab=e1}
C {lab_pin.sym} 1780 1000 0 0 {name=l204 sig_type=std_logic lab=e1}
N 1840 1030 1840 1050 {lab=VSS}
C {lab_pin.sym} 1840 1050 0 1 {name=l205 sig_type=std_logic lab=VSS}
N 1840 1000 1860 1000 {lab=VSS}
C {lab_pin.sym} 1860 1000 2 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1000 0 0 {name=MPE3
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2100 1030 2100 1050 {lab=e3}
C {lab_pin.sym} 2100 1050 0 1 {name=l207 sig_type=std_logic lab=e3}
N 2060 1000 2040 1000 {lab=e2}
C {lab_pin.sym} 2040 1000 0 0 {name=l208 sig_type=std_logic lab=e2}
N 2100 970 2100 990 {lab=VDD}
C {lab_pin.sym} 2100 990 0 1 {name=l209 sig_type=std_logic lab=VDD}
N 2100 1000 2120 1000 {lab=VDD}
C {lab_pin.sym} 2120 1000 2 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1000 0 0 {name=MNE3
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 970 2360 990 {lab=e3}
C {lab_pin.sym} 2360 990 0 1 {name=l211 sig_type=std_logic lab=e3}
N 2320 1000 2300 1000 {lab=e2}
C {lab_pin.sym} 2300 1000 0 0 {name=l212 sig_type=std_logic lab=e2}
N 2360 1030 2360 1050 {lab=VSS}
C {lab_pin.sym} 2360 1050 0 1 {name=l213 sig_type=std_logic lab=VSS}
N 2360 1000 2380 1000 {lab=VSS}
C {lab_pin.sym} 2380 1000 2 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPE4
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1230 20 1250 {lab=e4}
C {lab_pin.sym} 20 1250 0 1 {name=l215 sig_type=std_logic lab=e4}
N -20 1200 -40 1200 {lab=e3}
C {lab_pin.sym} -40 1200 0 0 {name=l216 sig_type=std_logic lab=e3}
N 20 1170 20 1190 {lab=VDD}
C {lab_pin.sym} 20 1190 0 1 {name=l217 sig_type=std_logic lab=VDD}
N 20 1200 40 1200 {lab=VDD}
C {lab_pin.sym} 40 1200 2 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MNE4
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 1170 280 1190 {lab=e4}
C {lab_pin.sym} 280 1190 0 1 {name=l219 sig_type=std_logic lab=e4}
N 240 1200 220 1200 {lab=e3}
C {lab_pin.sym} 220 1200 0 0 {name=l220 sig_type=std_logic lab=e3}
N 280 1230 280 1250 {lab=VSS}
C {lab_pin.sym} 280 1250 0 1 {name=l221 sig_type=std_logic lab=VSS}
N 280 1200 300 1200 {lab=VSS}
C {lab_pin.sym} 300 1200 2 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MPE5
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 1230 540 1250 {lab=e5}
C {lab_pin.sym} 540 1250 0 1 {name=l223 sig_type=std_logic lab=e5}
N 500 1200 480 1200 {lab=e4}
C {lab_pin.sym} 480 1200 0 0 {name=l224 sig_type=std_logic lab=e4}
N 540 1170 540 1190 {lab=VDD}
C {lab_pin.sym} 540 1190 0 1 {name=l225 sig_type=std_logic lab=VDD}
N 540 1200 560 1200 {lab=VDD}
C {lab_pin.sym} 560 1200 2 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MNE5
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 1170 800 1190 {lab=e5}
C {lab_pin.sym} 800 1190 0 1 {name=l227 sig_type=std_logic lab=e5}
N 760 1200 740 1200 {lab=e4}
C {lab_pin.sym} 740 1200 0 0 {name=l228 sig_type=std_logic lab=e4}
N 800 1230 800 1250 {lab=VSS}
C {lab_pin.sym} 800 1250 0 1 {name=l229 sig_type=std_logic lab=VSS}
N 800 1200 820 1200 {lab=VSS}
C {lab_pin.sym} 820 1200 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPSWGA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1230 1060 1250 {lab=swg}
C {lab_pin.sym} 1060 1250 0 1 {name=l231 sig_type=std_logic lab=swg}
N 1020 1200 1000 1200 {lab=act}
C {lab_pin.sym} 1000 1200 0 0 {name=l232 sig_type=std_logic lab=act}
N 1060 1170 1060 1190 {lab=VDD}
C {lab_pin.sym} 1060 1190 0 1 {name=l233 sig_type=std_logic lab=VDD}
N 1060 1200 1080 1200 {lab=VDD}
C {lab_pin.sym} 1080 1200 2 0 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MPSWGB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 1230 1320 1250 {lab=swg}
C {lab_pin.sym} 1320 1250 0 1 {name=l235 sig_type=std_logic lab=swg}
N 1280 1200 1260 1200 {lab=e5}
C {lab_pin.sym} 1260 1200 0 0 {name=l236 sig_type=std_logic lab=e5}
N 1320 1170 1320 1190 {lab=VDD}
C {lab_pin.sym} 1320 1190 0 1 {name=l237 sig_type=std_logic lab=VDD}
N 1320 1200 1340 1200 {lab=VDD}
C {lab_pin.sym} 1340 1200 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MNSWGA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 1170 1580 1190 {lab=swg}
C {lab_pin.sym} 1580 1190 0 1 {name=l239 sig_type=std_logic lab=swg}
N 1540 1200 1520 1200 {lab=act}
C {lab_pin.sym} 1520 1200 0 0 {name=l240 sig_type=std_logic lab=act}
N 1580 1230 1580 1250 {lab=n_swg}
C {lab_pin.sym} 1580 1250 0 1 {name=l241 sig_type=std_logic lab=n_swg}
N 1580 1200 1600 1200 {lab=VSS}
C {lab_pin.sym} 1600 1200 2 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MNSWGB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 1170 1840 1190 {lab=n_swg}
C {lab_pin.sym} 1840 1190 0 1 {name=l243 sig_type=std_logic lab=n_swg}
N 1800 1200 1780 1200 {lab=e5}
C {lab_pin.sym} 1780 1200 0 0 {name=l244 sig_type=std_logic lab=e5}
N 1840 1230 1840 1250 {lab=VSS}
C {lab_pin.sym} 1840 1250 0 1 {name=l245 sig_type=std_logic lab=VSS}
N 1840 1200 1860 1200 {lab=VSS}
C {lab_pin.sym} 1860 1200 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MPCK
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2100 1230 2100 1250 {lab=clkb}
C {lab_pin.sym} 2100 1250 0 1 {name=l247 sig_type=std_logic lab=clkb}
N 2060 1200 2040 1200 {lab=e2}
C {lab_pin.sym} 2040 1200 0 0 {name=l248 sig_type=std_logic lab=e2}
N 2100 1170 2100 1190 {lab=VDD}
C {lab_pin.sym} 2100 1190 0 1 {name=l249 sig_type=std_logic lab=VDD}
N 2100 1200 2120 1200 {lab=VDD}
C {lab_pin.sym} 2120 1200 2 0 {name=l250 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=MNCK
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 1170 2360 1190 {lab=clkb}
C {lab_pin.sym} 2360 1190 0 1 {name=l251 sig_type=std_logic lab=clkb}
N 2320 1200 2300 1200 {lab=e2}
C {lab_pin.sym} 2300 1200 0 0 {name=l252 sig_type=std_logic lab=e2}
N 2360 1230 2360 1250 {lab=VSS}
C {lab_pin.sym} 2360 1250 0 1 {name=l253 sig_type=std_logic lab=VSS}
N 2360 1200 2380 1200 {lab=VSS}
C {lab_pin.sym} 2380 1200 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MCT
l='fs_tail_l'
w='fs_tail_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1430 20 1450 {lab=tail}
C {lab_pin.sym} 20 1450 0 1 {name=l255 sig_type=std_logic lab=tail}
N -20 1400 -40 1400 {lab=clkb}
C {lab_pin.sym} -40 1400 0 0 {name=l256 sig_type=std_logic lab=clkb}
N 20 1370 20 1390 {lab=VDD}
C {lab_pin.sym} 20 1390 0 1 {name=l257 sig_type=std_logic lab=VDD}
N 20 1400 40 1400 {lab=VDD}
C {lab_pin.sym} 40 1400 2 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MCI1
l='fs_in_l'
w='fs_in_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 1430 280 1450 {lab=x1}
C {lab_pin.sym} 280 1450 0 1 {name=l259 sig_type=std_logic lab=x1}
N 240 1400 220 1400 {lab=sr}
C {lab_pin.sym} 220 1400 0 0 {name=l260 sig_type=std_logic lab=sr}
N 280 1370 280 1390 {lab=tail}
C {lab_pin.sym} 280 1390 0 1 {name=l261 sig_type=std_logic lab=tail}
N 280 1400 300 1400 {lab=VDD}
C {lab_pin.sym} 300 1400 2 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MCI2
l='fs_in_l'
w='fs_in_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 1430 540 1450 {lab=x2}
C {lab_pin.sym} 540 1450 0 1 {name=l263 sig_type=std_logic lab=x2}
N 500 1400 480 1400 {lab=sf}
C {lab_pin.sym} 480 1400 0 0 {name=l264 sig_type=std_logic lab=sf}
N 540 1370 540 1390 {lab=tail}
C {lab_pin.sym} 540 1390 0 1 {name=l265 sig_type=std_logic lab=tail}
N 540 1400 560 1400 {lab=VDD}
C {lab_pin.sym} 560 1400 2 0 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MCP1
l='fs_cp_l'
w='fs_cp_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 1430 800 1450 {lab=oa}
C {lab_pin.sym} 800 1450 0 1 {name=l267 sig_type=std_logic lab=oa}
N 760 1400 740 1400 {lab=ob}
C {lab_pin.sym} 740 1400 0 0 {name=l268 sig_type=std_logic lab=ob}
N 800 1370 800 1390 {lab=x1}
C {lab_pin.sym} 800 1390 0 1 {name=l269 sig_type=std_logic lab=x1}
N 800 1400 820 1400 {lab=VDD}
C {lab_pin.sym} 820 1400 2 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MCP2
l='fs_cp_l'
w='fs_cp_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1430 1060 1450 {lab=ob}
C {lab_pin.sym} 1060 1450 0 1 {name=l271 sig_type=std_logic lab=ob}
N 1020 1400 1000 1400 {lab=oa}
C {lab_pin.sym} 1000 1400 0 0 {name=l272 sig_type=std_logic lab=oa}
N 1060 1370 1060 1390 {lab=x2}
C {lab_pin.sym} 1060 1390 0 1 {name=l273 sig_type=std_logic lab=x2}
N 1060 1400 1080 1400 {lab=VDD}
C {lab_pin.sym} 1080 1400 2 0 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MCN1
l='fs_cn_l'
w='fs_cn_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 1370 1320 1390 {lab=oa}
C {lab_pin.sym} 1320 1390 0 1 {name=l275 sig_type=std_logic lab=oa}
N 1280 1400 1260 1400 {lab=ob}
C {lab_pin.sym} 1260 1400 0 0 {name=l276 sig_type=std_logic lab=ob}
N 1320 1430 1320 1450 {lab=VSS}
C {lab_pin.sym} 1320 1450 0 1 {name=l277 sig_type=std_logic lab=VSS}
N 1320 1400 1340 1400 {lab=VSS}
C {lab_pin.sym} 1340 1400 2 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MCN2
l='fs_cn_l'
w='fs_cn_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 1370 1580 1390 {lab=ob}
C {lab_pin.sym} 1580 1390 0 1 {name=l279 sig_type=std_logic lab=ob}
N 1540 1400 1520 1400 {lab=oa}
C {lab_pin.sym} 1520 1400 0 0 {name=l280 sig_type=std_logic lab=oa}
N 1580 1430 1580 1450 {lab=VSS}
C {lab_pin.sym} 1580 1450 0 1 {name=l281 sig_type=std_logic lab=VSS}
N 1580 1400 1600 1400 {lab=VSS}
C {lab_pin.sym} 1600 1400 2 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MCR1
l='fs_rs_l'
w='fs_rs_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 1370 1840 1390 {lab=x1}
C {lab_pin.sym} 1840 1390 0 1 {name=l283 sig_type=std_logic lab=x1}
N 1800 1400 1780 1400 {lab=clkb}
C {lab_pin.sym} 1780 1400 0 0 {name=l284 sig_type=std_logic lab=clkb}
N 1840 1430 1840 1450 {lab=VSS}
C {lab_pin.sym} 1840 1450 0 1 {name=l285 sig_type=std_logic lab=VSS}
N 1840 1400 1860 1400 {lab=VSS}
C {lab_pin.sym} 1860 1400 2 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MCR2
l='fs_rs_l'
w='fs_rs_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 1370 2100 1390 {lab=x2}
C {lab_pin.sym} 2100 1390 0 1 {name=l287 sig_type=std_logic lab=x2}
N 2060 1400 2040 1400 {lab=clkb}
C {lab_pin.sym} 2040 1400 0 0 {name=l288 sig_type=std_logic lab=clkb}
N 2100 1430 2100 1450 {lab=VSS}
C {lab_pin.sym} 2100 1450 0 1 {name=l289 sig_type=std_logic lab=VSS}
N 2100 1400 2120 1400 {lab=VSS}
C {lab_pin.sym} 2120 1400 2 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1400 0 0 {name=MCR3
l='fs_rs_l'
w='fs_rs_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 1370 2360 1390 {lab=oa}
C {lab_pin.sym} 2360 1390 0 1 {name=l291 sig_type=std_logic lab=oa}
N 2320 1400 2300 1400 {lab=clkb}
C {lab_pin.sym} 2300 1400 0 0 {name=l292 sig_type=std_logic lab=clkb}
N 2360 1430 2360 1450 {lab=VSS}
C {lab_pin.sym} 2360 1450 0 1 {name=l293 sig_type=std_logic lab=VSS}
N 2360 1400 2380 1400 {lab=VSS}
C {lab_pin.sym} 2380 1400 2 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MCR4
l='fs_rs_l'
w='fs_rs_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1570 20 1590 {lab=ob}
C {lab_pin.sym} 20 1590 0 1 {name=l295 sig_type=std_logic lab=ob}
N -20 1600 -40 1600 {lab=clkb}
C {lab_pin.sym} -40 1600 0 0 {name=l296 sig_type=std_logic lab=clkb}
N 20 1630 20 1650 {lab=VSS}
C {lab_pin.sym} 20 1650 0 1 {name=l297 sig_type=std_logic lab=VSS}
N 20 1600 40 1600 {lab=VSS}
C {lab_pin.sym} 40 1600 2 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MPOAI
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 1630 280 1650 {lab=oai}
C {lab_pin.sym} 280 1650 0 1 {name=l299 sig_type=std_logic lab=oai}
N 240 1600 220 1600 {lab=oa}
C {lab_pin.sym} 220 1600 0 0 {name=l300 sig_type=std_logic lab=oa}
N 280 1570 280 1590 {lab=VDD}
C {lab_pin.sym} 280 1590 0 1 {name=l301 sig_type=std_logic lab=VDD}
N 280 1600 300 1600 {lab=VDD}
C {lab_pin.sym} 300 1600 2 0 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MNOAI
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 1570 540 1590 {lab=oai}
C {lab_pin.sym} 540 1590 0 1 {name=l303 sig_type=std_logic lab=oai}
N 500 1600 480 1600 {lab=oa}
C {lab_pin.sym} 480 1600 0 0 {name=l304 sig_type=std_logic lab=oa}
N 540 1630 540 1650 {lab=VSS}
C {lab_pin.sym} 540 1650 0 1 {name=l305 sig_type=std_logic lab=VSS}
N 540 1600 560 1600 {lab=VSS}
C {lab_pin.sym} 560 1600 2 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MPOBI
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 1630 800 1650 {lab=obi}
C {lab_pin.sym} 800 1650 0 1 {name=l307 sig_type=std_logic lab=obi}
N 760 1600 740 1600 {lab=ob}
C {lab_pin.sym} 740 1600 0 0 {name=l308 sig_type=std_logic lab=ob}
N 800 1570 800 1590 {lab=VDD}
C {lab_pin.sym} 800 1590 0 1 {name=l309 sig_type=std_logic lab=VDD}
N 800 1600 820 1600 {lab=VDD}
C {lab_pin.sym} 820 1600 2 0 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MNOBI
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 1570 1060 1590 {lab=obi}
C {lab_pin.sym} 1060 1590 0 1 {name=l311 sig_type=std_logic lab=obi}
N 1020 1600 1000 1600 {lab=ob}
C {lab_pin.sym} 1000 1600 0 0 {name=l312 sig_type=std_logic lab=ob}
N 1060 1630 1060 1650 {lab=VSS}
C {lab_pin.sym} 1060 1650 0 1 {name=l313 sig_type=std_logic lab=VSS}
N 1060 1600 1080 1600 {lab=VSS}
C {lab_pin.sym} 1080 1600 2 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MPSRQA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 1630 1320 1650 {lab=q}
C {lab_pin.sym} 1320 1650 0 1 {name=l315 sig_type=std_logic lab=q}
N 1280 1600 1260 1600 {lab=oai}
C {lab_pin.sym} 1260 1600 0 0 {name=l316 sig_type=std_logic lab=oai}
N 1320 1570 1320 1590 {lab=VDD}
C {lab_pin.sym} 1320 1590 0 1 {name=l317 sig_type=std_logic lab=VDD}
N 1320 1600 1340 1600 {lab=VDD}
C {lab_pin.sym} 1340 1600 2 0 {name=l318 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1600 0 0 {name=MPSRQB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 1630 1580 1650 {lab=q}
C {lab_pin.sym} 1580 1650 0 1 {name=l319 sig_type=std_logic lab=q}
N 1540 1600 1520 1600 {lab=qb}
C {lab_pin.sym} 1520 1600 0 0 {name=l320 sig_type=std_logic lab=qb}
N 1580 1570 1580 1590 {lab=VDD}
C {lab_pin.sym} 1580 1590 0 1 {name=l321 sig_type=std_logic lab=VDD}
N 1580 1600 1600 1600 {lab=VDD}
C {lab_pin.sym} 1600 1600 2 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1600 0 0 {name=MNSRQA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 1570 1840 1590 {lab=q}
C {lab_pin.sym} 1840 1590 0 1 {name=l323 sig_type=std_logic lab=q}
N 1800 1600 1780 1600 {lab=oai}
C {lab_pin.sym} 1780 1600 0 0 {name=l324 sig_type=std_logic lab=oai}
N 1840 1630 1840 1650 {lab=n_srq}
C {lab_pin.sym} 1840 1650 0 1 {name=l325 sig_type=std_logic lab=n_srq}
N 1840 1600 1860 1600 {lab=VSS}
C {lab_pin.sym} 1860 1600 2 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=MNSRQB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 1570 2100 1590 {lab=n_srq}
C {lab_pin.sym} 2100 1590 0 1 {name=l327 sig_type=std_logic lab=n_srq}
N 2060 1600 2040 1600 {lab=qb}
C {lab_pin.sym} 2040 1600 0 0 {name=l328 sig_type=std_logic lab=qb}
N 2100 1630 2100 1650 {lab=VSS}
C {lab_pin.sym} 2100 1650 0 1 {name=l329 sig_type=std_logic lab=VSS}
N 2100 1600 2120 1600 {lab=VSS}
C {lab_pin.sym} 2120 1600 2 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1600 0 0 {name=MPSRBA
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 1630 2360 1650 {lab=qb}
C {lab_pin.sym} 2360 1650 0 1 {name=l331 sig_type=std_logic lab=qb}
N 2320 1600 2300 1600 {lab=obi}
C {lab_pin.sym} 2300 1600 0 0 {name=l332 sig_type=std_logic lab=obi}
N 2360 1570 2360 1590 {lab=VDD}
C {lab_pin.sym} 2360 1590 0 1 {name=l333 sig_type=std_logic lab=VDD}
N 2360 1600 2380 1600 {lab=VDD}
C {lab_pin.sym} 2380 1600 2 0 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPSRBB
l='fs_lg_l'
w='fs_lg_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1830 20 1850 {lab=qb}
C {lab_pin.sym} 20 1850 0 1 {name=l335 sig_type=std_logic lab=qb}
N -20 1800 -40 1800 {lab=q}
C {lab_pin.sym} -40 1800 0 0 {name=l336 sig_type=std_logic lab=q}
N 20 1770 20 1790 {lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l337 sig_type=std_logic lab=VDD}
N 20 1800 40 1800 {lab=VDD}
C {lab_pin.sym} 40 1800 2 0 {name=l338 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNSRBA
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 1770 280 1790 {lab=qb}
C {lab_pin.sym} 280 1790 0 1 {name=l339 sig_type=std_logic lab=qb}
N 240 1800 220 1800 {lab=obi}
C {lab_pin.sym} 220 1800 0 0 {name=l340 sig_type=std_logic lab=obi}
N 280 1830 280 1850 {lab=n_srb}
C {lab_pin.sym} 280 1850 0 1 {name=l341 sig_type=std_logic lab=n_srb}
N 280 1800 300 1800 {lab=VSS}
C {lab_pin.sym} 300 1800 2 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MNSRBB
l='fs_lg_l'
w='fs_lg_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 1770 540 1790 {lab=n_srb}
C {lab_pin.sym} 540 1790 0 1 {name=l343 sig_type=std_logic lab=n_srb}
N 500 1800 480 1800 {lab=q}
C {lab_pin.sym} 480 1800 0 0 {name=l344 sig_type=std_logic lab=q}
N 540 1830 540 1850 {lab=VSS}
C {lab_pin.sym} 540 1850 0 1 {name=l345 sig_type=std_logic lab=VSS}
N 540 1800 560 1800 {lab=VSS}
C {lab_pin.sym} 560 1800 2 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MPOUT
l='fs_lg_l'
w='fs_ob_wp'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 1830 800 1850 {lab=OUT}
C {lab_pin.sym} 800 1850 0 1 {name=l347 sig_type=std_logic lab=OUT}
N 760 1800 740 1800 {lab=qb}
C {lab_pin.sym} 740 1800 0 0 {name=l348 sig_type=std_logic lab=qb}
N 800 1770 800 1790 {lab=VDD}
C {lab_pin.sym} 800 1790 0 1 {name=l349 sig_type=std_logic lab=VDD}
N 800 1800 820 1800 {lab=VDD}
C {lab_pin.sym} 820 1800 2 0 {name=l350 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MNOUT
l='fs_lg_l'
w='fs_ob_wn'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 1770 1060 1790 {lab=OUT}
C {lab_pin.sym} 1060 1790 0 1 {name=l351 sig_type=std_logic lab=OUT}
N 1020 1800 1000 1800 {lab=qb}
C {lab_pin.sym} 1000 1800 0 0 {name=l352 sig_type=std_logic lab=qb}
N 1060 1830 1060 1850 {lab=VSS}
C {lab_pin.sym} 1060 1850 0 1 {name=l353 sig_type=std_logic lab=VSS}
N 1060 1800 1080 1800 {lab=VSS}
C {lab_pin.sym} 1080 1800 2 0 {name=l354 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 2100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 2140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 2180 0 0 {name=p3 lab=PG}
C {iopin.sym} 0 2220 0 0 {name=p4 lab=FUSE}
C {ipin.sym} 0 2260 0 0 {name=p5 lab=SEN}
C {ipin.sym} 0 2300 0 0 {name=p6 lab=STB}
C {ipin.sym} 0 2340 0 0 {name=p7 lab=TRIP1}
C {ipin.sym} 0 2380 0 0 {name=p8 lab=TRIP0}
C {opin.sym} 0 2420 0 0 {name=p9 lab=OUT}
