v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {LD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {CLR} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {Q} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=LD dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLR dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
