v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -200 -520 0 0 0.5 0.5 {}
T {2.5 um, WL_N rises as fast as it falls, so the wordline closes before PRE_N at ss 0.9 V} -20 -420 0 0 0.2 0.2 {}
T {PB settles before WLEN, not timed} 220 -390 0 0 0.2 0.2 {}
T {5 um for 32 pass gates and the drawn row wire} 480 -360 0 0 0.2 0.2 {}
T {late input on top, 3 um against the stronger drivers on WL_N} -20 320 0 0 0.2 0.2 {}
T {early input at the bottom, 3 um as its partner} -20 350 0 0 0.2 0.2 {}
T {3 um, a fall as strong as the rise into the drawn row wire} 480 380 0 0 0.2 0.2 {}
N -40 -300 570 -300 {lab=VDD}
N -40 280 570 280 {lab=VSS}
N 20 -300 20 -230 {lab=VDD}
N 20 -200 70 -200 {lab=VDD}
N 70 -200 70 -300 {lab=VDD}
N 260 -300 260 -230 {lab=VDD}
N 260 -200 310 -200 {lab=VDD}
N 310 -200 310 -300 {lab=VDD}
N 20 -170 20 -70 {lab=WL_N}
N 260 -170 260 -120 {lab=WL_N}
N 20 -120 440 -120 {lab=WL_N}
N 20 -10 20 70 {lab=STACK}
N 20 -40 70 -40 {lab=VSS}
N 20 130 20 280 {lab=VSS}
N 20 100 -30 100 {lab=VSS}
N -30 100 -30 280 {lab=VSS}
N -200 -40 -20 -40 {lab=PA}
N -80 -40 -80 -200 {lab=PA}
N -80 -200 -20 -200 {lab=PA}
N 160 -200 160 180 {lab=PB}
N 160 -200 220 -200 {lab=PB}
N 60 100 160 100 {lab=PB}
N 440 -200 440 40 {lab=WL_N}
N 440 -200 480 -200 {lab=WL_N}
N 440 40 480 40 {lab=WL_N}
N 520 -300 520 -230 {lab=VDD}
N 520 -200 570 -200 {lab=VDD}
N 570 -200 570 -300 {lab=VDD}
N 520 -170 520 10 {lab=WL}
N 520 -80 660 -80 {lab=WL}
N 520 70 520 280 {lab=VSS}
N 520 40 570 40 {lab=VSS}
N 570 40 570 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mnand_pa_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=Mnand_pb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mnand_pa_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -40 2 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 1 {name=Mnand_pb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 20 30 0 0 {name=l2 lab=STACK}
C {lab_wire.sym} 380 -120 0 0 {name=l3 lab=WL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mdrive_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=Mdrive_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=PA}
C {ipin.sym} 160 180 3 0 {name=p2 lab=PB}
C {opin.sym} 660 -80 0 0 {name=p3 lab=WL}
C {iopin.sym} -40 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -40 280 2 0 {name=p5 lab=VSS}
