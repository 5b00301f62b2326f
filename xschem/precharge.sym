v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -40 50 -40 70 {}
L 4 40 50 40 70 {}
L 4 -100 0 -80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=BL dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=BLB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_N dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {BL} -50 34 0 0 0.2 0.2 {}
T {BLB} 28 34 0 0 0.2 0.2 {}
T {PRE_N} -75 -6 0 0 0.2 0.2 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
T {VSS} -10 20 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
