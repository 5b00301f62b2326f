v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line precharge and keeper} 0 -380 0 0 0.5 0.5 {}
T {restores a boosted line within 0.5 ns} -140 -120 0 0 0.2 0.2 {}
T {restores a boosted line within 0.5 ns} 160 -120 0 0 0.2 0.2 {}
T {equalizes the pair before a read} 460 -120 0 0 0.2 0.2 {}
T {minimum, only holds the high line} -140 120 0 0 0.2 0.2 {}
T {minimum, only holds the high line} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mpre_bl l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=Mpre_blb l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=Meq l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 580 -60 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 620 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=Mkeep_bl l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=BLB}
C {lab_pin.sym} 20 210 0 0 {name=l15 lab=BL}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mkeep_blb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 320 210 0 0 {name=l19 lab=BLB}
C {lab_pin.sym} 320 180 0 0 {name=l20 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
