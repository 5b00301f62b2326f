v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge and keeper} -300 -400 0 0 0.5 0.5 {}
T {restores a boosted line within 0.5 ns} -300 -170 0 0 0.2 0.2 {}
T {restores a boosted line within 0.5 ns} 600 -170 0 0 0.2 0.2 {}
T {equalizes the pair before a read} 300 0 0 0 0.2 0.2 {}
T {minimum, only holds the high line} -300 150 0 0 0.2 0.2 {}
T {minimum, only holds the high line} 600 150 0 0 0.2 0.2 {}
N -30 -220 20 -220 {lab=VDD}
N 20 -220 20 -180 {lab=VDD}
N 20 -150 -30 -150 {lab=VDD}
N -30 -150 -30 -220 {lab=VDD}
N 500 -220 550 -220 {lab=VDD}
N 500 -220 500 -180 {lab=VDD}
N 500 -150 550 -150 {lab=VDD}
N 550 -150 550 -220 {lab=VDD}
N 260 -260 260 -150 {lab=PRE_N}
N 60 -150 460 -150 {lab=PRE_N}
N 260 -150 260 -80 {lab=PRE_N}
N 20 -120 20 300 {lab=BL}
N 500 -120 500 300 {lab=BLB}
N 20 -40 230 -40 {lab=BL}
N 290 -40 500 -40 {lab=BLB}
N 260 -40 260 100 {lab=VDD}
N 90 100 430 100 {lab=VDD}
N 140 130 140 100 {lab=VDD}
N 380 130 380 100 {lab=VDD}
N 140 160 90 160 {lab=VDD}
N 90 160 90 100 {lab=VDD}
N 380 160 430 160 {lab=VDD}
N 430 160 430 100 {lab=VDD}
N 140 190 140 250 {lab=BL}
N 140 230 20 230 {lab=BL}
N 380 190 380 230 {lab=BLB}
N 380 230 500 230 {lab=BLB}
N 180 160 220 160 {lab=BLB}
N 220 160 220 210 {lab=BLB}
N 220 210 380 210 {lab=BLB}
N 340 160 300 160 {lab=BL}
N 300 160 300 250 {lab=BL}
N 300 250 140 250 {lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -150 0 1 {name=Mpre_bl l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -150 0 0 {name=Mpre_blb l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 3 1 {name=Meq l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 1 {name=Mkeep_bl l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=Mkeep_blb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 -220 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 90 100 0 0 {name=l2 lab=VDD}
C {iopin.sym} 20 300 1 0 {name=p1 lab=BL}
C {iopin.sym} 500 300 1 0 {name=p2 lab=BLB}
C {ipin.sym} 260 -260 1 0 {name=p3 lab=PRE_N}
C {iopin.sym} -30 -220 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p5 lab=VSS}
