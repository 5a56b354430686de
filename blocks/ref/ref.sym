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
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PBIAS dir=out}
T {VDD} -75 -46 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {VREF} 75 -26 0 1 0.2 0.2 {}
T {PBIAS} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {all-MOS reference} 0 10 0 0 0.2 0.2 {hcenter=true}
