v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 97.5 -22.5 102.5 -17.5 {name=BL dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BLB dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=NSEL dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=REL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} 75 -26 0 1 0.2 0.2 {}
T {BLB} 75 14 0 1 0.2 0.2 {}
T {D} -75 -36 0 0 0.2 0.2 {}
T {NSEL} -75 -6 0 0 0.2 0.2 {}
T {REL} -75 24 0 0 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
T {@symname} -45 -40 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
