v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf: the macro's own buffers of its 22 digital inputs (EN, SEN, STB, TRIP1/0, SEL7..0, LD7..0, CLR), on VDD.} -200 -340 0 0 0.5 0.5 {}
T {Each input X drives X_BUF through one inbuf_cell (two inverters and a keeper that holds an undriven input low).} -200 -300 0 0 0.4 0.4 {}
T {SEL buffers: m=2 (the fuse mux's 5 um of switch gate per pad); the others m=1 (loads of one to eight small logic gates).} -200 -270 0 0 0.4 0.4 {}
T {bias distributor enable (bias EN: one logic inverter)} -160 -80 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 0 0 0 {name=XEN m=1}
N -100 -30 -160 -30 {lab=VDD}
C {lab_pin.sym} -160 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 -10 -160 -10 {lab=VSS}
C {lab_pin.sym} -160 -10 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -100 10 -160 10 {lab=EN}
C {lab_pin.sym} -160 10 0 0 {name=l3 sig_type=std_logic lab=EN}
N 100 -30 160 -30 {lab=EN_BUF}
C {lab_pin.sym} 160 -30 2 0 {name=l4 sig_type=std_logic lab=EN_BUF}
T {fuse-sense SEN (source enable, one NAND input)} -160 80 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 160 0 0 {name=XSEN m=1}
N -100 130 -160 130 {lab=VDD}
C {lab_pin.sym} -160 130 0 0 {name=l5 sig_type=std_logic lab=VDD}
N -100 150 -160 150 {lab=VSS}
C {lab_pin.sym} -160 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -100 170 -160 170 {lab=SEN}
C {lab_pin.sym} -160 170 0 0 {name=l7 sig_type=std_logic lab=SEN}
N 100 130 160 130 {lab=SEN_BUF}
C {lab_pin.sym} 160 130 2 0 {name=l8 sig_type=std_logic lab=SEN_BUF}
T {fuse-sense STB (the strobe: NAND input, sample window)} -160 240 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 320 0 0 {name=XSTB m=1}
N -100 290 -160 290 {lab=VDD}
C {lab_pin.sym} -160 290 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -100 310 -160 310 {lab=VSS}
C {lab_pin.sym} -160 310 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -100 330 -160 330 {lab=STB}
C {lab_pin.sym} -160 330 0 0 {name=l11 sig_type=std_logic lab=STB}
N 100 290 160 290 {lab=STB_BUF}
C {lab_pin.sym} 160 290 2 0 {name=l12 sig_type=std_logic lab=STB_BUF}
T {fuse-sense TRIP1 (two logic gates)} -160 400 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 480 0 0 {name=XTR1 m=1}
N -100 450 -160 450 {lab=VDD}
C {lab_pin.sym} -160 450 0 0 {name=l13 sig_type=std_logic lab=VDD}
N -100 470 -160 470 {lab=VSS}
C {lab_pin.sym} -160 470 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -100 490 -160 490 {lab=TRIP1}
C {lab_pin.sym} -160 490 0 0 {name=l15 sig_type=std_logic lab=TRIP1}
N 100 450 160 450 {lab=TRIP1_BUF}
C {lab_pin.sym} 160 450 2 0 {name=l16 sig_type=std_logic lab=TRIP1_BUF}
T {fuse-sense TRIP0 (two logic gates)} -160 560 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 640 0 0 {name=XTR0 m=1}
N -100 610 -160 610 {lab=VDD}
C {lab_pin.sym} -160 610 0 0 {name=l17 sig_type=std_logic lab=VDD}
N -100 630 -160 630 {lab=VSS}
C {lab_pin.sym} -160 630 0 0 {name=l18 sig_type=std_logic lab=VSS}
N -100 650 -160 650 {lab=TRIP0}
C {lab_pin.sym} -160 650 0 0 {name=l19 sig_type=std_logic lab=TRIP0}
N 100 610 160 610 {lab=TRIP0_BUF}
C {lab_pin.sym} 160 610 2 0 {name=l20 sig_type=std_logic lab=TRIP0_BUF}
T {fuse-mux selects: force switch 4u/0.13u + sense switch 1u/0.13u per pad} -160 720 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 800 0 0 {name=XSEL[7:0] m=2}
N -100 770 -160 770 {lab=VDD}
C {lab_pin.sym} -160 770 0 0 {name=l21 sig_type=std_logic lab=VDD}
N -100 790 -160 790 {lab=VSS}
C {lab_pin.sym} -160 790 0 0 {name=l22 sig_type=std_logic lab=VSS}
N -100 810 -160 810 {lab=SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {lab_pin.sym} -160 810 0 0 {name=l23 sig_type=std_logic lab=SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
N 100 770 160 770 {lab=SEL7_BUF,SEL6_BUF,SEL5_BUF,SEL4_BUF,SEL3_BUF,SEL2_BUF,SEL1_BUF,SEL0_BUF}
C {lab_pin.sym} 160 770 2 0 {name=l24 sig_type=std_logic lab=SEL7_BUF,SEL6_BUF,SEL5_BUF,SEL4_BUF,SEL3_BUF,SEL2_BUF,SEL1_BUF,SEL0_BUF}
T {latch loads (three gates of one latch bit)} -160 880 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 960 0 0 {name=XLD[7:0] m=1}
N -100 930 -160 930 {lab=VDD}
C {lab_pin.sym} -160 930 0 0 {name=l25 sig_type=std_logic lab=VDD}
N -100 950 -160 950 {lab=VSS}
C {lab_pin.sym} -160 950 0 0 {name=l26 sig_type=std_logic lab=VSS}
N -100 970 -160 970 {lab=LD7,LD6,LD5,LD4,LD3,LD2,LD1,LD0}
C {lab_pin.sym} -160 970 0 0 {name=l27 sig_type=std_logic lab=LD7,LD6,LD5,LD4,LD3,LD2,LD1,LD0}
N 100 930 160 930 {lab=LD7_BUF,LD6_BUF,LD5_BUF,LD4_BUF,LD3_BUF,LD2_BUF,LD1_BUF,LD0_BUF}
C {lab_pin.sym} 160 930 2 0 {name=l28 sig_type=std_logic lab=LD7_BUF,LD6_BUF,LD5_BUF,LD4_BUF,LD3_BUF,LD2_BUF,LD1_BUF,LD0_BUF}
T {latch clear (eight latch bits)} -160 1040 0 0 0.3 0.3 {}
C {inbuf_cell.sym} 0 1120 0 0 {name=XCLR m=1}
N -100 1090 -160 1090 {lab=VDD}
C {lab_pin.sym} -160 1090 0 0 {name=l29 sig_type=std_logic lab=VDD}
N -100 1110 -160 1110 {lab=VSS}
C {lab_pin.sym} -160 1110 0 0 {name=l30 sig_type=std_logic lab=VSS}
N -100 1130 -160 1130 {lab=CLR}
C {lab_pin.sym} -160 1130 0 0 {name=l31 sig_type=std_logic lab=CLR}
N 100 1090 160 1090 {lab=CLR_BUF}
C {lab_pin.sym} 160 1090 2 0 {name=l32 sig_type=std_logic lab=CLR_BUF}
C {iopin.sym} -200 1480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 1520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 1560 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 1600 0 0 {name=p4 lab=SEN}
C {ipin.sym} -200 1640 0 0 {name=p5 lab=STB}
C {ipin.sym} -200 1680 0 0 {name=p6 lab=TRIP1}
C {ipin.sym} -200 1720 0 0 {name=p7 lab=TRIP0}
C {ipin.sym} -200 1760 0 0 {name=p8 lab=SEL7}
C {ipin.sym} -200 1800 0 0 {name=p9 lab=SEL6}
C {ipin.sym} -200 1840 0 0 {name=p10 lab=SEL5}
C {ipin.sym} -200 1880 0 0 {name=p11 lab=SEL4}
C {ipin.sym} -200 1920 0 0 {name=p12 lab=SEL3}
C {ipin.sym} -200 1960 0 0 {name=p13 lab=SEL2}
C {ipin.sym} -200 2000 0 0 {name=p14 lab=SEL1}
C {ipin.sym} -200 2040 0 0 {name=p15 lab=SEL0}
C {ipin.sym} -200 2080 0 0 {name=p16 lab=LD7}
C {ipin.sym} -200 2120 0 0 {name=p17 lab=LD6}
C {ipin.sym} -200 2160 0 0 {name=p18 lab=LD5}
C {ipin.sym} -200 2200 0 0 {name=p19 lab=LD4}
C {ipin.sym} -200 2240 0 0 {name=p20 lab=LD3}
C {ipin.sym} -200 2280 0 0 {name=p21 lab=LD2}
C {ipin.sym} -200 2320 0 0 {name=p22 lab=LD1}
C {ipin.sym} -200 2360 0 0 {name=p23 lab=LD0}
C {ipin.sym} -200 2400 0 0 {name=p24 lab=CLR}
C {opin.sym} -200 2440 0 0 {name=p25 lab=EN_BUF}
C {opin.sym} -200 2480 0 0 {name=p26 lab=SEN_BUF}
C {opin.sym} -200 2520 0 0 {name=p27 lab=STB_BUF}
C {opin.sym} -200 2560 0 0 {name=p28 lab=TRIP1_BUF}
C {opin.sym} -200 2600 0 0 {name=p29 lab=TRIP0_BUF}
C {opin.sym} -200 2640 0 0 {name=p30 lab=SEL7_BUF}
C {opin.sym} -200 2680 0 0 {name=p31 lab=SEL6_BUF}
C {opin.sym} -200 2720 0 0 {name=p32 lab=SEL5_BUF}
C {opin.sym} -200 2760 0 0 {name=p33 lab=SEL4_BUF}
C {opin.sym} -200 2800 0 0 {name=p34 lab=SEL3_BUF}
C {opin.sym} -200 2840 0 0 {name=p35 lab=SEL2_BUF}
C {opin.sym} -200 2880 0 0 {name=p36 lab=SEL1_BUF}
C {opin.sym} -200 2920 0 0 {name=p37 lab=SEL0_BUF}
C {opin.sym} -200 2960 0 0 {name=p38 lab=LD7_BUF}
C {opin.sym} -200 3000 0 0 {name=p39 lab=LD6_BUF}
C {opin.sym} -200 3040 0 0 {name=p40 lab=LD5_BUF}
C {opin.sym} -200 3080 0 0 {name=p41 lab=LD4_BUF}
C {opin.sym} -200 3120 0 0 {name=p42 lab=LD3_BUF}
C {opin.sym} -200 3160 0 0 {name=p43 lab=LD2_BUF}
C {opin.sym} -200 3200 0 0 {name=p44 lab=LD1_BUF}
C {opin.sym} -200 3240 0 0 {name=p45 lab=LD0_BUF}
C {opin.sym} -200 3280 0 0 {name=p46 lab=CLR_BUF}
