v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell} -600 -420 0 0 0.5 0.5 {}
T {sources on the column's virtual ground VSSA, bodies on the substrate} -200 340 0 0 0.2 0.2 {}
T {0.18 um long, leaks a third of 0.13 um at ff 85 C} -600 -110 0 0 0.2 0.2 {}
T {0.18 um long, leaks a third of 0.13 um at ff 85 C} 330 -110 0 0 0.2 0.2 {}
T {cell ratio 3.3 against the pass gate for read SNM} -600 70 0 0 0.2 0.2 {}
T {cell ratio 3.3 against the pass gate for read SNM} 330 70 0 0 0.2 0.2 {}
T {long and narrow, the assist carries the write} -600 -10 0 0 0.2 0.2 {}
T {long and narrow, the assist carries the write} 330 -10 0 0 0.2 0.2 {}
N -150 -200 150 -200 {lab=VDD}
N 0 -200 0 -240 {lab=VDD}
N -100 -200 -100 -130 {lab=VDD}
N 100 -200 100 -130 {lab=VDD}
N -100 -100 -150 -100 {lab=VDD}
N -150 -100 -150 -200 {lab=VDD}
N 100 -100 150 -100 {lab=VDD}
N 150 -100 150 -200 {lab=VDD}
N -100 -70 -100 30 {lab=Q}
N -100 -20 20 -20 {lab=Q}
N -220 -20 -100 -20 {lab=Q}
N -200 -20 -200 100 {lab=Q}
N 20 -100 20 60 {lab=Q}
N 20 -100 60 -100 {lab=Q}
N 20 60 60 60 {lab=Q}
N 100 -70 100 30 {lab=QB}
N 100 0 -20 0 {lab=QB}
N 100 -20 220 -20 {lab=QB}
N 200 -20 200 100 {lab=QB}
N -20 -100 -20 60 {lab=QB}
N -60 -100 -20 -100 {lab=QB}
N -60 60 -20 60 {lab=QB}
N -100 160 100 160 {lab=VSSA}
N 0 160 0 200 {lab=VSSA}
N -100 90 -100 160 {lab=VSSA}
N 100 90 100 160 {lab=VSSA}
N -100 60 -150 60 {lab=VSS}
N 100 60 150 60 {lab=VSS}
N -280 -300 -280 -20 {lab=BL}
N 280 -300 280 -20 {lab=BLB}
N -250 -20 -250 -60 {lab=VSS}
N 250 -20 250 -60 {lab=VSS}
N -350 320 250 320 {lab=WL}
N -250 20 -250 320 {lab=WL}
N 250 20 250 320 {lab=WL}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -100 0 1 {name=Mpu_q l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 60 0 1 {name=Mpd_q l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=Mpu_qb l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=Mpd_qb l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 3 0 {name=Mpg_q l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 1 1 {name=Mpg_qb l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -150 60 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 150 60 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -250 -60 0 0 {name=l3 lab=VSS}
C {iopin.sym} -280 -300 3 0 {name=p1 lab=BL}
C {iopin.sym} 280 -300 3 0 {name=p2 lab=BLB}
C {ipin.sym} -350 320 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 100 1 0 {name=p4 lab=Q}
C {iopin.sym} 200 100 1 0 {name=p5 lab=QB}
C {iopin.sym} 0 -240 3 0 {name=p6 lab=VDD}
C {iopin.sym} 0 200 1 0 {name=p7 lab=VSSA}
C {iopin.sym} 250 -60 3 0 {name=p8 lab=VSS}
