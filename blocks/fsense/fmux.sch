v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kelvin fuse mux (8:1): SEL<i> (one-hot, VDD level) connects fuse pad F<i> to FORCE (the fuse-sense current) and,} 0 -260 0 0 0.4 0.4 {}
T {through a separate switch that carries no DC current, to SENSE (the sampler). The force switch's drop is outside the} 0 -230 0 0 0.4 0.4 {}
T {measured voltage, so the trip stays R(replica) x current ratio. Sizes: fsense_sizes.spice (fm_*).} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF0
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=FORCE}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=FORCE}
N -20 0 -40 0 {lab=SEL0}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=SEL0}
N 20 30 20 50 {lab=F0}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=F0}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS0
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=SENSE}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=SENSE}
N -20 200 -40 200 {lab=SEL0}
C {lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=SEL0}
N 20 230 20 250 {lab=F0}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=F0}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MF1
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -30 280 -50 {lab=FORCE}
C {lab_pin.sym} 280 -50 0 1 {name=l9 sig_type=std_logic lab=FORCE}
N 240 0 220 0 {lab=SEL1}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=SEL1}
N 280 30 280 50 {lab=F1}
C {lab_pin.sym} 280 50 0 1 {name=l11 sig_type=std_logic lab=F1}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MS1
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 170 280 150 {lab=SENSE}
C {lab_pin.sym} 280 150 0 1 {name=l13 sig_type=std_logic lab=SENSE}
N 240 200 220 200 {lab=SEL1}
C {lab_pin.sym} 220 200 0 0 {name=l14 sig_type=std_logic lab=SEL1}
N 280 230 280 250 {lab=F1}
C {lab_pin.sym} 280 250 0 1 {name=l15 sig_type=std_logic lab=F1}
N 280 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MF2
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 -30 540 -50 {lab=FORCE}
C {lab_pin.sym} 540 -50 0 1 {name=l17 sig_type=std_logic lab=FORCE}
N 500 0 480 0 {lab=SEL2}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=SEL2}
N 540 30 540 50 {lab=F2}
C {lab_pin.sym} 540 50 0 1 {name=l19 sig_type=std_logic lab=F2}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MS2
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 170 540 150 {lab=SENSE}
C {lab_pin.sym} 540 150 0 1 {name=l21 sig_type=std_logic lab=SENSE}
N 500 200 480 200 {lab=SEL2}
C {lab_pin.sym} 480 200 0 0 {name=l22 sig_type=std_logic lab=SEL2}
N 540 230 540 250 {lab=F2}
C {lab_pin.sym} 540 250 0 1 {name=l23 sig_type=std_logic lab=F2}
N 540 200 560 200 {lab=VSS}
C {lab_pin.sym} 560 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MF3
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -30 800 -50 {lab=FORCE}
C {lab_pin.sym} 800 -50 0 1 {name=l25 sig_type=std_logic lab=FORCE}
N 760 0 740 0 {lab=SEL3}
C {lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=SEL3}
N 800 30 800 50 {lab=F3}
C {lab_pin.sym} 800 50 0 1 {name=l27 sig_type=std_logic lab=F3}
N 800 0 820 0 {lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MS3
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 170 800 150 {lab=SENSE}
C {lab_pin.sym} 800 150 0 1 {name=l29 sig_type=std_logic lab=SENSE}
N 760 200 740 200 {lab=SEL3}
C {lab_pin.sym} 740 200 0 0 {name=l30 sig_type=std_logic lab=SEL3}
N 800 230 800 250 {lab=F3}
C {lab_pin.sym} 800 250 0 1 {name=l31 sig_type=std_logic lab=F3}
N 800 200 820 200 {lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MF4
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 -30 1060 -50 {lab=FORCE}
C {lab_pin.sym} 1060 -50 0 1 {name=l33 sig_type=std_logic lab=FORCE}
N 1020 0 1000 0 {lab=SEL4}
C {lab_pin.sym} 1000 0 0 0 {name=l34 sig_type=std_logic lab=SEL4}
N 1060 30 1060 50 {lab=F4}
C {lab_pin.sym} 1060 50 0 1 {name=l35 sig_type=std_logic lab=F4}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MS4
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 170 1060 150 {lab=SENSE}
C {lab_pin.sym} 1060 150 0 1 {name=l37 sig_type=std_logic lab=SENSE}
N 1020 200 1000 200 {lab=SEL4}
C {lab_pin.sym} 1000 200 0 0 {name=l38 sig_type=std_logic lab=SEL4}
N 1060 230 1060 250 {lab=F4}
C {lab_pin.sym} 1060 250 0 1 {name=l39 sig_type=std_logic lab=F4}
N 1060 200 1080 200 {lab=VSS}
C {lab_pin.sym} 1080 200 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MF5
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 -30 1320 -50 {lab=FORCE}
C {lab_pin.sym} 1320 -50 0 1 {name=l41 sig_type=std_logic lab=FORCE}
N 1280 0 1260 0 {lab=SEL5}
C {lab_pin.sym} 1260 0 0 0 {name=l42 sig_type=std_logic lab=SEL5}
N 1320 30 1320 50 {lab=F5}
C {lab_pin.sym} 1320 50 0 1 {name=l43 sig_type=std_logic lab=F5}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MS5
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 170 1320 150 {lab=SENSE}
C {lab_pin.sym} 1320 150 0 1 {name=l45 sig_type=std_logic lab=SENSE}
N 1280 200 1260 200 {lab=SEL5}
C {lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=SEL5}
N 1320 230 1320 250 {lab=F5}
C {lab_pin.sym} 1320 250 0 1 {name=l47 sig_type=std_logic lab=F5}
N 1320 200 1340 200 {lab=VSS}
C {lab_pin.sym} 1340 200 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MF6
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -30 1580 -50 {lab=FORCE}
C {lab_pin.sym} 1580 -50 0 1 {name=l49 sig_type=std_logic lab=FORCE}
N 1540 0 1520 0 {lab=SEL6}
C {lab_pin.sym} 1520 0 0 0 {name=l50 sig_type=std_logic lab=SEL6}
N 1580 30 1580 50 {lab=F6}
C {lab_pin.sym} 1580 50 0 1 {name=l51 sig_type=std_logic lab=F6}
N 1580 0 1600 0 {lab=VSS}
C {lab_pin.sym} 1600 0 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MS6
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 170 1580 150 {lab=SENSE}
C {lab_pin.sym} 1580 150 0 1 {name=l53 sig_type=std_logic lab=SENSE}
N 1540 200 1520 200 {lab=SEL6}
C {lab_pin.sym} 1520 200 0 0 {name=l54 sig_type=std_logic lab=SEL6}
N 1580 230 1580 250 {lab=F6}
C {lab_pin.sym} 1580 250 0 1 {name=l55 sig_type=std_logic lab=F6}
N 1580 200 1600 200 {lab=VSS}
C {lab_pin.sym} 1600 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MF7
l='fm_f_l'
w='fm_f_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 -30 1840 -50 {lab=FORCE}
C {lab_pin.sym} 1840 -50 0 1 {name=l57 sig_type=std_logic lab=FORCE}
N 1800 0 1780 0 {lab=SEL7}
C {lab_pin.sym} 1780 0 0 0 {name=l58 sig_type=std_logic lab=SEL7}
N 1840 30 1840 50 {lab=F7}
C {lab_pin.sym} 1840 50 0 1 {name=l59 sig_type=std_logic lab=F7}
N 1840 0 1860 0 {lab=VSS}
C {lab_pin.sym} 1860 0 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MS7
l='fm_s_l'
w='fm_s_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 170 1840 150 {lab=SENSE}
C {lab_pin.sym} 1840 150 0 1 {name=l61 sig_type=std_logic lab=SENSE}
N 1800 200 1780 200 {lab=SEL7}
C {lab_pin.sym} 1780 200 0 0 {name=l62 sig_type=std_logic lab=SEL7}
N 1840 230 1840 250 {lab=F7}
C {lab_pin.sym} 1840 250 0 1 {name=l63 sig_type=std_logic lab=F7}
N 1840 200 1860 200 {lab=VSS}
C {lab_pin.sym} 1860 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 400 0 0 {name=p1 lab=FORCE}
C {iopin.sym} 0 440 0 0 {name=p2 lab=SENSE}
C {ipin.sym} 0 480 0 0 {name=p3 lab=SEL7}
C {ipin.sym} 0 520 0 0 {name=p4 lab=SEL6}
C {ipin.sym} 0 560 0 0 {name=p5 lab=SEL5}
C {ipin.sym} 0 600 0 0 {name=p6 lab=SEL4}
C {ipin.sym} 0 640 0 0 {name=p7 lab=SEL3}
C {ipin.sym} 0 680 0 0 {name=p8 lab=SEL2}
C {ipin.sym} 0 720 0 0 {name=p9 lab=SEL1}
C {ipin.sym} 0 760 0 0 {name=p10 lab=SEL0}
C {iopin.sym} 0 800 0 0 {name=p11 lab=F7}
C {iopin.sym} 0 840 0 0 {name=p12 lab=F6}
C {iopin.sym} 0 880 0 0 {name=p13 lab=F5}
C {iopin.sym} 0 920 0 0 {name=p14 lab=F4}
C {iopin.sym} 0 960 0 0 {name=p15 lab=F3}
C {iopin.sym} 0 1000 0 0 {name=p16 lab=F2}
C {iopin.sym} 0 1040 0 0 {name=p17 lab=F1}
C {iopin.sym} 0 1080 0 0 {name=p18 lab=F0}
C {iopin.sym} 0 1120 0 0 {name=p19 lab=VSS}
