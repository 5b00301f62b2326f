v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column footer} 0 -380 0 0 0.5 0.5 {}
T {3 um keeps the read drop under 20 mV} -160 -250 0 0 0.2 0.2 {}
T {two minimum diodes in series hold VSSA near 0.33 V at ff 85 C 1.32 V, where one alone stops at 0.17 V and the cells leak 0.82 nA a bit against 0.63} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=Mfoot l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=VSSA}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=STBY_N}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=Mdiode l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l5 lab=VSSA}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=VSSA}
C {lab_pin.sym} 320 -130 0 0 {name=l7 lab=DIODE_MID}
C {lab_pin.sym} 320 -160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=Mdiode_low l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=DIODE_MID}
C {lab_pin.sym} 280 -40 0 0 {name=l10 lab=DIODE_MID}
C {lab_pin.sym} 320 -10 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -40 0 0 {name=l12 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=STBY_N}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
