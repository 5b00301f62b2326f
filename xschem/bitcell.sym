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
L 4 -50 -80 -50 -60 {}
L 4 50 -80 50 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 -30 60 -30 80 {}
L 4 30 60 30 80 {}
B 5 -52.5 -82.5 -47.5 -77.5 {name=BL dir=inout}
B 5 47.5 -82.5 52.5 -77.5 {name=BLB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=VSSA dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=VSS dir=inout}
T {BL} -58 -56 0 0 0.2 0.2 {}
T {BLB} 38 -56 0 0 0.2 0.2 {}
T {WL} -75 -6 0 0 0.2 0.2 {}
T {Q} 75 -26 0 1 0.2 0.2 {}
T {QB} 75 14 0 1 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSSA} -45 44 0 0 0.2 0.2 {}
T {VSS} 20 44 0 0 0.2 0.2 {}
T {@symname} -35 -20 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
