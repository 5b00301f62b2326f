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
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=BL dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=BLB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=SAE dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VDDP dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {BL} -48 -56 0 0 0.2 0.2 {}
T {BLB} 30 -56 0 0 0.2 0.2 {}
T {SAE} -75 -6 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VDD} -52 44 0 0 0.2 0.2 {}
T {VDDP} -12 44 0 0 0.2 0.2 {}
T {VSS} 30 44 0 0 0.2 0.2 {}
T {@symname} -40 -28 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
