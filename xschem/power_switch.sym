v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 -100 -190 -80 -190 {}
L 4 80 -190 100 -190 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 190 100 190 {}
L 4 40 -240 40 -220 {}
L 4 -40 -240 -40 -220 {}
L 4 0 220 0 240 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=STBY dir=in}
B 5 97.5 -192.5 102.5 -187.5 {name=WL0 dir=inout}
B 5 97.5 -172.5 102.5 -167.5 {name=WL1 dir=inout}
B 5 97.5 -152.5 102.5 -147.5 {name=WL2 dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=WL3 dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=WL4 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=WL5 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=WL6 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=WL7 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=WL8 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=WL9 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=WL10 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=WL11 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=WL12 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=WL13 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=WL14 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=WL15 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=RWL dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=REL dir=inout}
B 5 97.5 187.5 102.5 192.5 {name=STBY_N dir=out}
B 5 37.5 -242.5 42.5 -237.5 {name=VDDP dir=inout}
B 5 -42.5 -242.5 -37.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
T {STBY} -75 -196 0 0 0.2 0.2 {}
T {WL0} 75 -196 0 1 0.2 0.2 {}
T {WL1} 75 -176 0 1 0.2 0.2 {}
T {WL2} 75 -156 0 1 0.2 0.2 {}
T {WL3} 75 -136 0 1 0.2 0.2 {}
T {WL4} 75 -116 0 1 0.2 0.2 {}
T {WL5} 75 -96 0 1 0.2 0.2 {}
T {WL6} 75 -76 0 1 0.2 0.2 {}
T {WL7} 75 -56 0 1 0.2 0.2 {}
T {WL8} 75 -36 0 1 0.2 0.2 {}
T {WL9} 75 -16 0 1 0.2 0.2 {}
T {WL10} 75 4 0 1 0.2 0.2 {}
T {WL11} 75 24 0 1 0.2 0.2 {}
T {WL12} 75 44 0 1 0.2 0.2 {}
T {WL13} 75 64 0 1 0.2 0.2 {}
T {WL14} 75 84 0 1 0.2 0.2 {}
T {WL15} 75 104 0 1 0.2 0.2 {}
T {RWL} 75 124 0 1 0.2 0.2 {}
T {REL} 75 144 0 1 0.2 0.2 {}
T {STBY_N} 75 184 0 1 0.2 0.2 {}
T {VDDP} 25 -216 0 0 0.2 0.2 {}
T {VDD} -55 -216 0 0 0.2 0.2 {}
T {VSS} -10 204 0 0 0.2 0.2 {}
T {@symname} -70 -8 0 0 0.25 0.25 {}
T {@name} 85 -240 0 0 0.2 0.2 {}
