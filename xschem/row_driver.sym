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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PA dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=WL dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {PA} -75 -26 0 0 0.2 0.2 {}
T {PB} -75 14 0 0 0.2 0.2 {}
T {WL} 75 -6 0 1 0.2 0.2 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
T {VSS} -10 34 0 0 0.2 0.2 {}
T {@symname} -35 -8 0 0 0.25 0.25 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
