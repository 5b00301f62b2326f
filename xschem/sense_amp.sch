v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier with SAE-gated output latch} 0 -420 0 0 0.5 0.5 {}
T {output logic on the switched VDDP, every n-well on VDD so that a bit line never forward-biases one} 0 -360 0 0 0.2 0.2 {}
T {tracks the bit line within 20 ps} -160 -180 0 0 0.2 0.2 {}
T {tracks the bit line within 20 ps} 220 -180 0 0 0.2 0.2 {}
T {half the NMOS, restores the winning node} -160 30 0 0 0.2 0.2 {}
T {half the NMOS, restores the winning node} 220 30 0 0 0.2 0.2 {}
T {latch pull-ups on VDD: on the collapsed VDDP they would drain the floating bit lines through the open isolation devices in standby} -160 -20 0 0 0.2 0.2 {}
T {1 um pair for 15 mV offset sigma} -160 330 0 0 0.2 0.2 {}
T {1 um pair for 15 mV offset sigma} 220 330 0 0 0.2 0.2 {}
T {latch resolves a read in about 50 ps} 60 490 0 0 0.2 0.2 {}
T {source on SAE: no current while a written bit line holds SENSE at the isolation threshold, and 0.6 um drives the extracted NAND input at ss} 520 30 0 0 0.2 0.2 {}
T {strong, ignores the winning node's dip} 520 330 0 0 0.2 0.2 {}
T {source on SAE: no current while a written bit line holds SENSE at the isolation threshold, and 0.6 um drives the extracted NAND input at ss} 820 30 0 0 0.2 0.2 {}
T {strong, ignores the winning node's dip} 820 330 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 1120 30 0 0 0.2 0.2 {}
T {SAE gating, keeps write levels out} 1120 490 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 1720 30 0 0 0.2 0.2 {}
T {SAE gating, keeps write levels out} 1720 490 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 2320 30 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 2320 490 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} 2920 30 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} 2920 490 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 1420 30 0 0 0.2 0.2 {}
T {1.2 um series stack for the 9 fF extracted RESET_N, so Q settles before SAE falls at ss} 1300 250 0 0 0.2 0.2 {}
T {small, drives one output NAND input} 2020 30 0 0 0.2 0.2 {}
T {1.2 um series stack for the 9 fF extracted RESET_N, so Q settles before SAE falls at ss} 1900 250 0 0 0.2 0.2 {}
T {drives Q and the output pin load} 2620 30 0 0 0.2 0.2 {}
T {series stack, drives Q and the pin load} 2500 250 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} 3220 30 0 0 0.2 0.2 {}
T {sets the reset path, two stages to Q} 3100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Miso_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=SENSE}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Miso_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=SENSE_B}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mlatch_p_bl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=SENSE_B}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=SENSE}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mlatch_p_blb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=SENSE}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=SENSE_B}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mlatch_n_bl l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=SENSE}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=SENSE_B}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=Mlatch_n_blb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=SENSE_B}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=SENSE}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 320 260 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 420 0 0 {name=Mtail l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 390 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 130 420 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 170 450 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 170 420 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mlow_p_bl l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=SENSE}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=SENSE_LOW}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=Mlow_n_bl l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=SENSE_LOW}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=SENSE}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=Mlow_p_blb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=SENSE_B}
C {lab_pin.sym} 920 130 0 0 {name=l39 lab=SENSE_B_LOW}
C {lab_pin.sym} 920 100 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=Mlow_n_blb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=SENSE_B_LOW}
C {lab_pin.sym} 880 260 0 0 {name=l42 lab=SENSE_B}
C {lab_pin.sym} 920 290 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mreset_p_sae l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=SAE}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=RESET_N}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=Mreset_p_low l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1480 100 0 0 {name=l50 lab=SENSE_LOW}
C {lab_pin.sym} 1520 130 0 0 {name=l51 lab=RESET_N}
C {lab_pin.sym} 1520 100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=Mreset_n_low l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l53 lab=RESET_N}
C {lab_pin.sym} 1180 260 0 0 {name=l54 lab=SENSE_LOW}
C {lab_pin.sym} 1220 290 0 0 {name=l55 lab=RESET_STACK}
C {lab_pin.sym} 1220 260 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=Mreset_n_sae l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l57 lab=RESET_STACK}
C {lab_pin.sym} 1180 420 0 0 {name=l58 lab=SAE}
C {lab_pin.sym} 1220 450 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 420 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=Mset_p_sae l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 1780 100 0 0 {name=l62 lab=SAE}
C {lab_pin.sym} 1820 130 0 0 {name=l63 lab=SET_N}
C {lab_pin.sym} 1820 100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=Mset_p_low l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l65 lab=VDDP}
C {lab_pin.sym} 2080 100 0 0 {name=l66 lab=SENSE_B_LOW}
C {lab_pin.sym} 2120 130 0 0 {name=l67 lab=SET_N}
C {lab_pin.sym} 2120 100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=Mset_n_low l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l69 lab=SET_N}
C {lab_pin.sym} 1780 260 0 0 {name=l70 lab=SENSE_B_LOW}
C {lab_pin.sym} 1820 290 0 0 {name=l71 lab=SET_STACK}
C {lab_pin.sym} 1820 260 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=Mset_n_sae l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l73 lab=SET_STACK}
C {lab_pin.sym} 1780 420 0 0 {name=l74 lab=SAE}
C {lab_pin.sym} 1820 450 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 420 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=Mq_p_set l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l77 lab=VDDP}
C {lab_pin.sym} 2380 100 0 0 {name=l78 lab=SET_N}
C {lab_pin.sym} 2420 130 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 2420 100 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=Mq_p_hold l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 2680 100 0 0 {name=l82 lab=Q_N}
C {lab_pin.sym} 2720 130 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 2720 100 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=Mq_n_set l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 2380 260 0 0 {name=l86 lab=SET_N}
C {lab_pin.sym} 2420 290 0 0 {name=l87 lab=Q_STACK}
C {lab_pin.sym} 2420 260 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=Mq_n_hold l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=l89 lab=Q_STACK}
C {lab_pin.sym} 2380 420 0 0 {name=l90 lab=Q_N}
C {lab_pin.sym} 2420 450 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 420 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=Mqn_p_reset l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l93 lab=VDDP}
C {lab_pin.sym} 2980 100 0 0 {name=l94 lab=RESET_N}
C {lab_pin.sym} 3020 130 0 0 {name=l95 lab=Q_N}
C {lab_pin.sym} 3020 100 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=Mqn_p_hold l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 3280 100 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 3320 130 0 0 {name=l99 lab=Q_N}
C {lab_pin.sym} 3320 100 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=Mqn_n_reset l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l101 lab=Q_N}
C {lab_pin.sym} 2980 260 0 0 {name=l102 lab=RESET_N}
C {lab_pin.sym} 3020 290 0 0 {name=l103 lab=QN_STACK}
C {lab_pin.sym} 3020 260 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 420 0 0 {name=Mqn_n_hold l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 390 0 0 {name=l105 lab=QN_STACK}
C {lab_pin.sym} 2980 420 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 3020 450 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 3020 420 0 0 {name=l108 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -250 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
