v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
L 4 -100 -110 -80 -110 {}
T {VDD} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {VSS} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {D} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {LD7} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {LD6} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {LD5} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {LD4} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {LD3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {LD2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {LD1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {LD0} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {CLR} -75 104 0 0 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {Q7} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {Q6} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {Q5} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {Q4} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {Q3} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {Q2} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {Q1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {Q0} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=LD7 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=LD6 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LD5 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=LD4 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=LD3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=LD2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=LD1 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=LD0 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=CLR dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=Q7 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=Q6 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=Q5 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=Q4 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=Q3 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=Q2 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=Q1 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=Q0 dir=out}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -150 0 0 0.2 0.2 {hcenter=true}
T {8-bit shadow latch} 0 10 0 0 0.2 0.2 {hcenter=true}
