v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row predecoder} 0 -900 0 0 0.5 0.5 {}
T {address complements, set 0.8 ns before WLEN} -100 -720 0 0 0.3 0.3 {}
T {A1:A0 decode, settles before WLEN} -100 -300 0 0 0.3 0.3 {}
T {WLEN gate into PA, the timed path} -100 220 0 0 0.3 0.3 {}
T {PA drivers} -100 720 0 0 0.3 0.3 {}
T {A3:A2 predecode into PB} -100 1120 0 0 0.3 0.3 {}
T {PB drivers} -100 1620 0 0 0.3 0.3 {}
T {drives two decode inputs, not critical} 40 -640 0 0 0.2 0.2 {}
T {series pair, DEC has 0.8 ns to rise} 40 -230 0 0 0.2 0.2 {}
T {DEC has 0.8 ns to fall} 40 120 0 0 0.2 0.2 {}
T {2.5 um, PA_N rises fast when WLEN falls, so the wordline closes in time} 40 270 0 0 0.2 0.2 {}
T {WLEN on top, pulls PA_N down fast} 40 420 0 0 0.2 0.2 {}
T {DEC is static by the time WLEN rises} 40 580 0 0 0.2 0.2 {}
T {10 um for the four row NAND inputs, grown for their fall path, and 40 um of wire} 40 770 0 0 0.2 0.2 {}
T {3 um, PA falls as fast as it rises} 40 930 0 0 0.2 0.2 {}
T {address path, not critical} 40 1170 0 0 0.2 0.2 {}
T {settles 0.8 ns before WLEN} 40 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Ma0_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=A0_N}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=Ma0_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l5 lab=A0_N}
C {lab_pin.sym} -20 -440 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 20 -410 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -440 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=Ma1_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 -600 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 580 -570 0 0 {name=l11 lab=A1_N}
C {lab_pin.sym} 580 -600 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -440 0 0 {name=Ma1_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -470 0 0 {name=l13 lab=A1_N}
C {lab_pin.sym} 540 -440 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 580 -410 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 580 -440 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -600 0 0 {name=Ma2_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -630 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1100 -600 0 0 {name=l18 lab=A2}
C {lab_pin.sym} 1140 -570 0 0 {name=l19 lab=A2_N}
C {lab_pin.sym} 1140 -600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -440 0 0 {name=Ma2_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -470 0 0 {name=l21 lab=A2_N}
C {lab_pin.sym} 1100 -440 0 0 {name=l22 lab=A2}
C {lab_pin.sym} 1140 -410 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1140 -440 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -600 0 0 {name=Ma3_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1660 -600 0 0 {name=l26 lab=A3}
C {lab_pin.sym} 1700 -570 0 0 {name=l27 lab=A3_N}
C {lab_pin.sym} 1700 -600 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -440 0 0 {name=Ma3_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -470 0 0 {name=l29 lab=A3_N}
C {lab_pin.sym} 1660 -440 0 0 {name=l30 lab=A3}
C {lab_pin.sym} 1700 -410 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 -440 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mdec0_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 20 -170 0 0 {name=l35 lab=DEC0_M}
C {lab_pin.sym} 20 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mdec0_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l37 lab=DEC0_M}
C {lab_pin.sym} -20 -80 0 0 {name=l38 lab=A0}
C {lab_pin.sym} 20 -50 0 0 {name=l39 lab=DEC0}
C {lab_pin.sym} 20 -80 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mdec0_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l41 lab=DEC0}
C {lab_pin.sym} -20 80 0 0 {name=l42 lab=A1}
C {lab_pin.sym} 20 110 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=Mdec0_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 50 0 0 {name=l45 lab=DEC0}
C {lab_pin.sym} 260 80 0 0 {name=l46 lab=A0}
C {lab_pin.sym} 300 110 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 300 80 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Mdec1_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l50 lab=A1}
C {lab_pin.sym} 580 -170 0 0 {name=l51 lab=DEC1_M}
C {lab_pin.sym} 580 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=Mdec1_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -110 0 0 {name=l53 lab=DEC1_M}
C {lab_pin.sym} 540 -80 0 0 {name=l54 lab=A0_N}
C {lab_pin.sym} 580 -50 0 0 {name=l55 lab=DEC1}
C {lab_pin.sym} 580 -80 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=Mdec1_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l57 lab=DEC1}
C {lab_pin.sym} 540 80 0 0 {name=l58 lab=A1}
C {lab_pin.sym} 580 110 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 580 80 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 80 0 0 {name=Mdec1_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 50 0 0 {name=l61 lab=DEC1}
C {lab_pin.sym} 820 80 0 0 {name=l62 lab=A0_N}
C {lab_pin.sym} 860 110 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 860 80 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=Mdec2_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1100 -200 0 0 {name=l66 lab=A1_N}
C {lab_pin.sym} 1140 -170 0 0 {name=l67 lab=DEC2_M}
C {lab_pin.sym} 1140 -200 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=Mdec2_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -110 0 0 {name=l69 lab=DEC2_M}
C {lab_pin.sym} 1100 -80 0 0 {name=l70 lab=A0}
C {lab_pin.sym} 1140 -50 0 0 {name=l71 lab=DEC2}
C {lab_pin.sym} 1140 -80 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 80 0 0 {name=Mdec2_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 50 0 0 {name=l73 lab=DEC2}
C {lab_pin.sym} 1100 80 0 0 {name=l74 lab=A1_N}
C {lab_pin.sym} 1140 110 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1140 80 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=Mdec2_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l77 lab=DEC2}
C {lab_pin.sym} 1380 80 0 0 {name=l78 lab=A0}
C {lab_pin.sym} 1420 110 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 80 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=Mdec3_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1660 -200 0 0 {name=l82 lab=A1_N}
C {lab_pin.sym} 1700 -170 0 0 {name=l83 lab=DEC3_M}
C {lab_pin.sym} 1700 -200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -80 0 0 {name=Mdec3_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 0 {name=l85 lab=DEC3_M}
C {lab_pin.sym} 1660 -80 0 0 {name=l86 lab=A0_N}
C {lab_pin.sym} 1700 -50 0 0 {name=l87 lab=DEC3}
C {lab_pin.sym} 1700 -80 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=Mdec3_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 50 0 0 {name=l89 lab=DEC3}
C {lab_pin.sym} 1660 80 0 0 {name=l90 lab=A1_N}
C {lab_pin.sym} 1700 110 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 80 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 80 0 0 {name=Mdec3_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 50 0 0 {name=l93 lab=DEC3}
C {lab_pin.sym} 1940 80 0 0 {name=l94 lab=A0_N}
C {lab_pin.sym} 1980 110 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1980 80 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mpa0_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l98 lab=WLEN}
C {lab_pin.sym} 20 330 0 0 {name=l99 lab=PA0_N}
C {lab_pin.sym} 20 300 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 300 0 0 {name=Mpa0_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 260 300 0 0 {name=l102 lab=DEC0}
C {lab_pin.sym} 300 330 0 0 {name=l103 lab=PA0_N}
C {lab_pin.sym} 300 300 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Mpa0_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l105 lab=PA0_N}
C {lab_pin.sym} -20 460 0 0 {name=l106 lab=WLEN}
C {lab_pin.sym} 20 490 0 0 {name=l107 lab=PA0_S}
C {lab_pin.sym} 20 460 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=Mpa0_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l109 lab=PA0_S}
C {lab_pin.sym} -20 620 0 0 {name=l110 lab=DEC0}
C {lab_pin.sym} 20 650 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 620 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=Mpa1_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 540 300 0 0 {name=l114 lab=WLEN}
C {lab_pin.sym} 580 330 0 0 {name=l115 lab=PA1_N}
C {lab_pin.sym} 580 300 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=Mpa1_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l118 lab=DEC1}
C {lab_pin.sym} 860 330 0 0 {name=l119 lab=PA1_N}
C {lab_pin.sym} 860 300 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 460 0 0 {name=Mpa1_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l121 lab=PA1_N}
C {lab_pin.sym} 540 460 0 0 {name=l122 lab=WLEN}
C {lab_pin.sym} 580 490 0 0 {name=l123 lab=PA1_S}
C {lab_pin.sym} 580 460 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=Mpa1_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 590 0 0 {name=l125 lab=PA1_S}
C {lab_pin.sym} 540 620 0 0 {name=l126 lab=DEC1}
C {lab_pin.sym} 580 650 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 580 620 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 300 0 0 {name=Mpa2_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l130 lab=WLEN}
C {lab_pin.sym} 1140 330 0 0 {name=l131 lab=PA2_N}
C {lab_pin.sym} 1140 300 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Mpa2_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l134 lab=DEC2}
C {lab_pin.sym} 1420 330 0 0 {name=l135 lab=PA2_N}
C {lab_pin.sym} 1420 300 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 460 0 0 {name=Mpa2_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 0 {name=l137 lab=PA2_N}
C {lab_pin.sym} 1100 460 0 0 {name=l138 lab=WLEN}
C {lab_pin.sym} 1140 490 0 0 {name=l139 lab=PA2_S}
C {lab_pin.sym} 1140 460 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 620 0 0 {name=Mpa2_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 590 0 0 {name=l141 lab=PA2_S}
C {lab_pin.sym} 1100 620 0 0 {name=l142 lab=DEC2}
C {lab_pin.sym} 1140 650 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1140 620 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=Mpa3_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1660 300 0 0 {name=l146 lab=WLEN}
C {lab_pin.sym} 1700 330 0 0 {name=l147 lab=PA3_N}
C {lab_pin.sym} 1700 300 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 300 0 0 {name=Mpa3_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1940 300 0 0 {name=l150 lab=DEC3}
C {lab_pin.sym} 1980 330 0 0 {name=l151 lab=PA3_N}
C {lab_pin.sym} 1980 300 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 460 0 0 {name=Mpa3_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l153 lab=PA3_N}
C {lab_pin.sym} 1660 460 0 0 {name=l154 lab=WLEN}
C {lab_pin.sym} 1700 490 0 0 {name=l155 lab=PA3_S}
C {lab_pin.sym} 1700 460 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 620 0 0 {name=Mpa3_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l157 lab=PA3_S}
C {lab_pin.sym} 1660 620 0 0 {name=l158 lab=DEC3}
C {lab_pin.sym} 1700 650 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 620 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mpa0_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=PA0_N}
C {lab_pin.sym} 20 830 0 0 {name=l163 lab=PA0}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mpa0_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l165 lab=PA0}
C {lab_pin.sym} -20 960 0 0 {name=l166 lab=PA0_N}
C {lab_pin.sym} 20 990 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=Mpa1_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l170 lab=PA1_N}
C {lab_pin.sym} 580 830 0 0 {name=l171 lab=PA1}
C {lab_pin.sym} 580 800 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=Mpa1_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 930 0 0 {name=l173 lab=PA1}
C {lab_pin.sym} 540 960 0 0 {name=l174 lab=PA1_N}
C {lab_pin.sym} 580 990 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 580 960 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=Mpa2_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1100 800 0 0 {name=l178 lab=PA2_N}
C {lab_pin.sym} 1140 830 0 0 {name=l179 lab=PA2}
C {lab_pin.sym} 1140 800 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 960 0 0 {name=Mpa2_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l181 lab=PA2}
C {lab_pin.sym} 1100 960 0 0 {name=l182 lab=PA2_N}
C {lab_pin.sym} 1140 990 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1140 960 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=Mpa3_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1660 800 0 0 {name=l186 lab=PA3_N}
C {lab_pin.sym} 1700 830 0 0 {name=l187 lab=PA3}
C {lab_pin.sym} 1700 800 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=Mpa3_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l189 lab=PA3}
C {lab_pin.sym} 1660 960 0 0 {name=l190 lab=PA3_N}
C {lab_pin.sym} 1700 990 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1700 960 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpb0_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=A3_N}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=PB0_N}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1200 0 0 {name=Mpb0_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 260 1200 0 0 {name=l198 lab=A2_N}
C {lab_pin.sym} 300 1230 0 0 {name=l199 lab=PB0_N}
C {lab_pin.sym} 300 1200 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mpb0_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l201 lab=PB0_N}
C {lab_pin.sym} -20 1360 0 0 {name=l202 lab=A3_N}
C {lab_pin.sym} 20 1390 0 0 {name=l203 lab=PB0_S}
C {lab_pin.sym} 20 1360 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=Mpb0_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l205 lab=PB0_S}
C {lab_pin.sym} -20 1520 0 0 {name=l206 lab=A2_N}
C {lab_pin.sym} 20 1550 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1520 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=Mpb1_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 540 1200 0 0 {name=l210 lab=A3_N}
C {lab_pin.sym} 580 1230 0 0 {name=l211 lab=PB1_N}
C {lab_pin.sym} 580 1200 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=Mpb1_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l214 lab=A2}
C {lab_pin.sym} 860 1230 0 0 {name=l215 lab=PB1_N}
C {lab_pin.sym} 860 1200 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1360 0 0 {name=Mpb1_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1330 0 0 {name=l217 lab=PB1_N}
C {lab_pin.sym} 540 1360 0 0 {name=l218 lab=A3_N}
C {lab_pin.sym} 580 1390 0 0 {name=l219 lab=PB1_S}
C {lab_pin.sym} 580 1360 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1520 0 0 {name=Mpb1_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1490 0 0 {name=l221 lab=PB1_S}
C {lab_pin.sym} 540 1520 0 0 {name=l222 lab=A2}
C {lab_pin.sym} 580 1550 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 580 1520 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=Mpb2_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1100 1200 0 0 {name=l226 lab=A3}
C {lab_pin.sym} 1140 1230 0 0 {name=l227 lab=PB2_N}
C {lab_pin.sym} 1140 1200 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mpb2_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1380 1200 0 0 {name=l230 lab=A2_N}
C {lab_pin.sym} 1420 1230 0 0 {name=l231 lab=PB2_N}
C {lab_pin.sym} 1420 1200 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1360 0 0 {name=Mpb2_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1330 0 0 {name=l233 lab=PB2_N}
C {lab_pin.sym} 1100 1360 0 0 {name=l234 lab=A3}
C {lab_pin.sym} 1140 1390 0 0 {name=l235 lab=PB2_S}
C {lab_pin.sym} 1140 1360 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1520 0 0 {name=Mpb2_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1490 0 0 {name=l237 lab=PB2_S}
C {lab_pin.sym} 1100 1520 0 0 {name=l238 lab=A2_N}
C {lab_pin.sym} 1140 1550 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1140 1520 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=Mpb3_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1660 1200 0 0 {name=l242 lab=A3}
C {lab_pin.sym} 1700 1230 0 0 {name=l243 lab=PB3_N}
C {lab_pin.sym} 1700 1200 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1200 0 0 {name=Mpb3_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1940 1200 0 0 {name=l246 lab=A2}
C {lab_pin.sym} 1980 1230 0 0 {name=l247 lab=PB3_N}
C {lab_pin.sym} 1980 1200 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1360 0 0 {name=Mpb3_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l249 lab=PB3_N}
C {lab_pin.sym} 1660 1360 0 0 {name=l250 lab=A3}
C {lab_pin.sym} 1700 1390 0 0 {name=l251 lab=PB3_S}
C {lab_pin.sym} 1700 1360 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1520 0 0 {name=Mpb3_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1490 0 0 {name=l253 lab=PB3_S}
C {lab_pin.sym} 1660 1520 0 0 {name=l254 lab=A2}
C {lab_pin.sym} 1700 1550 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1700 1520 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Mpb0_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l258 lab=PB0_N}
C {lab_pin.sym} 20 1730 0 0 {name=l259 lab=PB0}
C {lab_pin.sym} 20 1700 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1860 0 0 {name=Mpb0_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l261 lab=PB0}
C {lab_pin.sym} -20 1860 0 0 {name=l262 lab=PB0_N}
C {lab_pin.sym} 20 1890 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 20 1860 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1700 0 0 {name=Mpb1_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1670 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 540 1700 0 0 {name=l266 lab=PB1_N}
C {lab_pin.sym} 580 1730 0 0 {name=l267 lab=PB1}
C {lab_pin.sym} 580 1700 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1860 0 0 {name=Mpb1_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1830 0 0 {name=l269 lab=PB1}
C {lab_pin.sym} 540 1860 0 0 {name=l270 lab=PB1_N}
C {lab_pin.sym} 580 1890 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 580 1860 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1700 0 0 {name=Mpb2_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1670 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1100 1700 0 0 {name=l274 lab=PB2_N}
C {lab_pin.sym} 1140 1730 0 0 {name=l275 lab=PB2}
C {lab_pin.sym} 1140 1700 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1860 0 0 {name=Mpb2_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1830 0 0 {name=l277 lab=PB2}
C {lab_pin.sym} 1100 1860 0 0 {name=l278 lab=PB2_N}
C {lab_pin.sym} 1140 1890 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1140 1860 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1700 0 0 {name=Mpb3_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1660 1700 0 0 {name=l282 lab=PB3_N}
C {lab_pin.sym} 1700 1730 0 0 {name=l283 lab=PB3}
C {lab_pin.sym} 1700 1700 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1860 0 0 {name=Mpb3_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 0 {name=l285 lab=PB3}
C {lab_pin.sym} 1660 1860 0 0 {name=l286 lab=PB3_N}
C {lab_pin.sym} 1700 1890 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1700 1860 0 0 {name=l288 lab=VSS}
C {ipin.sym} -500 -800 0 0 {name=p1 lab=A0}
C {ipin.sym} -500 -770 0 0 {name=p2 lab=A1}
C {ipin.sym} -500 -740 0 0 {name=p3 lab=A2}
C {ipin.sym} -500 -710 0 0 {name=p4 lab=A3}
C {ipin.sym} -500 -680 0 0 {name=p5 lab=WLEN}
C {opin.sym} -500 -650 0 0 {name=p6 lab=PA0}
C {opin.sym} -500 -620 0 0 {name=p7 lab=PA1}
C {opin.sym} -500 -590 0 0 {name=p8 lab=PA2}
C {opin.sym} -500 -560 0 0 {name=p9 lab=PA3}
C {opin.sym} -500 -530 0 0 {name=p10 lab=PB0}
C {opin.sym} -500 -500 0 0 {name=p11 lab=PB1}
C {opin.sym} -500 -470 0 0 {name=p12 lab=PB2}
C {opin.sym} -500 -440 0 0 {name=p13 lab=PB3}
C {iopin.sym} -500 -410 0 0 {name=p14 lab=VDD}
C {iopin.sym} -500 -380 0 0 {name=p15 lab=VSS}
