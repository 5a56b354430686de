v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: 8-bit shadow latch, eight latch_bit cells (vector instance XB[7:0]; bit i on LDi, Qi).} -200 -300 0 0 0.5 0.5 {}
T {Bit i loads D while LD[i]=1 and holds it while LD[i]=0. CLR active-high clears all bits (Q=00).} -200 -260 0 0 0.4 0.4 {}
T {CLR comes from the chip power-on-clear (high while VDD ramps); LD[7:0] one-hot from the sequencer.} -200 -230 0 0 0.4 0.4 {}
C {latch_bit.sym} 0 0 0 0 {name=XB[7:0]}
N -100 -40 -160 -40 {lab=VDD}
C {lab_pin.sym} -160 -40 0 0 {name=l57 sig_type=std_logic lab=VDD}
N -100 -20 -160 -20 {lab=VSS}
C {lab_pin.sym} -160 -20 0 0 {name=l58 sig_type=std_logic lab=VSS}
N -100 0 -160 0 {lab=D}
C {lab_pin.sym} -160 0 0 0 {name=l59 sig_type=std_logic lab=D}
N -100 20 -160 20 {lab=LD7,LD6,LD5,LD4,LD3,LD2,LD1,LD0}
C {lab_pin.sym} -160 20 0 0 {name=l60 sig_type=std_logic lab=LD7,LD6,LD5,LD4,LD3,LD2,LD1,LD0}
N -100 40 -160 40 {lab=CLR}
C {lab_pin.sym} -160 40 0 0 {name=l61 sig_type=std_logic lab=CLR}
N 100 -40 160 -40 {lab=Q7,Q6,Q5,Q4,Q3,Q2,Q1,Q0}
C {lab_pin.sym} 160 -40 2 0 {name=l62 sig_type=std_logic lab=Q7,Q6,Q5,Q4,Q3,Q2,Q1,Q0}
C {iopin.sym} -200 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 280 0 0 {name=p3 lab=D}
C {ipin.sym} -200 320 0 0 {name=p4 lab=LD7}
C {ipin.sym} -200 360 0 0 {name=p5 lab=LD6}
C {ipin.sym} -200 400 0 0 {name=p6 lab=LD5}
C {ipin.sym} -200 440 0 0 {name=p7 lab=LD4}
C {ipin.sym} -200 480 0 0 {name=p8 lab=LD3}
C {ipin.sym} -200 520 0 0 {name=p9 lab=LD2}
C {ipin.sym} -200 560 0 0 {name=p10 lab=LD1}
C {ipin.sym} -200 600 0 0 {name=p11 lab=LD0}
C {ipin.sym} -200 640 0 0 {name=p12 lab=CLR}
C {opin.sym} -200 680 0 0 {name=p13 lab=Q7}
C {opin.sym} -200 720 0 0 {name=p14 lab=Q6}
C {opin.sym} -200 760 0 0 {name=p15 lab=Q5}
C {opin.sym} -200 800 0 0 {name=p16 lab=Q4}
C {opin.sym} -200 840 0 0 {name=p17 lab=Q3}
C {opin.sym} -200 880 0 0 {name=p18 lab=Q2}
C {opin.sym} -200 920 0 0 {name=p19 lab=Q1}
C {opin.sym} -200 960 0 0 {name=p20 lab=Q0}
