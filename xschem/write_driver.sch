v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver with release} 0 -480 0 0 0.5 0.5 {}
T {small, drives one 2.5 um driver gate} 160 -390 0 0 0.2 0.2 {}
T {small, drives one 2.5 um driver gate} 160 45 0 0 0.2 0.2 {}
T {small, passes a weak high that the keeper holds} 420 -360 0 0 0.2 0.2 {}
T {2 um, the cell flips with its bit line near 0 V, so a stiffer driver buys nothing} 160 75 0 0 0.2 0.2 {}
T {small, passes a weak high that the keeper holds} 420 110 0 0 0.2 0.2 {}
T {2 um, the cell flips with its bit line near 0 V, so a stiffer driver buys nothing} 160 500 0 0 0.2 0.2 {}
T {0.5 um keeps the turn-off kick near 40 mV at 1.32 V} 740 -110 0 0 0.2 0.2 {}
T {0.5 um keeps the turn-off kick near 40 mV at 1.32 V} 740 340 0 0 0.2 0.2 {}
T {small, NSEL_N is not timing critical} 160 570 0 0 0.2 0.2 {}
T {small, NSEL_N is not timing critical} 160 1180 0 0 0.2 0.2 {}
T {series pair raises PASS 0.8 ns ahead of the wordline} 725 750 0 0 0.2 0.2 {}
T {series pair raises PASS 0.8 ns ahead of the wordline} 725 890 0 0 0.2 0.2 {}
T {drops PASS after NSEL falls, not critical} 400 1210 0 0 0.2 0.2 {}
T {sharp PASS fall, so the pass gates are off soon after REL rises} 620 1240 0 0 0.2 0.2 {}
N -40 40 60 40 {lab=D}
N 60 -120 60 320 {lab=D}
N 60 -120 140 -120 {lab=D}
N 140 -200 140 -40 {lab=D}
N 140 -200 180 -200 {lab=D}
N 140 -40 180 -40 {lab=D}
N 60 320 400 320 {lab=D}
N 220 -300 530 -300 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 220 -200 270 -200 {lab=VDD}
N 270 -200 270 -300 {lab=VDD}
N 480 -300 480 -230 {lab=VDD}
N 480 -200 530 -200 {lab=VDD}
N 530 -200 530 -300 {lab=VDD}
N 220 20 530 20 {lab=VSS}
N 220 -10 220 20 {lab=VSS}
N 220 -40 270 -40 {lab=VSS}
N 270 -40 270 20 {lab=VSS}
N 480 -10 480 20 {lab=VSS}
N 480 -40 530 -40 {lab=VSS}
N 530 -40 530 20 {lab=VSS}
N 220 -170 220 -70 {lab=D_N}
N 220 -120 400 -120 {lab=D_N}
N 400 -200 400 -40 {lab=D_N}
N 400 -200 440 -200 {lab=D_N}
N 400 -40 440 -40 {lab=D_N}
N 480 -170 480 -70 {lab=DRIVE_BL}
N 480 -140 670 -140 {lab=DRIVE_BL}
N 730 -140 900 -140 {lab=BL}
N 700 -140 700 -220 {lab=VSS}
N 700 -100 700 280 {lab=PASS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Minv_d_p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=Minv_d_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=Mdrive_bl_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -40 0 0 {name=Mdrive_bl_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 1 1 {name=Mpass_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -220 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 320 -120 0 0 {name=l2 lab=D_N}
C {lab_wire.sym} 600 -140 0 0 {name=l3 lab=DRIVE_BL}
N 480 160 530 160 {lab=VDD}
N 480 160 480 230 {lab=VDD}
N 480 260 530 260 {lab=VDD}
N 530 260 530 160 {lab=VDD}
N 480 480 530 480 {lab=VSS}
N 480 410 480 480 {lab=VSS}
N 480 380 530 380 {lab=VSS}
N 530 380 530 480 {lab=VSS}
N 400 260 400 380 {lab=D}
N 400 260 440 260 {lab=D}
N 400 380 440 380 {lab=D}
N 480 290 480 350 {lab=DRIVE_BLB}
N 480 320 670 320 {lab=DRIVE_BLB}
N 730 320 900 320 {lab=BLB}
N 700 320 700 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=Mdrive_blb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 380 0 0 {name=Mdrive_blb_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 1 0 {name=Mpass_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 480 480 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 600 320 0 0 {name=l7 lab=DRIVE_BLB}
N 40 760 140 760 {lab=NSEL}
N 140 700 140 820 {lab=NSEL}
N 140 700 160 700 {lab=NSEL}
N 140 820 160 820 {lab=NSEL}
N 200 640 710 640 {lab=VDD}
N 200 640 200 670 {lab=VDD}
N 200 700 250 700 {lab=VDD}
N 250 700 250 640 {lab=VDD}
N 200 850 200 870 {lab=VSS}
N 200 820 250 820 {lab=VSS}
N 250 820 250 870 {lab=VSS}
N 200 870 250 870 {lab=VSS}
N 200 730 200 790 {lab=NSEL_N}
N 200 760 620 760 {lab=NSEL_N}
N 360 760 360 1060 {lab=NSEL_N}
N 360 1060 400 1060 {lab=NSEL_N}
N 40 900 620 900 {lab=REL}
N 580 900 580 1060 {lab=REL}
N 580 1060 620 1060 {lab=REL}
N 660 640 660 730 {lab=VDD}
N 660 760 710 760 {lab=VDD}
N 660 900 710 900 {lab=VDD}
N 710 900 710 640 {lab=VDD}
N 660 790 660 870 {lab=STACK}
N 660 930 660 980 {lab=PASS}
N 660 980 660 1030 {lab=PASS}
N 440 980 440 1030 {lab=PASS}
N 440 980 1000 980 {lab=PASS}
N 1000 980 1000 20 {lab=PASS}
N 1000 20 700 20 {lab=PASS}
N 440 1160 710 1160 {lab=VSS}
N 440 1090 440 1160 {lab=VSS}
N 440 1060 490 1060 {lab=VSS}
N 490 1060 490 1160 {lab=VSS}
N 660 1090 660 1160 {lab=VSS}
N 660 1060 710 1060 {lab=VSS}
N 710 1060 710 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 700 0 0 {name=Minv_sel_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 820 0 0 {name=Minv_sel_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 760 0 0 {name=Mnor_p_sel l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=Mnor_p_rel l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1060 0 0 {name=Mnor_n_sel l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1060 0 0 {name=Mnor_n_rel l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 640 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 250 870 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 440 1160 0 0 {name=l10 lab=VSS}
C {lab_wire.sym} 300 760 0 0 {name=l11 lab=NSEL_N}
C {lab_wire.sym} 660 830 0 0 {name=l12 lab=STACK}
C {lab_wire.sym} 860 980 0 0 {name=l13 lab=PASS}
C {iopin.sym} 900 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} 900 320 0 0 {name=p2 lab=BLB}
C {ipin.sym} -40 40 0 0 {name=p3 lab=D}
C {ipin.sym} 40 760 0 0 {name=p4 lab=NSEL}
C {ipin.sym} 40 900 0 0 {name=p5 lab=REL}
C {iopin.sym} 220 -300 2 0 {name=p6 lab=VDD}
C {iopin.sym} 220 20 2 0 {name=p7 lab=VSS}
