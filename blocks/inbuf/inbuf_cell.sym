v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
T {VDD} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {VSS} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {IN} -75 4 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {OUT} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=IN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out}
T {@symname} 0 14 0 0 0.3 0.3 {hcenter=true}
T {@name m=@m} 0 -70 0 0 0.2 0.2 {hcenter=true}
