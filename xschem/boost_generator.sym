v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=WLEN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=ASSIST dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE_N dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=REL dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=BIT_EN dir=out}
B 5 117.5 37.5 122.5 42.5 {name=RWL dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {WLEN} -95 -66 0 0 0.2 0.2 {}
T {WE} -95 -26 0 0 0.2 0.2 {}
T {ASSIST} -95 14 0 0 0.2 0.2 {}
T {PRE_N} -95 54 0 0 0.2 0.2 {}
T {REL} 95 -46 0 1 0.2 0.2 {}
T {BIT_EN} 95 -6 0 1 0.2 0.2 {}
T {RWL} 95 34 0 1 0.2 0.2 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
