v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 110 80 110 {}
L 4 -80 -90 -80 110 {}
L 4 80 -90 80 110 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
T {VDD} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PG dir=in}
T {PG} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=FORCE dir=inout}
T {FORCE} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SENSE dir=inout}
T {SENSE} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SEN dir=in}
T {SEN} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=STB dir=in}
T {STB} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIP1 dir=in}
T {TRIP1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TRIP0 dir=in}
T {TRIP0} -75 84 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT dir=out}
T {OUT} 75 -76 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {fuse sense (Kelvin: FORCE/SENSE)} 0 10 0 0 0.2 0.2 {hcenter=true}
