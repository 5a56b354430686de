v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistorless all-MOS voltage reference after Zhang et al., \"A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors\" (Section II, Fig. 1), sg13_lv devices.} 0 -260 0 0 0.5 0.5 {}
T {Instance names follow the paper; series stacks carry a letter (MN1A/MN1B, MR1A..D); MP2T0..T4 with MSW0..4 trim MP2.} 0 -230 0 0 0.4 0.4 {}
T {Sizes: parameters from ref_sizes.spice, written by hand/ref_hand.py (eqs. 3, 5, 11, 12).} 0 -200 0 0 0.4 0.4 {}
T {PMOS diodes MP1..MP3 sit in their own n-wells, body to source: no body effect in eq. (3).} 0 -170 0 0 0.4 0.4 {}
T {Start-up: MS4 copies the mirror current into the diode MS5; MS3 (gate k) compares it with the weak pull-up MS1A/B on s; while the copy is below it, s is high and MS2 (source follower, VDD to d) lifts the loop node d. MS6..MS8 (a PMOS and two NMOS diodes) clamp s about one V_GS above the operating d, so d is not lifted far past it; MS9 (follower, VDD to VREF) lifts Vref with it, so that MR1 conducts from the start. MS10/MS11 invert s; MS12A/B, a weak PMOS current into d, finish the kick where the follower MS2 runs out of V_GS (1.08 V, cold).} 1700 -160 0 0 0.3 0.3 {}
T {CC (cmim) from d to VSS: d is the dominant pole of the loop; its bottom plate no longer on PBIAS, which follows VDD.} -300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP5
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=PBIAS}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=PBIAS}
N -20 0 -60 0 {lab=PBIAS}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP6
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 30 280 50 {lab=d}
C {lab_pin.sym} 280 50 0 1 {name=l5 sig_type=std_logic lab=d}
N 240 0 200 0 {lab=PBIAS}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP7
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 30 540 50 {lab=c}
C {lab_pin.sym} 540 50 0 1 {name=l9 sig_type=std_logic lab=c}
N 500 0 460 0 {lab=PBIAS}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
N 540 -30 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 540 0 580 0 {lab=VDD}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP8
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 30 800 50 {lab=f}
C {lab_pin.sym} 800 50 0 1 {name=l13 sig_type=std_logic lab=f}
N 760 0 720 0 {lab=PBIAS}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
N 800 -30 800 -50 {lab=VDD}
C {lab_pin.sym} 800 -50 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 800 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP9
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 30 1060 50 {lab=w}
C {lab_pin.sym} 1060 50 0 1 {name=l17 sig_type=std_logic lab=w}
N 1020 0 980 0 {lab=PBIAS}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
N 1060 -30 1060 -50 {lab=VDD}
C {lab_pin.sym} 1060 -50 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1060 0 1100 0 {lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP10
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 30 1320 50 {lab=VREF}
C {lab_pin.sym} 1320 50 0 1 {name=l21 sig_type=std_logic lab=VREF}
N 1280 0 1240 0 {lab=PBIAS}
C {lab_pin.sym} 1240 0 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1320 0 1360 0 {lab=VDD}
C {lab_pin.sym} 1360 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN8A
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=PBIAS}
C {lab_pin.sym} 20 150 0 1 {name=l25 sig_type=std_logic lab=PBIAS}
N -20 200 -60 200 {lab=d}
C {lab_pin.sym} -60 200 0 0 {name=l26 sig_type=std_logic lab=d}
N 20 230 20 250 {lab=n8}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=n8}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN1A
l='mn_loop_l'
w='mn_loop_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 170 280 150 {lab=d}
C {lab_pin.sym} 280 150 0 1 {name=l29 sig_type=std_logic lab=d}
N 240 200 200 200 {lab=c}
C {lab_pin.sym} 200 200 0 0 {name=l30 sig_type=std_logic lab=c}
N 280 230 280 250 {lab=n1}
C {lab_pin.sym} 280 250 0 1 {name=l31 sig_type=std_logic lab=n1}
N 280 200 320 200 {lab=VSS}
C {lab_pin.sym} 320 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN2A
l='mn_loop_l'
w='mn_loop_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 170 540 150 {lab=c}
C {lab_pin.sym} 540 150 0 1 {name=l33 sig_type=std_logic lab=c}
N 500 200 460 200 {lab=c}
C {lab_pin.sym} 460 200 0 0 {name=l34 sig_type=std_logic lab=c}
N 540 230 540 250 {lab=n2}
C {lab_pin.sym} 540 250 0 1 {name=l35 sig_type=std_logic lab=n2}
N 540 200 580 200 {lab=VSS}
C {lab_pin.sym} 580 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN8B
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 350 {lab=n8}
C {lab_pin.sym} 20 350 0 1 {name=l37 sig_type=std_logic lab=n8}
N -20 400 -60 400 {lab=d}
C {lab_pin.sym} -60 400 0 0 {name=l38 sig_type=std_logic lab=d}
N 20 430 20 450 {lab=n8b}
C {lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=n8b}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN8C
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 770 20 750 {lab=n8b}
C {lab_pin.sym} 20 750 0 1 {name=l41 sig_type=std_logic lab=n8b}
N -20 800 -60 800 {lab=d}
C {lab_pin.sym} -60 800 0 0 {name=l42 sig_type=std_logic lab=d}
N 20 830 20 850 {lab=n8c}
C {lab_pin.sym} 20 850 0 1 {name=l43 sig_type=std_logic lab=n8c}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN8D
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 970 20 950 {lab=n8c}
C {lab_pin.sym} 20 950 0 1 {name=l45 sig_type=std_logic lab=n8c}
N -20 1000 -60 1000 {lab=d}
C {lab_pin.sym} -60 1000 0 0 {name=l46 sig_type=std_logic lab=d}
N 20 1030 20 1050 {lab=g}
C {lab_pin.sym} 20 1050 0 1 {name=l47 sig_type=std_logic lab=g}
N 20 1000 60 1000 {lab=VSS}
C {lab_pin.sym} 60 1000 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1B
l='mn_loop_l'
w='mn_loop_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 370 280 350 {lab=n1}
C {lab_pin.sym} 280 350 0 1 {name=l49 sig_type=std_logic lab=n1}
N 240 400 200 400 {lab=c}
C {lab_pin.sym} 200 400 0 0 {name=l50 sig_type=std_logic lab=c}
N 280 430 280 450 {lab=b}
C {lab_pin.sym} 280 450 0 1 {name=l51 sig_type=std_logic lab=b}
N 280 400 320 400 {lab=VSS}
C {lab_pin.sym} 320 400 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN2B
l='mn_loop_l'
w='mn_loop_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 370 540 350 {lab=n2}
C {lab_pin.sym} 540 350 0 1 {name=l53 sig_type=std_logic lab=n2}
N 500 400 460 400 {lab=c}
C {lab_pin.sym} 460 400 0 0 {name=l54 sig_type=std_logic lab=c}
N 540 430 540 450 {lab=a}
C {lab_pin.sym} 540 450 0 1 {name=l55 sig_type=std_logic lab=a}
N 540 400 580 400 {lab=VSS}
C {lab_pin.sym} 580 400 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3
l='mp_dio_l'
w='mp3_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 630 20 650 {lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l57 sig_type=std_logic lab=VSS}
N -20 600 -60 600 {lab=VSS}
C {lab_pin.sym} -60 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 20 570 20 550 {lab=g}
C {lab_pin.sym} 20 550 0 1 {name=l59 sig_type=std_logic lab=g}
N 20 600 60 600 {lab=g}
C {lab_pin.sym} 60 600 2 0 {name=l60 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MP1
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 630 280 650 {lab=VSS}
C {lab_pin.sym} 280 650 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 240 600 200 600 {lab=VSS}
C {lab_pin.sym} 200 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 280 570 280 550 {lab=b}
C {lab_pin.sym} 280 550 0 1 {name=l63 sig_type=std_logic lab=b}
N 280 600 320 600 {lab=b}
C {lab_pin.sym} 320 600 2 0 {name=l64 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP2
l='mp_dio_l'
w='mp_dio_w'
ng=1
m='mp2_m'
model=sg13_lv_pmos
spiceprefix=X
}
N 540 630 540 650 {lab=x}
C {lab_pin.sym} 540 650 0 1 {name=l65 sig_type=std_logic lab=x}
N 500 600 460 600 {lab=x}
C {lab_pin.sym} 460 600 0 0 {name=l66 sig_type=std_logic lab=x}
N 540 570 540 550 {lab=a}
C {lab_pin.sym} 540 550 0 1 {name=l67 sig_type=std_logic lab=a}
N 540 600 580 600 {lab=a}
C {lab_pin.sym} 580 600 2 0 {name=l68 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MR1A
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 770 540 750 {lab=x}
C {lab_pin.sym} 540 750 0 1 {name=l69 sig_type=std_logic lab=x}
N 500 800 460 800 {lab=VREF}
C {lab_pin.sym} 460 800 0 0 {name=l70 sig_type=std_logic lab=VREF}
N 540 830 540 850 {lab=r1}
C {lab_pin.sym} 540 850 0 1 {name=l71 sig_type=std_logic lab=r1}
N 540 800 580 800 {lab=VSS}
C {lab_pin.sym} 580 800 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MR1B
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 970 540 950 {lab=r1}
C {lab_pin.sym} 540 950 0 1 {name=l73 sig_type=std_logic lab=r1}
N 500 1000 460 1000 {lab=VREF}
C {lab_pin.sym} 460 1000 0 0 {name=l74 sig_type=std_logic lab=VREF}
N 540 1030 540 1050 {lab=r2}
C {lab_pin.sym} 540 1050 0 1 {name=l75 sig_type=std_logic lab=r2}
N 540 1000 580 1000 {lab=VSS}
C {lab_pin.sym} 580 1000 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MR1C
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 1170 540 1150 {lab=r2}
C {lab_pin.sym} 540 1150 0 1 {name=l77 sig_type=std_logic lab=r2}
N 500 1200 460 1200 {lab=VREF}
C {lab_pin.sym} 460 1200 0 0 {name=l78 sig_type=std_logic lab=VREF}
N 540 1230 540 1250 {lab=r3}
C {lab_pin.sym} 540 1250 0 1 {name=l79 sig_type=std_logic lab=r3}
N 540 1200 580 1200 {lab=VSS}
C {lab_pin.sym} 580 1200 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MR1D
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 1370 540 1350 {lab=r3}
C {lab_pin.sym} 540 1350 0 1 {name=l81 sig_type=std_logic lab=r3}
N 500 1400 460 1400 {lab=VREF}
C {lab_pin.sym} 460 1400 0 0 {name=l82 sig_type=std_logic lab=VREF}
N 540 1430 540 1450 {lab=VSS}
C {lab_pin.sym} 540 1450 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 540 1400 580 1400 {lab=VSS}
C {lab_pin.sym} 580 1400 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN3
l='mn_out_l'
w='mn3_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 170 800 150 {lab=f}
C {lab_pin.sym} 800 150 0 1 {name=l85 sig_type=std_logic lab=f}
N 760 200 720 200 {lab=f}
C {lab_pin.sym} 720 200 0 0 {name=l86 sig_type=std_logic lab=f}
N 800 230 800 250 {lab=h}
C {lab_pin.sym} 800 250 0 1 {name=l87 sig_type=std_logic lab=h}
N 800 200 840 200 {lab=VSS}
C {lab_pin.sym} 840 200 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN6
l='mn_out_l'
w='mn6_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 170 1060 150 {lab=w}
C {lab_pin.sym} 1060 150 0 1 {name=l89 sig_type=std_logic lab=w}
N 1020 200 980 200 {lab=w}
C {lab_pin.sym} 980 200 0 0 {name=l90 sig_type=std_logic lab=w}
N 1060 230 1060 250 {lab=i}
C {lab_pin.sym} 1060 250 0 1 {name=l91 sig_type=std_logic lab=i}
N 1060 200 1100 200 {lab=VSS}
C {lab_pin.sym} 1100 200 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN7
l='mn_out_l'
w='mn7_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 170 1320 150 {lab=VREF}
C {lab_pin.sym} 1320 150 0 1 {name=l93 sig_type=std_logic lab=VREF}
N 1280 200 1240 200 {lab=VREF}
C {lab_pin.sym} 1240 200 0 0 {name=l94 sig_type=std_logic lab=VREF}
N 1320 230 1320 250 {lab=i}
C {lab_pin.sym} 1320 250 0 1 {name=l95 sig_type=std_logic lab=i}
N 1320 200 1360 200 {lab=VSS}
C {lab_pin.sym} 1360 200 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MN4
l='mn_out_l'
w='mn7_w'
ng=1
m='mn4_m'
model=sg13_lv_nmos
spiceprefix=X
}
N 800 570 800 550 {lab=h}
C {lab_pin.sym} 800 550 0 1 {name=l97 sig_type=std_logic lab=h}
N 760 600 720 600 {lab=f}
C {lab_pin.sym} 720 600 0 0 {name=l98 sig_type=std_logic lab=f}
N 800 630 800 650 {lab=VSS}
C {lab_pin.sym} 800 650 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 800 600 840 600 {lab=VSS}
C {lab_pin.sym} 840 600 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN5
l='mn_out_l'
w='mn7_w'
ng=1
m='mn5_m'
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 370 1060 350 {lab=i}
C {lab_pin.sym} 1060 350 0 1 {name=l101 sig_type=std_logic lab=i}
N 1020 400 980 400 {lab=w}
C {lab_pin.sym} 980 400 0 0 {name=l102 sig_type=std_logic lab=w}
N 1060 430 1060 450 {lab=h}
C {lab_pin.sym} 1060 450 0 1 {name=l103 sig_type=std_logic lab=h}
N 1060 400 1100 400 {lab=VSS}
C {lab_pin.sym} 1100 400 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MS1A
l='ms1_l'
w='ms1_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 30 1840 50 {lab=sa}
C {lab_pin.sym} 1840 50 0 1 {name=l105 sig_type=std_logic lab=sa}
N 1800 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 1840 -30 1840 -50 {lab=VDD}
C {lab_pin.sym} 1840 -50 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 1840 0 1880 0 {lab=VDD}
C {lab_pin.sym} 1880 0 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MS1B
l='ms1_l'
w='ms1_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 230 1840 250 {lab=s}
C {lab_pin.sym} 1840 250 0 1 {name=l109 sig_type=std_logic lab=s}
N 1800 200 1760 200 {lab=VSS}
C {lab_pin.sym} 1760 200 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 1840 170 1840 150 {lab=sa}
C {lab_pin.sym} 1840 150 0 1 {name=l111 sig_type=std_logic lab=sa}
N 1840 200 1880 200 {lab=VDD}
C {lab_pin.sym} 1880 200 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MS2
l='ms2_l'
w='ms2_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 370 1840 350 {lab=VDD}
C {lab_pin.sym} 1840 350 0 1 {name=l113 sig_type=std_logic lab=VDD}
N 1800 400 1760 400 {lab=s}
C {lab_pin.sym} 1760 400 0 0 {name=l114 sig_type=std_logic lab=s}
N 1840 430 1840 450 {lab=d}
C {lab_pin.sym} 1840 450 0 1 {name=l115 sig_type=std_logic lab=d}
N 1840 400 1880 400 {lab=VSS}
C {lab_pin.sym} 1880 400 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=MS4
l='ms4_l'
w='ms4_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 570 1840 550 {lab=VDD}
C {lab_pin.sym} 1840 550 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 1800 600 1760 600 {lab=PBIAS}
C {lab_pin.sym} 1760 600 0 0 {name=l118 sig_type=std_logic lab=PBIAS}
N 1840 630 1840 650 {lab=k}
C {lab_pin.sym} 1840 650 0 1 {name=l119 sig_type=std_logic lab=k}
N 1840 600 1880 600 {lab=VDD}
C {lab_pin.sym} 1880 600 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MS5
l='ms5_l'
w='ms5_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 770 1840 750 {lab=k}
C {lab_pin.sym} 1840 750 0 1 {name=l121 sig_type=std_logic lab=k}
N 1800 800 1760 800 {lab=k}
C {lab_pin.sym} 1760 800 0 0 {name=l122 sig_type=std_logic lab=k}
N 1840 830 1840 850 {lab=VSS}
C {lab_pin.sym} 1840 850 0 1 {name=l123 sig_type=std_logic lab=VSS}
N 1840 800 1880 800 {lab=VSS}
C {lab_pin.sym} 1880 800 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MS6
l='ms6_l'
w='ms6_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2100 170 2100 150 {lab=s}
C {lab_pin.sym} 2100 150 0 1 {name=l901 sig_type=std_logic lab=s}
N 2060 200 2020 200 {lab=m1}
C {lab_pin.sym} 2020 200 0 0 {name=l902 sig_type=std_logic lab=m1}
N 2100 230 2100 250 {lab=m1}
C {lab_pin.sym} 2100 250 0 1 {name=l903 sig_type=std_logic lab=m1}
N 2100 200 2140 200 {lab=VDD}
C {lab_pin.sym} 2140 200 2 0 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MS7
l='ms7_l'
w='ms7_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 370 2100 350 {lab=m1}
C {lab_pin.sym} 2100 350 0 1 {name=l905 sig_type=std_logic lab=m1}
N 2060 400 2020 400 {lab=m1}
C {lab_pin.sym} 2020 400 0 0 {name=l906 sig_type=std_logic lab=m1}
N 2100 430 2100 450 {lab=m2}
C {lab_pin.sym} 2100 450 0 1 {name=l907 sig_type=std_logic lab=m2}
N 2100 400 2140 400 {lab=VSS}
C {lab_pin.sym} 2140 400 2 0 {name=l908 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MS8
l='ms8_l'
w='ms8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 570 2100 550 {lab=m2}
C {lab_pin.sym} 2100 550 0 1 {name=l909 sig_type=std_logic lab=m2}
N 2060 600 2020 600 {lab=m2}
C {lab_pin.sym} 2020 600 0 0 {name=l910 sig_type=std_logic lab=m2}
N 2100 630 2100 650 {lab=VSS}
C {lab_pin.sym} 2100 650 0 1 {name=l911 sig_type=std_logic lab=VSS}
N 2100 600 2140 600 {lab=VSS}
C {lab_pin.sym} 2140 600 2 0 {name=l912 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MS9
l='ms9_l'
w='ms9_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 770 2100 750 {lab=VDD}
C {lab_pin.sym} 2100 750 0 1 {name=l913 sig_type=std_logic lab=VDD}
N 2060 800 2020 800 {lab=s}
C {lab_pin.sym} 2020 800 0 0 {name=l914 sig_type=std_logic lab=s}
N 2100 830 2100 850 {lab=VREF}
C {lab_pin.sym} 2100 850 0 1 {name=l915 sig_type=std_logic lab=VREF}
N 2100 800 2140 800 {lab=VSS}
C {lab_pin.sym} 2140 800 2 0 {name=l916 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MS10
l='ms10_l'
w='ms10_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 170 2360 150 {lab=sb}
C {lab_pin.sym} 2360 150 0 1 {name=l921 sig_type=std_logic lab=sb}
N 2320 200 2280 200 {lab=s}
C {lab_pin.sym} 2280 200 0 0 {name=l922 sig_type=std_logic lab=s}
N 2360 230 2360 250 {lab=VSS}
C {lab_pin.sym} 2360 250 0 1 {name=l923 sig_type=std_logic lab=VSS}
N 2360 200 2400 200 {lab=VSS}
C {lab_pin.sym} 2400 200 2 0 {name=l924 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 400 0 0 {name=MS11
l='ms11_l'
w='ms11_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 370 2360 350 {lab=VDD}
C {lab_pin.sym} 2360 350 0 1 {name=l925 sig_type=std_logic lab=VDD}
N 2320 400 2280 400 {lab=VSS}
C {lab_pin.sym} 2280 400 0 0 {name=l926 sig_type=std_logic lab=VSS}
N 2360 430 2360 450 {lab=sb}
C {lab_pin.sym} 2360 450 0 1 {name=l927 sig_type=std_logic lab=sb}
N 2360 400 2400 400 {lab=VDD}
C {lab_pin.sym} 2400 400 2 0 {name=l928 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 600 0 0 {name=MS12A
l='ms12_l'
w='ms12_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 570 2360 550 {lab=VDD}
C {lab_pin.sym} 2360 550 0 1 {name=l929 sig_type=std_logic lab=VDD}
N 2320 600 2280 600 {lab=sb}
C {lab_pin.sym} 2280 600 0 0 {name=l930 sig_type=std_logic lab=sb}
N 2360 630 2360 650 {lab=kb}
C {lab_pin.sym} 2360 650 0 1 {name=l931 sig_type=std_logic lab=kb}
N 2360 600 2400 600 {lab=VDD}
C {lab_pin.sym} 2400 600 2 0 {name=l932 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=MS12B
l='ms12_l'
w='ms12_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 770 2360 750 {lab=kb}
C {lab_pin.sym} 2360 750 0 1 {name=l933 sig_type=std_logic lab=kb}
N 2320 800 2280 800 {lab=sb}
C {lab_pin.sym} 2280 800 0 0 {name=l934 sig_type=std_logic lab=sb}
N 2360 830 2360 850 {lab=d}
C {lab_pin.sym} 2360 850 0 1 {name=l935 sig_type=std_logic lab=d}
N 2360 800 2400 800 {lab=VDD}
C {lab_pin.sym} 2400 800 2 0 {name=l936 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MS3
l='ms3_l'
w='ms3_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 970 2100 950 {lab=s}
C {lab_pin.sym} 2100 950 0 1 {name=l125 sig_type=std_logic lab=s}
N 2060 1000 2020 1000 {lab=k}
C {lab_pin.sym} 2020 1000 0 0 {name=l126 sig_type=std_logic lab=k}
N 2100 1030 2100 1050 {lab=VSS}
C {lab_pin.sym} 2100 1050 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 2100 1000 2140 1000 {lab=VSS}
C {lab_pin.sym} 2140 1000 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -120 200 0 0 {name=CC
model=cap_cmim
w='cc_w'
l='cc_l'
m=1
spiceprefix=X
}
N -120 170 -120 150 {lab=d}
C {lab_pin.sym} -120 150 0 1 {name=l129 sig_type=std_logic lab=d}
N -120 230 -120 250 {lab=VSS}
C {lab_pin.sym} -120 250 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -120 500 0 0 {name=CVREF
model=cap_cmim
w='cvref_w'
l='cvref_l'
m=1
spiceprefix=X
}
N -120 470 -120 450 {lab=VREF}
C {lab_pin.sym} -120 450 0 1 {name=l1100 sig_type=std_logic lab=VREF}
N -120 530 -120 550 {lab=VSS}
C {lab_pin.sym} -120 550 0 1 {name=l1101 sig_type=std_logic lab=VSS}
T {CVREF (cmim, about 1 pF) from VREF to VSS: part of the block, so that Vref settles within REF_TSTART with nothing else on the pin (the top level hangs nothing on VREF).} -300 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MP2T0
l='mp_dio_l'
w='mp2_t0_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3620 630 3620 650 {lab=xt0}
C {lab_pin.sym} 3620 650 0 1 {name=l901 sig_type=std_logic lab=xt0}
N 3580 600 3540 600 {lab=x}
C {lab_pin.sym} 3540 600 0 0 {name=l902 sig_type=std_logic lab=x}
N 3620 570 3620 550 {lab=a}
C {lab_pin.sym} 3620 550 0 1 {name=l903 sig_type=std_logic lab=a}
N 3620 600 3660 600 {lab=a}
C {lab_pin.sym} 3660 600 2 0 {name=l904 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MSW0
l='msw_l'
w='msw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 770 3620 750 {lab=xt0}
C {lab_pin.sym} 3620 750 0 1 {name=l905 sig_type=std_logic lab=xt0}
N 3580 800 3540 800 {lab=TRIM0}
C {lab_pin.sym} 3540 800 0 0 {name=l906 sig_type=std_logic lab=TRIM0}
N 3620 830 3620 850 {lab=x}
C {lab_pin.sym} 3620 850 0 1 {name=l907 sig_type=std_logic lab=x}
N 3620 800 3660 800 {lab=VSS}
C {lab_pin.sym} 3660 800 2 0 {name=l908 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 600 0 0 {name=MP2T1
l='mp_dio_l'
w='mp2_t1_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3880 630 3880 650 {lab=xt1}
C {lab_pin.sym} 3880 650 0 1 {name=l909 sig_type=std_logic lab=xt1}
N 3840 600 3800 600 {lab=x}
C {lab_pin.sym} 3800 600 0 0 {name=l910 sig_type=std_logic lab=x}
N 3880 570 3880 550 {lab=a}
C {lab_pin.sym} 3880 550 0 1 {name=l911 sig_type=std_logic lab=a}
N 3880 600 3920 600 {lab=a}
C {lab_pin.sym} 3920 600 2 0 {name=l912 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 800 0 0 {name=MSW1
l='msw_l'
w='msw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3880 770 3880 750 {lab=xt1}
C {lab_pin.sym} 3880 750 0 1 {name=l913 sig_type=std_logic lab=xt1}
N 3840 800 3800 800 {lab=TRIM1}
C {lab_pin.sym} 3800 800 0 0 {name=l914 sig_type=std_logic lab=TRIM1}
N 3880 830 3880 850 {lab=x}
C {lab_pin.sym} 3880 850 0 1 {name=l915 sig_type=std_logic lab=x}
N 3880 800 3920 800 {lab=VSS}
C {lab_pin.sym} 3920 800 2 0 {name=l916 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 600 0 0 {name=MP2T2
l='mp_dio_l'
w='mp2_t2_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4140 630 4140 650 {lab=xt2}
C {lab_pin.sym} 4140 650 0 1 {name=l917 sig_type=std_logic lab=xt2}
N 4100 600 4060 600 {lab=x}
C {lab_pin.sym} 4060 600 0 0 {name=l918 sig_type=std_logic lab=x}
N 4140 570 4140 550 {lab=a}
C {lab_pin.sym} 4140 550 0 1 {name=l919 sig_type=std_logic lab=a}
N 4140 600 4180 600 {lab=a}
C {lab_pin.sym} 4180 600 2 0 {name=l920 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 800 0 0 {name=MSW2
l='msw_l'
w='msw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4140 770 4140 750 {lab=xt2}
C {lab_pin.sym} 4140 750 0 1 {name=l921 sig_type=std_logic lab=xt2}
N 4100 800 4060 800 {lab=TRIM2}
C {lab_pin.sym} 4060 800 0 0 {name=l922 sig_type=std_logic lab=TRIM2}
N 4140 830 4140 850 {lab=x}
C {lab_pin.sym} 4140 850 0 1 {name=l923 sig_type=std_logic lab=x}
N 4140 800 4180 800 {lab=VSS}
C {lab_pin.sym} 4180 800 2 0 {name=l924 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 600 0 0 {name=MP2T3
l='mp_dio_l'
w='mp2_t3_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4400 630 4400 650 {lab=xt3}
C {lab_pin.sym} 4400 650 0 1 {name=l925 sig_type=std_logic lab=xt3}
N 4360 600 4320 600 {lab=x}
C {lab_pin.sym} 4320 600 0 0 {name=l926 sig_type=std_logic lab=x}
N 4400 570 4400 550 {lab=a}
C {lab_pin.sym} 4400 550 0 1 {name=l927 sig_type=std_logic lab=a}
N 4400 600 4440 600 {lab=a}
C {lab_pin.sym} 4440 600 2 0 {name=l928 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 800 0 0 {name=MSW3
l='msw_l'
w='msw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4400 770 4400 750 {lab=xt3}
C {lab_pin.sym} 4400 750 0 1 {name=l929 sig_type=std_logic lab=xt3}
N 4360 800 4320 800 {lab=TRIM3}
C {lab_pin.sym} 4320 800 0 0 {name=l930 sig_type=std_logic lab=TRIM3}
N 4400 830 4400 850 {lab=x}
C {lab_pin.sym} 4400 850 0 1 {name=l931 sig_type=std_logic lab=x}
N 4400 800 4440 800 {lab=VSS}
C {lab_pin.sym} 4440 800 2 0 {name=l932 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 600 0 0 {name=MP2T4
l='mp_dio_l'
w='mp2_t4_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4660 630 4660 650 {lab=xt4}
C {lab_pin.sym} 4660 650 0 1 {name=l933 sig_type=std_logic lab=xt4}
N 4620 600 4580 600 {lab=x}
C {lab_pin.sym} 4580 600 0 0 {name=l934 sig_type=std_logic lab=x}
N 4660 570 4660 550 {lab=a}
C {lab_pin.sym} 4660 550 0 1 {name=l935 sig_type=std_logic lab=a}
N 4660 600 4700 600 {lab=a}
C {lab_pin.sym} 4700 600 2 0 {name=l936 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 800 0 0 {name=MSW4
l='msw_l'
w='msw_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4660 770 4660 750 {lab=xt4}
C {lab_pin.sym} 4660 750 0 1 {name=l937 sig_type=std_logic lab=xt4}
N 4620 800 4580 800 {lab=TRIM4}
C {lab_pin.sym} 4580 800 0 0 {name=l938 sig_type=std_logic lab=TRIM4}
N 4660 830 4660 850 {lab=x}
C {lab_pin.sym} 4660 850 0 1 {name=l939 sig_type=std_logic lab=x}
N 4660 800 4700 800 {lab=VSS}
C {lab_pin.sym} 4700 800 2 0 {name=l940 sig_type=std_logic lab=VSS}
T {Trim of K(MP2)/K(MP1) (eq. 3): MP2 is mp2_m units plus MP2T0..T4 (0.25, 0.5, 1, 2, 4 units), each joined to x by MSWk when TRIMk is high.} 3560 420 0 0 0.3 0.3 {}
T {V_DS(MR1) = delta U_T ln N follows the code, Iref and Vref with it. Nominal code in ref_sizes.spice (trim_nominal): N = 8, the untrimmed design.} 3560 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MANT0
l=0.50u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 970 3620 950 {lab=TRIM0}
C {lab_pin.sym} 3620 950 0 1 {name=l960 sig_type=std_logic lab=TRIM0}
N 3580 1000 3540 1000 {lab=VSS}
C {lab_pin.sym} 3540 1000 0 0 {name=l961 sig_type=std_logic lab=VSS}
N 3620 1030 3620 1050 {lab=VSS}
C {lab_pin.sym} 3620 1050 0 1 {name=l962 sig_type=std_logic lab=VSS}
N 3620 1000 3660 1000 {lab=VSS}
C {lab_pin.sym} 3660 1000 2 0 {name=l963 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 1000 0 0 {name=MANT1
l=0.50u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3880 970 3880 950 {lab=TRIM1}
C {lab_pin.sym} 3880 950 0 1 {name=l964 sig_type=std_logic lab=TRIM1}
N 3840 1000 3800 1000 {lab=VSS}
C {lab_pin.sym} 3800 1000 0 0 {name=l965 sig_type=std_logic lab=VSS}
N 3880 1030 3880 1050 {lab=VSS}
C {lab_pin.sym} 3880 1050 0 1 {name=l966 sig_type=std_logic lab=VSS}
N 3880 1000 3920 1000 {lab=VSS}
C {lab_pin.sym} 3920 1000 2 0 {name=l967 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 1000 0 0 {name=MANT2
l=0.50u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4140 970 4140 950 {lab=TRIM2}
C {lab_pin.sym} 4140 950 0 1 {name=l968 sig_type=std_logic lab=TRIM2}
N 4100 1000 4060 1000 {lab=VSS}
C {lab_pin.sym} 4060 1000 0 0 {name=l969 sig_type=std_logic lab=VSS}
N 4140 1030 4140 1050 {lab=VSS}
C {lab_pin.sym} 4140 1050 0 1 {name=l970 sig_type=std_logic lab=VSS}
N 4140 1000 4180 1000 {lab=VSS}
C {lab_pin.sym} 4180 1000 2 0 {name=l971 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 1000 0 0 {name=MANT3
l=0.50u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4400 970 4400 950 {lab=TRIM3}
C {lab_pin.sym} 4400 950 0 1 {name=l972 sig_type=std_logic lab=TRIM3}
N 4360 1000 4320 1000 {lab=VSS}
C {lab_pin.sym} 4320 1000 0 0 {name=l973 sig_type=std_logic lab=VSS}
N 4400 1030 4400 1050 {lab=VSS}
C {lab_pin.sym} 4400 1050 0 1 {name=l974 sig_type=std_logic lab=VSS}
N 4400 1000 4440 1000 {lab=VSS}
C {lab_pin.sym} 4440 1000 2 0 {name=l975 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1000 0 0 {name=MANT4
l=0.50u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4660 970 4660 950 {lab=TRIM4}
C {lab_pin.sym} 4660 950 0 1 {name=l976 sig_type=std_logic lab=TRIM4}
N 4620 1000 4580 1000 {lab=VSS}
C {lab_pin.sym} 4580 1000 0 0 {name=l977 sig_type=std_logic lab=VSS}
N 4660 1030 4660 1050 {lab=VSS}
C {lab_pin.sym} 4660 1050 0 1 {name=l978 sig_type=std_logic lab=VSS}
N 4660 1000 4700 1000 {lab=VSS}
C {lab_pin.sym} 4700 1000 2 0 {name=l979 sig_type=std_logic lab=VSS}
T {Antenna protection MANT0..4: TRIMk reaches only the gate of MSWk inside the block, so its pin trunk needs a diode [Ant.b, Ant.e]: the drain junction of an NMOS held off (gate, source, body on VSS). Not the kit's dantenna diode: its model stalls ngspice transients at 100 C and above.} 3560 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 600 0 0 {name=MDT4
l='mp_dio_l'
w='mp2_t4_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5020 570 5020 550 {lab=a}
C {lab_pin.sym} 5020 550 0 1 {name=l1000 sig_type=std_logic lab=a}
N 4980 600 4940 600 {lab=a}
C {lab_pin.sym} 4940 600 0 0 {name=l1001 sig_type=std_logic lab=a}
N 5020 630 5020 650 {lab=a}
C {lab_pin.sym} 5020 650 0 1 {name=l1002 sig_type=std_logic lab=a}
N 5020 600 5060 600 {lab=a}
C {lab_pin.sym} 5060 600 2 0 {name=l1003 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 600 0 0 {name=MDT0
l='mp_dio_l'
w='mp2_t0_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5280 570 5280 550 {lab=a}
C {lab_pin.sym} 5280 550 0 1 {name=l1004 sig_type=std_logic lab=a}
N 5240 600 5200 600 {lab=a}
C {lab_pin.sym} 5200 600 0 0 {name=l1005 sig_type=std_logic lab=a}
N 5280 630 5280 650 {lab=a}
C {lab_pin.sym} 5280 650 0 1 {name=l1006 sig_type=std_logic lab=a}
N 5280 600 5320 600 {lab=a}
C {lab_pin.sym} 5320 600 2 0 {name=l1007 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 600 0 0 {name=MDP2A
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5540 570 5540 550 {lab=a}
C {lab_pin.sym} 5540 550 0 1 {name=l1008 sig_type=std_logic lab=a}
N 5500 600 5460 600 {lab=a}
C {lab_pin.sym} 5460 600 0 0 {name=l1009 sig_type=std_logic lab=a}
N 5540 630 5540 650 {lab=a}
C {lab_pin.sym} 5540 650 0 1 {name=l1010 sig_type=std_logic lab=a}
N 5540 600 5580 600 {lab=a}
C {lab_pin.sym} 5580 600 2 0 {name=l1011 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 600 0 0 {name=MDP2B
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5800 570 5800 550 {lab=a}
C {lab_pin.sym} 5800 550 0 1 {name=l1012 sig_type=std_logic lab=a}
N 5760 600 5720 600 {lab=a}
C {lab_pin.sym} 5720 600 0 0 {name=l1013 sig_type=std_logic lab=a}
N 5800 630 5800 650 {lab=a}
C {lab_pin.sym} 5800 650 0 1 {name=l1014 sig_type=std_logic lab=a}
N 5800 600 5840 600 {lab=a}
C {lab_pin.sym} 5840 600 2 0 {name=l1015 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 6040 600 0 0 {name=MDP1A
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6060 570 6060 550 {lab=b}
C {lab_pin.sym} 6060 550 0 1 {name=l1016 sig_type=std_logic lab=b}
N 6020 600 5980 600 {lab=b}
C {lab_pin.sym} 5980 600 0 0 {name=l1017 sig_type=std_logic lab=b}
N 6060 630 6060 650 {lab=b}
C {lab_pin.sym} 6060 650 0 1 {name=l1018 sig_type=std_logic lab=b}
N 6060 600 6100 600 {lab=b}
C {lab_pin.sym} 6100 600 2 0 {name=l1019 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 600 0 0 {name=MDP1B
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6320 570 6320 550 {lab=b}
C {lab_pin.sym} 6320 550 0 1 {name=l1020 sig_type=std_logic lab=b}
N 6280 600 6240 600 {lab=b}
C {lab_pin.sym} 6240 600 0 0 {name=l1021 sig_type=std_logic lab=b}
N 6320 630 6320 650 {lab=b}
C {lab_pin.sym} 6320 650 0 1 {name=l1022 sig_type=std_logic lab=b}
N 6320 600 6360 600 {lab=b}
C {lab_pin.sym} 6360 600 2 0 {name=l1023 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 600 0 0 {name=MDP2C
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6580 570 6580 550 {lab=a}
C {lab_pin.sym} 6580 550 0 1 {name=l1024 sig_type=std_logic lab=a}
N 6540 600 6500 600 {lab=a}
C {lab_pin.sym} 6500 600 0 0 {name=l1025 sig_type=std_logic lab=a}
N 6580 630 6580 650 {lab=a}
C {lab_pin.sym} 6580 650 0 1 {name=l1026 sig_type=std_logic lab=a}
N 6580 600 6620 600 {lab=a}
C {lab_pin.sym} 6620 600 2 0 {name=l1027 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 6820 600 0 0 {name=MDP2D
l='mp_dio_l'
w='mp_dio_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6840 570 6840 550 {lab=a}
C {lab_pin.sym} 6840 550 0 1 {name=l1028 sig_type=std_logic lab=a}
N 6800 600 6760 600 {lab=a}
C {lab_pin.sym} 6760 600 0 0 {name=l1029 sig_type=std_logic lab=a}
N 6840 630 6840 650 {lab=a}
C {lab_pin.sym} 6840 650 0 1 {name=l1030 sig_type=std_logic lab=a}
N 6840 600 6880 600 {lab=a}
C {lab_pin.sym} 6880 600 2 0 {name=l1031 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 900 0 0 {name=MDR1A
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5020 870 5020 850 {lab=VSS}
C {lab_pin.sym} 5020 850 0 1 {name=l1032 sig_type=std_logic lab=VSS}
N 4980 900 4940 900 {lab=VSS}
C {lab_pin.sym} 4940 900 0 0 {name=l1033 sig_type=std_logic lab=VSS}
N 5020 930 5020 950 {lab=VSS}
C {lab_pin.sym} 5020 950 0 1 {name=l1034 sig_type=std_logic lab=VSS}
N 5020 900 5060 900 {lab=VSS}
C {lab_pin.sym} 5060 900 2 0 {name=l1035 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 900 0 0 {name=MDR1B
l='mr1_l'
w='mr1_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5280 870 5280 850 {lab=VSS}
C {lab_pin.sym} 5280 850 0 1 {name=l1036 sig_type=std_logic lab=VSS}
N 5240 900 5200 900 {lab=VSS}
C {lab_pin.sym} 5200 900 0 0 {name=l1037 sig_type=std_logic lab=VSS}
N 5280 930 5280 950 {lab=VSS}
C {lab_pin.sym} 5280 950 0 1 {name=l1038 sig_type=std_logic lab=VSS}
N 5280 900 5320 900 {lab=VSS}
C {lab_pin.sym} 5320 900 2 0 {name=l1039 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 900 0 0 {name=MDN3
l='mn_out_l'
w='mn3_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5540 870 5540 850 {lab=VSS}
C {lab_pin.sym} 5540 850 0 1 {name=l1040 sig_type=std_logic lab=VSS}
N 5500 900 5460 900 {lab=VSS}
C {lab_pin.sym} 5460 900 0 0 {name=l1041 sig_type=std_logic lab=VSS}
N 5540 930 5540 950 {lab=VSS}
C {lab_pin.sym} 5540 950 0 1 {name=l1042 sig_type=std_logic lab=VSS}
N 5540 900 5580 900 {lab=VSS}
C {lab_pin.sym} 5580 900 2 0 {name=l1043 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 900 0 0 {name=MDN6
l='mn_out_l'
w='mn6_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5800 870 5800 850 {lab=VSS}
C {lab_pin.sym} 5800 850 0 1 {name=l1044 sig_type=std_logic lab=VSS}
N 5760 900 5720 900 {lab=VSS}
C {lab_pin.sym} 5720 900 0 0 {name=l1045 sig_type=std_logic lab=VSS}
N 5800 930 5800 950 {lab=VSS}
C {lab_pin.sym} 5800 950 0 1 {name=l1046 sig_type=std_logic lab=VSS}
N 5800 900 5840 900 {lab=VSS}
C {lab_pin.sym} 5840 900 2 0 {name=l1047 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 900 0 0 {name=MDN8A
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6060 870 6060 850 {lab=VSS}
C {lab_pin.sym} 6060 850 0 1 {name=l1048 sig_type=std_logic lab=VSS}
N 6020 900 5980 900 {lab=VSS}
C {lab_pin.sym} 5980 900 0 0 {name=l1049 sig_type=std_logic lab=VSS}
N 6060 930 6060 950 {lab=VSS}
C {lab_pin.sym} 6060 950 0 1 {name=l1050 sig_type=std_logic lab=VSS}
N 6060 900 6100 900 {lab=VSS}
C {lab_pin.sym} 6100 900 2 0 {name=l1051 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 900 0 0 {name=MDN8B
l='mn_loop_l'
w='mn8_w'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6320 870 6320 850 {lab=VSS}
C {lab_pin.sym} 6320 850 0 1 {name=l1052 sig_type=std_logic lab=VSS}
N 6280 900 6240 900 {lab=VSS}
C {lab_pin.sym} 6240 900 0 0 {name=l1053 sig_type=std_logic lab=VSS}
N 6320 930 6320 950 {lab=VSS}
C {lab_pin.sym} 6320 950 0 1 {name=l1054 sig_type=std_logic lab=VSS}
N 6320 900 6360 900 {lab=VSS}
C {lab_pin.sym} 6360 900 2 0 {name=l1055 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 900 0 0 {name=MDP10
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6580 870 6580 850 {lab=VDD}
C {lab_pin.sym} 6580 850 0 1 {name=l1056 sig_type=std_logic lab=VDD}
N 6540 900 6500 900 {lab=VDD}
C {lab_pin.sym} 6500 900 0 0 {name=l1057 sig_type=std_logic lab=VDD}
N 6580 930 6580 950 {lab=VDD}
C {lab_pin.sym} 6580 950 0 1 {name=l1058 sig_type=std_logic lab=VDD}
N 6580 900 6620 900 {lab=VDD}
C {lab_pin.sym} 6620 900 2 0 {name=l1059 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6820 900 0 0 {name=MDP9
l='mp_mir_l'
w='mp_mir_w'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6840 870 6840 850 {lab=VDD}
C {lab_pin.sym} 6840 850 0 1 {name=l1060 sig_type=std_logic lab=VDD}
N 6800 900 6760 900 {lab=VDD}
C {lab_pin.sym} 6760 900 0 0 {name=l1061 sig_type=std_logic lab=VDD}
N 6840 930 6840 950 {lab=VDD}
C {lab_pin.sym} 6840 950 0 1 {name=l1062 sig_type=std_logic lab=VDD}
N 6840 900 6880 900 {lab=VDD}
C {lab_pin.sym} 6880 900 2 0 {name=l1063 sig_type=std_logic lab=VDD}
T {Dummies MDT0/4, MDP1A/B, MDP2A..D, MDR1A/B, MDN3, MDN6, MDN8A/B, MDP9, MDP10: the ends of the matched rows of the layout, each sized as the device beside it, gate, drain, source and body on the well's body net (a, b, VDD) or VSS. Drawn here so that LVS compares the layout with this schematic alone.} 5000 450 0 0 0.3 0.3 {}
C {iopin.sym} 0 1700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 1740 0 0 {name=p2 lab=VSS}
C {opin.sym} 0 1780 0 0 {name=p3 lab=VREF}
C {opin.sym} 0 1820 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} 0 1860 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} 0 1900 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 0 1940 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} 0 1980 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} 0 2020 0 0 {name=p9 lab=TRIM4}
