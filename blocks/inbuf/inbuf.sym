v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -250 80 -250 {}
L 4 -80 250 80 250 {}
L 4 -80 -250 -80 250 {}
L 4 80 -250 80 250 {}
L 4 -100 -230 -80 -230 {}
T {VDD} -75 -236 0 0 0.2 0.2 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=VDD dir=inout}
L 4 -100 -210 -80 -210 {}
T {VSS} -75 -216 0 0 0.2 0.2 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=VSS dir=inout}
L 4 -100 -190 -80 -190 {}
T {EN} -75 -196 0 0 0.2 0.2 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=EN dir=in}
L 4 -100 -170 -80 -170 {}
T {SEN} -75 -176 0 0 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=SEN dir=in}
L 4 -100 -150 -80 -150 {}
T {STB} -75 -156 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=STB dir=in}
L 4 -100 -130 -80 -130 {}
T {TRIP1} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=TRIP1 dir=in}
L 4 -100 -110 -80 -110 {}
T {TRIP0} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=TRIP0 dir=in}
L 4 -100 -90 -80 -90 {}
T {SEL7} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=SEL7 dir=in}
L 4 -100 -70 -80 -70 {}
T {SEL6} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=SEL6 dir=in}
L 4 -100 -50 -80 -50 {}
T {SEL5} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SEL5 dir=in}
L 4 -100 -30 -80 -30 {}
T {SEL4} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SEL4 dir=in}
L 4 -100 -10 -80 -10 {}
T {SEL3} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEL3 dir=in}
L 4 -100 10 -80 10 {}
T {SEL2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SEL2 dir=in}
L 4 -100 30 -80 30 {}
T {SEL1} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SEL1 dir=in}
L 4 -100 50 -80 50 {}
T {SEL0} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SEL0 dir=in}
L 4 -100 70 -80 70 {}
T {LD7} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=LD7 dir=in}
L 4 -100 90 -80 90 {}
T {LD6} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=LD6 dir=in}
L 4 -100 110 -80 110 {}
T {LD5} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=LD5 dir=in}
L 4 -100 130 -80 130 {}
T {LD4} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=LD4 dir=in}
L 4 -100 150 -80 150 {}
T {LD3} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=LD3 dir=in}
L 4 -100 170 -80 170 {}
T {LD2} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=LD2 dir=in}
L 4 -100 190 -80 190 {}
T {LD1} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=LD1 dir=in}
L 4 -100 210 -80 210 {}
T {LD0} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=LD0 dir=in}
L 4 -100 230 -80 230 {}
T {CLR} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=CLR dir=in}
L 4 80 -190 100 -190 {}
T {EN_BUF} 75 -196 0 1 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=EN_BUF dir=out}
L 4 80 -170 100 -170 {}
T {SEN_BUF} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=SEN_BUF dir=out}
L 4 80 -150 100 -150 {}
T {STB_BUF} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=STB_BUF dir=out}
L 4 80 -130 100 -130 {}
T {TRIP1_BUF} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=TRIP1_BUF dir=out}
L 4 80 -110 100 -110 {}
T {TRIP0_BUF} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=TRIP0_BUF dir=out}
L 4 80 -90 100 -90 {}
T {SEL7_BUF} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=SEL7_BUF dir=out}
L 4 80 -70 100 -70 {}
T {SEL6_BUF} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=SEL6_BUF dir=out}
L 4 80 -50 100 -50 {}
T {SEL5_BUF} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=SEL5_BUF dir=out}
L 4 80 -30 100 -30 {}
T {SEL4_BUF} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SEL4_BUF dir=out}
L 4 80 -10 100 -10 {}
T {SEL3_BUF} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=SEL3_BUF dir=out}
L 4 80 10 100 10 {}
T {SEL2_BUF} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=SEL2_BUF dir=out}
L 4 80 30 100 30 {}
T {SEL1_BUF} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=SEL1_BUF dir=out}
L 4 80 50 100 50 {}
T {SEL0_BUF} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=SEL0_BUF dir=out}
L 4 80 70 100 70 {}
T {LD7_BUF} 75 64 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=LD7_BUF dir=out}
L 4 80 90 100 90 {}
T {LD6_BUF} 75 84 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=LD6_BUF dir=out}
L 4 80 110 100 110 {}
T {LD5_BUF} 75 104 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=LD5_BUF dir=out}
L 4 80 130 100 130 {}
T {LD4_BUF} 75 124 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=LD4_BUF dir=out}
L 4 80 150 100 150 {}
T {LD3_BUF} 75 144 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=LD3_BUF dir=out}
L 4 80 170 100 170 {}
T {LD2_BUF} 75 164 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=LD2_BUF dir=out}
L 4 80 190 100 190 {}
T {LD1_BUF} 75 184 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=LD1_BUF dir=out}
L 4 80 210 100 210 {}
T {LD0_BUF} 75 204 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=LD0_BUF dir=out}
L 4 80 230 100 230 {}
T {CLR_BUF} 75 224 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=CLR_BUF dir=out}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -270 0 0 0.2 0.2 {hcenter=true}
