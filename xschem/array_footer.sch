v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column footer} -250 -300 0 0 0.5 0.5 {}
T {3 um keeps the read drop under 20 mV} -250 -100 0 0 0.2 0.2 {}
T {two minimum diodes in series hold VSSA near 0.33 V at ff 85 C 1.32 V, where one alone stops at 0.17 V and the cells leak 0.82 nA a bit against 0.63} 360 -10 0 0 0.2 0.2 {}
N 20 -160 260 -160 {lab=VSSA}
N 20 -160 20 -30 {lab=VSSA}
N 260 -160 260 -90 {lab=VSSA}
N 180 -120 260 -120 {lab=VSSA}
N 180 -120 180 -60 {lab=VSSA}
N 180 -60 220 -60 {lab=VSSA}
N 260 -30 260 30 {lab=DIODE_MID}
N 180 0 260 0 {lab=DIODE_MID}
N 180 0 180 60 {lab=DIODE_MID}
N 180 60 220 60 {lab=DIODE_MID}
N -120 0 -20 0 {lab=STBY_N}
N 20 160 310 160 {lab=VSS}
N 20 30 20 160 {lab=VSS}
N 20 0 70 0 {lab=VSS}
N 70 0 70 160 {lab=VSS}
N 260 90 260 160 {lab=VSS}
N 260 -60 310 -60 {lab=VSS}
N 260 60 310 60 {lab=VSS}
N 310 -60 310 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mfoot l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=Mdiode l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=Mdiode_low l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 260 20 0 0 {name=l1 lab=DIODE_MID}
C {iopin.sym} 20 -160 2 0 {name=p1 lab=VSSA}
C {ipin.sym} -120 0 0 0 {name=p2 lab=STBY_N}
C {iopin.sym} 20 160 2 0 {name=p3 lab=VSS}
