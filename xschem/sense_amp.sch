v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier with SAE-gated output latch} -1100 -540 0 0 0.5 0.5 {}
T {output logic on the switched VDDP, every n-well on VDD so that a bit line never forward-biases one} -1100 -460 0 0 0.2 0.2 {}
T {tracks the bit line within 20 ps} -260 -290 0 0 0.2 0.2 {}
T {tracks the bit line within 20 ps} 300 -290 0 0 0.2 0.2 {}
T {half the NMOS, restores the winning node} -260 -260 0 0 0.2 0.2 {}
T {half the NMOS, restores the winning node} 40 -260 0 0 0.2 0.2 {}
T {latch pull-ups on VDD: on the collapsed VDDP they would drain the floating bit lines through the open isolation devices in standby} -260 -420 0 0 0.2 0.2 {}
T {1 um pair for 15 mV offset sigma} -410 110 0 0 0.2 0.2 {}
T {1 um pair for 15 mV offset sigma} 190 110 0 0 0.2 0.2 {}
T {latch resolves a read in about 50 ps} -410 200 0 0 0.2 0.2 {}
T {source on SAE: no current while a written bit line holds SENSE at the isolation threshold, and 0.6 um drives the extracted NAND input at ss} -1200 -330 0 0 0.2 0.2 {}
T {strong, ignores the winning node's dip} -640 330 0 0 0.2 0.2 {}
T {source on SAE: no current while a written bit line holds SENSE at the isolation threshold, and 0.6 um drives the extracted NAND input at ss} 330 -330 0 0 0.2 0.2 {}
T {strong, ignores the winning node's dip} 450 330 0 0 0.2 0.2 {}
T {small, drives one output NAND input} -1200 -300 0 0 0.2 0.2 {}
T {SAE gating, keeps write levels out} -1000 330 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 1080 -300 0 0 0.2 0.2 {}
T {SAE gating, keeps write levels out} 830 330 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 260 360 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 540 800 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} -460 360 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} -720 800 0 0 0.2 0.2 {}
T {small, drives one output NAND input} -880 -270 0 0 0.2 0.2 {}
T {1.2 um series stack for the 9 fF extracted RESET_N, so Q settles before SAE falls at ss} -1000 300 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 780 -270 0 0 0.2 0.2 {}
T {1.2 um series stack for the 9 fF extracted RESET_N, so Q settles before SAE falls at ss} 560 300 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 40 390 0 0 0.2 0.2 {}
T {series stack, drives Q and the pin load} 540 670 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} -240 390 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} -720 670 0 0 0.2 0.2 {}
N -230 -200 230 -200 {lab=VDD}
N 0 -200 0 -240 {lab=VDD}
N -120 -200 -120 -130 {lab=VDD}
N 120 -200 120 -130 {lab=VDD}
N -280 -100 -230 -100 {lab=VDD}
N -230 -100 -230 -200 {lab=VDD}
N -120 -100 -170 -100 {lab=VDD}
N -170 -100 -170 -200 {lab=VDD}
N 120 -100 170 -100 {lab=VDD}
N 170 -100 170 -200 {lab=VDD}
N 280 -100 230 -100 {lab=VDD}
N 230 -100 230 -200 {lab=VDD}
N -280 -320 -280 -130 {lab=BL}
N 280 -320 280 -130 {lab=BLB}
N -360 -100 -320 -100 {lab=SAE}
N 320 -100 360 -100 {lab=SAE}
N -120 -70 -120 30 {lab=SENSE}
N -280 -70 -280 -20 {lab=SENSE}
N -280 -20 -120 -20 {lab=SENSE}
N -120 -20 40 -20 {lab=SENSE}
N -440 -20 -280 -20 {lab=SENSE}
N 120 -70 120 30 {lab=SENSE_B}
N 280 -70 280 0 {lab=SENSE_B}
N 280 0 120 0 {lab=SENSE_B}
N 120 0 -40 0 {lab=SENSE_B}
N 280 0 440 0 {lab=SENSE_B}
N -40 -100 -40 60 {lab=SENSE_B}
N -80 -100 -40 -100 {lab=SENSE_B}
N -80 60 -40 60 {lab=SENSE_B}
N 40 -100 40 60 {lab=SENSE}
N 40 -100 80 -100 {lab=SENSE}
N 40 60 80 60 {lab=SENSE}
N -120 90 -120 130 {lab=TAIL}
N 120 90 120 130 {lab=TAIL}
N -120 130 120 130 {lab=TAIL}
N 20 130 20 160 {lab=TAIL}
N -100 190 -20 190 {lab=SAE}
N -570 280 570 280 {lab=VSS}
N 20 220 20 280 {lab=VSS}
N 20 190 70 190 {lab=VSS}
N 70 190 70 280 {lab=VSS}
N -120 60 -170 60 {lab=VSS}
N -170 60 -170 280 {lab=VSS}
N 120 60 170 60 {lab=VSS}
N 170 60 170 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=Miso_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 1 {name=Miso_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=Mlatch_p_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mlatch_p_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=Mlatch_n_bl l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mlatch_n_blb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=Mtail l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -100 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 360 -100 2 0 {name=l2 lab=SAE}
C {lab_wire.sym} -200 -20 0 0 {name=l3 lab=SENSE}
C {lab_wire.sym} 200 0 0 0 {name=l4 lab=SENSE_B}
C {lab_wire.sym} -60 130 0 0 {name=l5 lab=TAIL}
N -440 -100 -440 60 {lab=SENSE}
N -480 -100 -440 -100 {lab=SENSE}
N -480 60 -440 60 {lab=SENSE}
N -520 -70 -520 30 {lab=SENSE_LOW}
N -520 -130 -520 -160 {lab=SAE}
N -520 -100 -570 -100 {lab=VDD}
N -520 90 -520 280 {lab=VSS}
N -520 60 -570 60 {lab=VSS}
N -570 60 -570 280 {lab=VSS}
N 440 -100 440 60 {lab=SENSE_B}
N 440 -100 480 -100 {lab=SENSE_B}
N 440 60 480 60 {lab=SENSE_B}
N 520 -70 520 30 {lab=SENSE_B_LOW}
N 520 -130 520 -160 {lab=SAE}
N 520 -100 570 -100 {lab=VDD}
N 520 90 520 280 {lab=VSS}
N 520 60 570 60 {lab=VSS}
N 570 60 570 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 1 {name=Mlow_p_bl l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 60 0 1 {name=Mlow_n_bl l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=Mlow_p_blb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mlow_n_blb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -160 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} -570 -100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 520 -160 2 0 {name=l8 lab=SAE}
C {lab_pin.sym} 570 -100 2 0 {name=l9 lab=VDD}
C {lab_wire.sym} -600 -20 0 0 {name=l10 lab=SENSE_LOW}
C {lab_wire.sym} 640 -20 0 0 {name=l11 lab=SENSE_B_LOW}
N -520 -20 -740 -20 {lab=SENSE_LOW}
N -740 -100 -740 60 {lab=SENSE_LOW}
N -780 -100 -740 -100 {lab=SENSE_LOW}
N -780 60 -740 60 {lab=SENSE_LOW}
N -780 180 -740 180 {lab=SAE}
N -1080 -100 -1040 -100 {lab=SAE}
N -820 -70 -820 30 {lab=RESET_N}
N -1120 -70 -1120 -20 {lab=RESET_N}
N -1120 -20 -820 -20 {lab=RESET_N}
N -820 90 -820 150 {lab=RESET_STACK}
N -1120 -200 -820 -200 {lab=VDDP}
N -820 -200 -820 -130 {lab=VDDP}
N -1120 -200 -1120 -130 {lab=VDDP}
N -820 -100 -870 -100 {lab=VDD}
N -1120 -100 -1170 -100 {lab=VDD}
N -820 210 -820 280 {lab=VSS}
N -820 60 -870 60 {lab=VSS}
N -820 180 -870 180 {lab=VSS}
N -870 60 -870 280 {lab=VSS}
N -870 280 -820 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -100 0 1 {name=Mreset_p_sae l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 1 {name=Mreset_p_low l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 1 {name=Mreset_n_low l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 180 0 1 {name=Mreset_n_sae l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 180 2 0 {name=l12 lab=SAE}
C {lab_pin.sym} -1040 -100 2 0 {name=l13 lab=SAE}
C {lab_pin.sym} -1120 -200 0 0 {name=l14 lab=VDDP}
C {lab_pin.sym} -870 -100 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -1170 -100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -870 280 0 0 {name=l17 lab=VSS}
C {lab_wire.sym} -820 120 0 0 {name=l18 lab=RESET_STACK}
C {lab_wire.sym} -920 -20 0 0 {name=l19 lab=RESET_N}
N 520 -20 740 -20 {lab=SENSE_B_LOW}
N 740 -100 740 60 {lab=SENSE_B_LOW}
N 740 -100 780 -100 {lab=SENSE_B_LOW}
N 740 60 780 60 {lab=SENSE_B_LOW}
N 740 180 780 180 {lab=SAE}
N 1040 -100 1080 -100 {lab=SAE}
N 820 -70 820 30 {lab=SET_N}
N 1120 -70 1120 -20 {lab=SET_N}
N 1120 -20 820 -20 {lab=SET_N}
N 820 90 820 150 {lab=SET_STACK}
N 820 -200 1120 -200 {lab=VDDP}
N 820 -200 820 -130 {lab=VDDP}
N 1120 -200 1120 -130 {lab=VDDP}
N 820 -100 870 -100 {lab=VDD}
N 1120 -100 1170 -100 {lab=VDD}
N 820 210 820 280 {lab=VSS}
N 820 60 870 60 {lab=VSS}
N 820 180 870 180 {lab=VSS}
N 870 60 870 280 {lab=VSS}
N 820 280 870 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=Mset_p_sae l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mset_p_low l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Mset_n_low l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=Mset_n_sae l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 180 0 0 {name=l20 lab=SAE}
C {lab_pin.sym} 1040 -100 0 0 {name=l21 lab=SAE}
C {lab_pin.sym} 1120 -200 2 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 870 -100 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1170 -100 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 870 280 2 0 {name=l25 lab=VSS}
C {lab_wire.sym} 820 120 0 0 {name=l26 lab=SET_STACK}
C {lab_wire.sym} 920 -20 0 0 {name=l27 lab=SET_N}
N 1120 -20 1120 600 {lab=SET_N}
N 1120 600 500 600 {lab=SET_N}
N -1120 -20 -1120 600 {lab=RESET_N}
N -1120 600 -500 600 {lab=RESET_N}
N -420 420 420 420 {lab=VDDP}
N 0 420 0 380 {lab=VDDP}
N -420 420 -420 490 {lab=VDDP}
N -220 420 -220 490 {lab=VDDP}
N 220 420 220 490 {lab=VDDP}
N 420 420 420 490 {lab=VDDP}
N -420 520 -220 520 {lab=VDD}
N 220 520 420 520 {lab=VDD}
N -500 520 -500 680 {lab=RESET_N}
N -500 520 -460 520 {lab=RESET_N}
N -500 680 -460 680 {lab=RESET_N}
N -420 550 -420 650 {lab=Q_N}
N -220 550 -220 600 {lab=Q_N}
N -220 600 -420 600 {lab=Q_N}
N -220 600 140 600 {lab=Q_N}
N -420 710 -420 770 {lab=QN_STACK}
N -420 680 -370 680 {lab=VSS}
N -420 800 -470 800 {lab=VSS}
N -470 800 -470 900 {lab=VSS}
N -420 830 -420 900 {lab=VSS}
N -470 900 -420 900 {lab=VSS}
N -180 520 -140 520 {lab=Q}
N -140 520 -140 800 {lab=Q}
N -380 800 -140 800 {lab=Q}
N 500 520 500 680 {lab=SET_N}
N 460 520 500 520 {lab=SET_N}
N 460 680 500 680 {lab=SET_N}
N 420 550 420 650 {lab=Q}
N 220 550 220 640 {lab=Q}
N 220 640 420 640 {lab=Q}
N 220 640 -140 640 {lab=Q}
N 0 640 0 960 {lab=Q}
N 420 710 420 770 {lab=Q_STACK}
N 420 680 370 680 {lab=VSS}
N 420 800 470 800 {lab=VSS}
N 470 800 470 900 {lab=VSS}
N 420 830 420 900 {lab=VSS}
N 420 900 470 900 {lab=VSS}
N 140 520 180 520 {lab=Q_N}
N 140 520 140 800 {lab=Q_N}
N 140 800 380 800 {lab=Q_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 1 {name=Mq_p_set l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=Mq_p_hold l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 680 0 1 {name=Mq_n_set l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mq_n_hold l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 520 0 0 {name=Mqn_p_reset l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 520 0 1 {name=Mqn_p_hold l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 680 0 0 {name=Mqn_n_reset l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 1 {name=Mqn_n_hold l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 520 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 320 520 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} -370 680 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 370 680 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -470 900 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 470 900 2 0 {name=l33 lab=VSS}
C {lab_wire.sym} -420 740 0 0 {name=l34 lab=QN_STACK}
C {lab_wire.sym} 420 740 0 0 {name=l35 lab=Q_STACK}
C {lab_wire.sym} -320 600 0 0 {name=l36 lab=Q_N}
C {iopin.sym} -280 -320 3 0 {name=p1 lab=BL}
C {iopin.sym} 280 -320 3 0 {name=p2 lab=BLB}
C {ipin.sym} -100 190 0 0 {name=p3 lab=SAE}
C {opin.sym} 0 960 1 0 {name=p4 lab=Q}
C {iopin.sym} 0 -240 3 0 {name=p5 lab=VDD}
C {iopin.sym} 0 380 3 0 {name=p6 lab=VDDP}
C {iopin.sym} -570 280 2 0 {name=p7 lab=VSS}
