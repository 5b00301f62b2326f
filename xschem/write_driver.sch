v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver with release} 0 -420 0 0 0.5 0.5 {}
T {small, drives one 2.5 um driver gate} -160 -180 0 0 0.2 0.2 {}
T {small, drives one 2.5 um driver gate} -160 130 0 0 0.2 0.2 {}
T {small, passes a weak high that the keeper holds} 220 -180 0 0 0.2 0.2 {}
T {2 um, the cell flips with its bit line near 0 V, so a stiffer driver buys nothing} 220 130 0 0 0.2 0.2 {}
T {small, passes a weak high that the keeper holds} 520 -180 0 0 0.2 0.2 {}
T {2 um, the cell flips with its bit line near 0 V, so a stiffer driver buys nothing} 520 130 0 0 0.2 0.2 {}
T {0.5 um keeps the turn-off kick near 40 mV at 1.32 V} 820 130 0 0 0.2 0.2 {}
T {0.5 um keeps the turn-off kick near 40 mV at 1.32 V} 1120 130 0 0 0.2 0.2 {}
T {small, NSEL_N is not timing critical} -160 240 0 0 0.2 0.2 {}
T {small, NSEL_N is not timing critical} -160 530 0 0 0.2 0.2 {}
T {series pair raises PASS 0.8 ns ahead of the wordline} 220 240 0 0 0.2 0.2 {}
T {series pair raises PASS 0.8 ns ahead of the wordline} 400 410 0 0 0.2 0.2 {}
T {drops PASS after NSEL falls, not critical} 220 630 0 0 0.2 0.2 {}
T {sharp PASS fall, so the pass gates are off soon after REL rises} 520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Minv_d_p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=D_N}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Minv_d_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=D_N}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mdrive_bl_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=D_N}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=DRIVE_BL}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Mdrive_bl_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=DRIVE_BL}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=D_N}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mdrive_blb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=D}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=DRIVE_BLB}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=Mdrive_blb_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=DRIVE_BLB}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=D}
C {lab_pin.sym} 620 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=Mpass_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=BL}
C {lab_pin.sym} 880 60 0 0 {name=l26 lab=PASS}
C {lab_pin.sym} 920 90 0 0 {name=l27 lab=DRIVE_BL}
C {lab_pin.sym} 920 60 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=Mpass_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=BLB}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=PASS}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=DRIVE_BLB}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Minv_sel_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=NSEL}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=NSEL_N}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Minv_sel_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=NSEL_N}
C {lab_pin.sym} -20 460 0 0 {name=l38 lab=NSEL}
C {lab_pin.sym} 20 490 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mnor_p_sel l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=NSEL_N}
C {lab_pin.sym} 320 330 0 0 {name=l43 lab=STACK}
C {lab_pin.sym} 320 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 420 0 0 {name=Mnor_p_rel l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l45 lab=STACK}
C {lab_pin.sym} 280 420 0 0 {name=l46 lab=REL}
C {lab_pin.sym} 320 450 0 0 {name=l47 lab=PASS}
C {lab_pin.sym} 320 420 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=Mnor_n_sel l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l49 lab=PASS}
C {lab_pin.sym} 280 580 0 0 {name=l50 lab=NSEL_N}
C {lab_pin.sym} 320 610 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 580 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 580 0 0 {name=Mnor_n_rel l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l53 lab=PASS}
C {lab_pin.sym} 580 580 0 0 {name=l54 lab=REL}
C {lab_pin.sym} 620 610 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 580 0 0 {name=l56 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=NSEL}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=REL}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
