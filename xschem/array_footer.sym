v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 -100 0 -80 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VSSA dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=STBY_N dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSSA} -14 -36 0 0 0.2 0.2 {}
T {STBY_N} -75 -6 0 0 0.2 0.2 {}
T {VSS} -10 24 0 0 0.2 0.2 {}
T {@symname} -5 -8 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
