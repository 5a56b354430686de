v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bad input (flow/badinput_test.tcl): latch_bit with an output pin QN that connects to nothing inside. xschem stops with exit 10 (undriven node).} 0 -330 0 0 0.5 0.5 {}
T {LD=1: transmission gate T1 passes D to the storage node s (feedback gate T2 off).} 0 -290 0 0 0.4 0.4 {}
T {LD=0: T1 off, T2 on; loop s -> I1 -> sb -> NOR(sb, CLR) -> fb -> T2 -> s holds the bit.} 0 -260 0 0 0.4 0.4 {}
T {CLR=1 (with LD=0): NOR output fb = 0, so s = 0, Q = 0. Q = buffered s (inverter IO from sb).} 0 -230 0 0 0.4 0.4 {}
T {Sizes: NMOS 0.15u/0.13u (least off-current at min L, reverse short-channel), PMOS 0.15u/0.3u (less leakage than min L).} 0 -200 0 0 0.4 0.4 {}
T {ld inverter} -60 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_LDI
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=ldb}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=ldb}
N -20 0 -60 0 {lab=LD}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=LD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN_LDI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 130 20 110 {lab=ldb}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=ldb}
N 20 190 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -20 160 -60 160 {lab=LD}
C {lab_pin.sym} -60 160 0 0 {name=l7 sig_type=std_logic lab=LD}
N 20 160 60 160 {lab=VSS}
C {lab_pin.sym} 60 160 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {T1 write gate} 200 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP_T1
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -30 280 -50 {lab=D}
C {lab_pin.sym} 280 -50 0 1 {name=l9 sig_type=std_logic lab=D}
N 280 30 280 50 {lab=s}
C {lab_pin.sym} 280 50 0 1 {name=l10 sig_type=std_logic lab=s}
N 240 0 200 0 {lab=ldb}
C {lab_pin.sym} 200 0 0 0 {name=l11 sig_type=std_logic lab=ldb}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MN_T1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 130 280 110 {lab=s}
C {lab_pin.sym} 280 110 0 1 {name=l13 sig_type=std_logic lab=s}
N 280 190 280 210 {lab=D}
C {lab_pin.sym} 280 210 0 1 {name=l14 sig_type=std_logic lab=D}
N 240 160 200 160 {lab=LD}
C {lab_pin.sym} 200 160 0 0 {name=l15 sig_type=std_logic lab=LD}
N 280 160 320 160 {lab=VSS}
C {lab_pin.sym} 320 160 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {I1} 460 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP_I1
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -30 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 540 30 540 50 {lab=sb}
C {lab_pin.sym} 540 50 0 1 {name=l18 sig_type=std_logic lab=sb}
N 500 0 460 0 {lab=s}
C {lab_pin.sym} 460 0 0 0 {name=l19 sig_type=std_logic lab=s}
N 540 0 580 0 {lab=VDD}
C {lab_pin.sym} 580 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MN_I1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 130 540 110 {lab=sb}
C {lab_pin.sym} 540 110 0 1 {name=l21 sig_type=std_logic lab=sb}
N 540 190 540 210 {lab=VSS}
C {lab_pin.sym} 540 210 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 500 160 460 160 {lab=s}
C {lab_pin.sym} 460 160 0 0 {name=l23 sig_type=std_logic lab=s}
N 540 160 580 160 {lab=VSS}
C {lab_pin.sym} 580 160 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {NOR(sb,CLR)} 720 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP_NA
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 -30 800 -50 {lab=VDD}
C {lab_pin.sym} 800 -50 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 800 30 800 50 {lab=n1}
C {lab_pin.sym} 800 50 0 1 {name=l26 sig_type=std_logic lab=n1}
N 760 0 720 0 {lab=CLR}
C {lab_pin.sym} 720 0 0 0 {name=l27 sig_type=std_logic lab=CLR}
N 800 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MP_NB
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 130 800 110 {lab=n1}
C {lab_pin.sym} 800 110 0 1 {name=l29 sig_type=std_logic lab=n1}
N 800 190 800 210 {lab=fb}
C {lab_pin.sym} 800 210 0 1 {name=l30 sig_type=std_logic lab=fb}
N 760 160 720 160 {lab=sb}
C {lab_pin.sym} 720 160 0 0 {name=l31 sig_type=std_logic lab=sb}
N 800 160 840 160 {lab=VDD}
C {lab_pin.sym} 840 160 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MN_NA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 290 800 270 {lab=fb}
C {lab_pin.sym} 800 270 0 1 {name=l33 sig_type=std_logic lab=fb}
N 800 350 800 370 {lab=VSS}
C {lab_pin.sym} 800 370 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 760 320 720 320 {lab=sb}
C {lab_pin.sym} 720 320 0 0 {name=l35 sig_type=std_logic lab=sb}
N 800 320 840 320 {lab=VSS}
C {lab_pin.sym} 840 320 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MN_NB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 450 800 430 {lab=fb}
C {lab_pin.sym} 800 430 0 1 {name=l37 sig_type=std_logic lab=fb}
N 800 510 800 530 {lab=VSS}
C {lab_pin.sym} 800 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 760 480 720 480 {lab=CLR}
C {lab_pin.sym} 720 480 0 0 {name=l39 sig_type=std_logic lab=CLR}
N 800 480 840 480 {lab=VSS}
C {lab_pin.sym} 840 480 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {T2 feedback gate} 980 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP_T2
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 -30 1060 -50 {lab=fb}
C {lab_pin.sym} 1060 -50 0 1 {name=l41 sig_type=std_logic lab=fb}
N 1060 30 1060 50 {lab=s}
C {lab_pin.sym} 1060 50 0 1 {name=l42 sig_type=std_logic lab=s}
N 1020 0 980 0 {lab=LD}
C {lab_pin.sym} 980 0 0 0 {name=l43 sig_type=std_logic lab=LD}
N 1060 0 1100 0 {lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MN_T2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 130 1060 110 {lab=s}
C {lab_pin.sym} 1060 110 0 1 {name=l45 sig_type=std_logic lab=s}
N 1060 190 1060 210 {lab=fb}
C {lab_pin.sym} 1060 210 0 1 {name=l46 sig_type=std_logic lab=fb}
N 1020 160 980 160 {lab=ldb}
C {lab_pin.sym} 980 160 0 0 {name=l47 sig_type=std_logic lab=ldb}
N 1060 160 1100 160 {lab=VSS}
C {lab_pin.sym} 1100 160 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {IO output inverter} 1240 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP_O
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1320 30 1320 50 {lab=Q}
C {lab_pin.sym} 1320 50 0 1 {name=l50 sig_type=std_logic lab=Q}
N 1280 0 1240 0 {lab=sb}
C {lab_pin.sym} 1240 0 0 0 {name=l51 sig_type=std_logic lab=sb}
N 1320 0 1360 0 {lab=VDD}
C {lab_pin.sym} 1360 0 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MN_O
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 130 1320 110 {lab=Q}
C {lab_pin.sym} 1320 110 0 1 {name=l53 sig_type=std_logic lab=Q}
N 1320 190 1320 210 {lab=VSS}
C {lab_pin.sym} 1320 210 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1280 160 1240 160 {lab=sb}
C {lab_pin.sym} 1240 160 0 0 {name=l55 sig_type=std_logic lab=sb}
N 1320 160 1360 160 {lab=VSS}
C {lab_pin.sym} 1360 160 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 840 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 880 0 0 {name=p3 lab=D}
C {ipin.sym} 0 920 0 0 {name=p4 lab=LD}
C {ipin.sym} 0 960 0 0 {name=p5 lab=CLR}
C {opin.sym} 0 1000 0 0 {name=p6 lab=Q}
C {opin.sym} 0 1040 0 0 {name=p7 lab=QN}
