v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=A0 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=A1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A2 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=A3 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=WLEN dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=PA0 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=PA1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=PA2 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=PA3 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=PB0 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=PB1 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=PB2 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=PB3 dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {A0} -75 -76 0 0 0.2 0.2 {}
T {A1} -75 -56 0 0 0.2 0.2 {}
T {A2} -75 -36 0 0 0.2 0.2 {}
T {A3} -75 -16 0 0 0.2 0.2 {}
T {WLEN} -75 24 0 0 0.2 0.2 {}
T {PA0} 75 -76 0 1 0.2 0.2 {}
T {PA1} 75 -56 0 1 0.2 0.2 {}
T {PA2} 75 -36 0 1 0.2 0.2 {}
T {PA3} 75 -16 0 1 0.2 0.2 {}
T {PB0} 75 4 0 1 0.2 0.2 {}
T {PB1} 75 24 0 1 0.2 0.2 {}
T {PB2} 75 44 0 1 0.2 0.2 {}
T {PB3} 75 64 0 1 0.2 0.2 {}
T {VDD} -10 -86 0 0 0.2 0.2 {}
T {VSS} -10 74 0 0 0.2 0.2 {}
T {@symname} -50 46 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
