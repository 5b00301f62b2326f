v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell} 0 -380 0 0 0.5 0.5 {}
T {sources on the column's virtual ground VSSA, bodies on the substrate} -500 -60 0 0 0.2 0.2 {}
T {0.18 um long, leaks a third of 0.13 um at ff 85 C} -200 -250 0 0 0.2 0.2 {}
T {0.18 um long, leaks a third of 0.13 um at ff 85 C} 160 -250 0 0 0.2 0.2 {}
T {cell ratio 3.3 against the pass gate for read SNM} -200 -70 0 0 0.2 0.2 {}
T {cell ratio 3.3 against the pass gate for read SNM} 160 -70 0 0 0.2 0.2 {}
T {long and narrow, the assist carries the write} -420 60 0 0 0.2 0.2 {}
T {long and narrow, the assist carries the write} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=Mpu_q l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l3 lab=QB}
C {lab_pin.sym} -80 -170 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -20 0 0 {name=Mpd_q l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -80 -20 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -120 -20 0 0 {name=l7 lab=QB}
C {lab_pin.sym} -80 10 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=Mpu_qb l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 240 -200 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 280 -170 0 0 {name=l12 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 0 0 {name=Mpd_qb l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 280 -20 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 240 -20 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 280 10 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=Mpg_q l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -280 120 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -320 120 0 0 {name=l19 lab=WL}
C {lab_pin.sym} -280 150 0 0 {name=l20 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 0 {name=Mpg_qb l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 480 120 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 440 120 0 0 {name=l23 lab=WL}
C {lab_pin.sym} 480 150 0 0 {name=l24 lab=QB}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=QB}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -500 -90 0 0 {name=p8 lab=VSS}
