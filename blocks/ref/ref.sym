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
L 4 -80 160 80 160 {}
L 4 -80 -60 -80 160 {}
L 4 80 -60 80 160 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PBIAS dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM4 dir=in}
T {VDD} -75 -46 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {VREF} 75 -26 0 1 0.2 0.2 {}
T {PBIAS} 75 14 0 1 0.2 0.2 {}
T {TRIM0} -75 54 0 0 0.2 0.2 {}
T {TRIM1} -75 74 0 0 0.2 0.2 {}
T {TRIM2} -75 94 0 0 0.2 0.2 {}
T {TRIM3} -75 114 0 0 0.2 0.2 {}
T {TRIM4} -75 134 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {all-MOS reference} 0 10 0 0 0.2 0.2 {hcenter=true}
