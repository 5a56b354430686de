v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf_cell: input buffer of one digital input of the macro (two inverters, non-inverting), with a keeper.} 0 -330 0 0 0.5 0.5 {}
T {IN -> MP1/MN1 -> nb -> MP2/MN2 -> OUT. The input comes from a standard-cell gate (edges well under 1 ns): plain inverters, no Schmitt trigger.} 0 -290 0 0 0.4 0.4 {}
T {MNK (weak NMOS 0.15u/0.5u, gate nb) holds an undriven IN low from power-up on: IN 0 -> nb at VDD -> MNK on. A driven 1 overpowers it (~35 uA against a standard cell's ~0.24 mA at tt).} 0 -260 0 0 0.4 0.4 {}
T {Sizes: blocks/inbuf/inbuf_sizes.spice (ib_*). A buffer for a larger load is this cell with m=2 (the SEL buffers).} 0 -230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=ib_l
w=ib_p1_w
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=nb}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=nb}
N -20 0 -60 0 {lab=IN}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IN}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1
l=ib_l
w=ib_n1_w
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 130 20 110 {lab=nb}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=nb}
N 20 190 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -20 160 -60 160 {lab=IN}
C {lab_pin.sym} -60 160 0 0 {name=l7 sig_type=std_logic lab=IN}
N 20 160 60 160 {lab=VSS}
C {lab_pin.sym} 60 160 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2
l=ib_l
w=ib_p2_w
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 280 30 280 50 {lab=OUT}
C {lab_pin.sym} 280 50 0 1 {name=l10 sig_type=std_logic lab=OUT}
N 240 0 200 0 {lab=nb}
C {lab_pin.sym} 200 0 0 0 {name=l11 sig_type=std_logic lab=nb}
N 280 0 320 0 {lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MN2
l=ib_l
w=ib_n2_w
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 130 280 110 {lab=OUT}
C {lab_pin.sym} 280 110 0 1 {name=l13 sig_type=std_logic lab=OUT}
N 280 190 280 210 {lab=VSS}
C {lab_pin.sym} 280 210 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 240 160 200 160 {lab=nb}
C {lab_pin.sym} 200 160 0 0 {name=l15 sig_type=std_logic lab=nb}
N 280 160 320 160 {lab=VSS}
C {lab_pin.sym} 320 160 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MNK
l=ib_k_l
w=ib_k_w
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 130 540 110 {lab=IN}
C {lab_pin.sym} 540 110 0 1 {name=l17 sig_type=std_logic lab=IN}
N 540 190 540 210 {lab=VSS}
C {lab_pin.sym} 540 210 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 500 160 460 160 {lab=nb}
C {lab_pin.sym} 460 160 0 0 {name=l19 sig_type=std_logic lab=nb}
N 540 160 580 160 {lab=VSS}
C {lab_pin.sym} 580 160 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 480 0 0 {name=p3 lab=IN}
C {opin.sym} -200 520 0 0 {name=p4 lab=OUT}
