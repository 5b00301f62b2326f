v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} 0 -380 0 0 0.5 0.5 {}
T {late input on top, 3 um against the stronger drivers on WL_N} -160 -40 0 0 0.2 0.2 {}
T {early input at the bottom, 3 um as its partner} -160 120 0 0 0.2 0.2 {}
T {2.5 um, WL_N rises as fast as it falls, so the wordline closes before PRE_N at ss 0.9 V} -160 -250 0 0 0.2 0.2 {}
T {PB settles before WLEN, not timed} 120 -250 0 0 0.2 0.2 {}
T {5 um for 32 pass gates and the drawn row wire} 440 -250 0 0 0.2 0.2 {}
T {3 um, a fall as strong as the rise into the drawn row wire} 440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mnand_pa_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=WL_N}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mnand_pb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 300 -170 0 0 {name=l7 lab=WL_N}
C {lab_pin.sym} 300 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnand_pa_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=WL_N}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=PA}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=STACK}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mnand_pb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=STACK}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mdrive_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=WL_N}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=WL}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mdrive_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WL_N}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=PB}
C {opin.sym} -400 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
