v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boost generator} 0 -900 0 0 0.5 0.5 {}
T {arm on WE and ASSIST} -100 -760 0 0 0.3 0.3 {}
T {replica predecoded line, sized as the PA gate and driver} -100 -360 0 0 0.3 0.3 {}
T {replica row, sized as row_driver} -100 440 0 0 0.3 0.3 {}
T {delay chain} 2140 -760 0 0 0.3 0.3 {}
T {reset-dominant set-reset gate, FIRE_N = !((TAP | FIRE) & PRE_N)} 2140 -160 0 0 0.3 0.3 {}
T {release path, one stage shorter than the boost path} 2140 440 0 0 0.3 0.3 {}
T {boost path} 2140 1040 0 0 0.3 0.3 {}
T {static, set 0.8 ns before WLEN} 40 -690 0 0 0.2 0.2 {}
T {drives one replica gate input} 600 -690 0 0 0.2 0.2 {}
T {2.5 um as in the PA gate} 40 -290 0 0 0.2 0.2 {}
T {4 um as in the PA gate, WLEN on top} 40 -130 0 0 0.2 0.2 {}
T {10 um p and 3 um n as the PA driver} 600 -290 0 0 0.2 0.2 {}
T {three more row NAND inputs, as on a PA line} 1160 -290 0 0 0.2 0.2 {}
T {40 um predecoded line, estimate} 1160 20 0 0 0.2 0.2 {}
T {as row_driver, PB input tied high} 40 510 0 0 0.2 0.2 {}
T {as row_driver} 600 510 0 0 0.2 0.2 {}
T {32 access gates of a row, half with both ends high} 1160 510 0 0 0.2 0.2 {}
T {16 wordline tracks of the drawn column, 1.27 fF each} 1160 820 0 0 0.2 0.2 {}
T {small, adds little to the replica load} 2280 -690 0 0 0.2 0.2 {}
T {0.38 um long, places the boost edge 0.8 ns after the wordline at tt 1.0 V} 2560 -690 0 0 0.2 0.2 {}
T {sharpens the slow chain edge} 3120 -690 0 0 0.2 0.2 {}
T {set input, 2 um n pulls FIRE_N down} 2280 -90 0 0 0.2 0.2 {}
T {feedback, 0.3 um n only holds FIRE_N low} 2560 -90 0 0 0.2 0.2 {}
T {reset input, 2 um p so that BIT_EN and REL are back before the next PRE_N rise at ss 0.9 V} 2840 -90 0 0 0.2 0.2 {}
T {small feedback inverter} 3120 -90 0 0 0.2 0.2 {}
T {first release stage, wide for matching against BIT1} 2280 510 0 0 0.2 0.2 {}
T {drives the REL driver gate} 2560 510 0 0 0.2 0.2 {}
T {18 um p for 16 write-driver NOR inputs and the REL wire of the drawn pitch, so PASS is off before BIT_EN leaves 90 % at ss 0.9 V, 4 um n returns REL in precharge} 2840 510 0 0 0.2 0.2 {}
T {0.32 um channel into the small BIT2 gate holds the boost edge behind PASS, a gate delay that tracks the release path with supply} 2280 1110 0 0 0.2 0.2 {}
T {predriver, 3 um p for the reset} 2560 1110 0 0 0.2 0.2 {}
T {12 um p, a BIT_EN_N rise sharp enough for a BIT_EN fall under 60 ps at ss 1.0 V, 3 um n for the reset} 2840 1110 0 0 0.2 0.2 {}
T {26 um n gives a 54 ps fall at ss 1.0 V into 32 MIMs of 1.5 um and the wire, 6 um p restores it in precharge} 3120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Marm_we_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ARM_N}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -600 0 0 {name=Marm_assist_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 260 -600 0 0 {name=l6 lab=ASSIST}
C {lab_pin.sym} 300 -570 0 0 {name=l7 lab=ARM_N}
C {lab_pin.sym} 300 -600 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=Marm_we_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l9 lab=ARM_N}
C {lab_pin.sym} -20 -440 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 20 -410 0 0 {name=l11 lab=ARM_S}
C {lab_pin.sym} 20 -440 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -440 0 0 {name=Marm_assist_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -470 0 0 {name=l13 lab=ARM_S}
C {lab_pin.sym} 260 -440 0 0 {name=l14 lab=ASSIST}
C {lab_pin.sym} 300 -410 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 300 -440 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=Marm_inv_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 540 -600 0 0 {name=l18 lab=ARM_N}
C {lab_pin.sym} 580 -570 0 0 {name=l19 lab=ARM}
C {lab_pin.sym} 580 -600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -440 0 0 {name=Marm_inv_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -470 0 0 {name=l21 lab=ARM}
C {lab_pin.sym} 540 -440 0 0 {name=l22 lab=ARM_N}
C {lab_pin.sym} 580 -410 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 580 -440 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mrpa_wlen_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=WLEN}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=RPA_N}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mrpa_arm_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l30 lab=ARM}
C {lab_pin.sym} 300 -170 0 0 {name=l31 lab=RPA_N}
C {lab_pin.sym} 300 -200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mrpa_wlen_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l33 lab=RPA_N}
C {lab_pin.sym} -20 -40 0 0 {name=l34 lab=WLEN}
C {lab_pin.sym} 20 -10 0 0 {name=l35 lab=RPA_S}
C {lab_pin.sym} 20 -40 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mrpa_arm_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l37 lab=RPA_S}
C {lab_pin.sym} -20 120 0 0 {name=l38 lab=ARM}
C {lab_pin.sym} 20 150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Mrpa_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l42 lab=RPA_N}
C {lab_pin.sym} 580 -170 0 0 {name=l43 lab=RPA}
C {lab_pin.sym} 580 -200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 0 {name=Mrpa_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l45 lab=RPA}
C {lab_pin.sym} 540 -40 0 0 {name=l46 lab=RPA_N}
C {lab_pin.sym} 580 -10 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 580 -40 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=Mrpa_load_p l=0.13u w=2.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1100 -200 0 0 {name=l50 lab=RPA}
C {lab_pin.sym} 1140 -170 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1140 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -40 0 0 {name=Mrpa_load_n l=0.13u w=3u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1100 -40 0 0 {name=l54 lab=RPA}
C {lab_pin.sym} 1140 -10 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1140 -40 0 0 {name=l56 lab=VSS}
C {capa.sym} 1400 100 0 0 {name=Cpa_wire m=1 value=5.8f}
C {lab_pin.sym} 1400 70 0 0 {name=l57 lab=RPA}
C {lab_pin.sym} 1400 130 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mrow_pa_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=RPA}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=RWL_N}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=Mrow_pb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 260 600 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 300 630 0 0 {name=l65 lab=RWL_N}
C {lab_pin.sym} 300 600 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=Mrow_pa_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l67 lab=RWL_N}
C {lab_pin.sym} -20 760 0 0 {name=l68 lab=RPA}
C {lab_pin.sym} 20 790 0 0 {name=l69 lab=RWL_S}
C {lab_pin.sym} 20 760 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mrow_pb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l71 lab=RWL_S}
C {lab_pin.sym} -20 920 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 20 950 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 920 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=Mrow_drv_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=RWL_N}
C {lab_pin.sym} 580 630 0 0 {name=l77 lab=RWL}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 760 0 0 {name=Mrow_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 0 {name=l79 lab=RWL}
C {lab_pin.sym} 540 760 0 0 {name=l80 lab=RWL_N}
C {lab_pin.sym} 580 790 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 580 760 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=Mdummy_high l=0.18u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l84 lab=RWL}
C {lab_pin.sym} 1140 630 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 760 0 0 {name=Mdummy_low l=0.18u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 760 0 0 {name=l88 lab=RWL}
C {lab_pin.sym} 1140 790 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1140 760 0 0 {name=l90 lab=VSS}
C {capa.sym} 1400 900 0 0 {name=Cwl_wire m=1 value=20.3f}
C {lab_pin.sym} 1400 870 0 0 {name=l91 lab=RWL}
C {lab_pin.sym} 1400 930 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -600 0 0 {name=Mdelay0_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -630 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2220 -600 0 0 {name=l94 lab=RWL}
C {lab_pin.sym} 2260 -570 0 0 {name=l95 lab=DELAY0}
C {lab_pin.sym} 2260 -600 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -440 0 0 {name=Mdelay0_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -470 0 0 {name=l97 lab=DELAY0}
C {lab_pin.sym} 2220 -440 0 0 {name=l98 lab=RWL}
C {lab_pin.sym} 2260 -410 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2260 -440 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -600 0 0 {name=Mdelay1_p l=0.38u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -630 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2500 -600 0 0 {name=l102 lab=DELAY0}
C {lab_pin.sym} 2540 -570 0 0 {name=l103 lab=DELAY1}
C {lab_pin.sym} 2540 -600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -440 0 0 {name=Mdelay1_n l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -470 0 0 {name=l105 lab=DELAY1}
C {lab_pin.sym} 2500 -440 0 0 {name=l106 lab=DELAY0}
C {lab_pin.sym} 2540 -410 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2540 -440 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=Mdelay2_p l=0.38u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2780 -600 0 0 {name=l110 lab=DELAY1}
C {lab_pin.sym} 2820 -570 0 0 {name=l111 lab=DELAY2}
C {lab_pin.sym} 2820 -600 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -440 0 0 {name=Mdelay2_n l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -470 0 0 {name=l113 lab=DELAY2}
C {lab_pin.sym} 2780 -440 0 0 {name=l114 lab=DELAY1}
C {lab_pin.sym} 2820 -410 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 -440 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -600 0 0 {name=Mtap_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -630 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3060 -600 0 0 {name=l118 lab=DELAY2}
C {lab_pin.sym} 3100 -570 0 0 {name=l119 lab=TAP}
C {lab_pin.sym} 3100 -600 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -440 0 0 {name=Mtap_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -470 0 0 {name=l121 lab=TAP}
C {lab_pin.sym} 3060 -440 0 0 {name=l122 lab=DELAY2}
C {lab_pin.sym} 3100 -410 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3100 -440 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=Mset_tap_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l126 lab=TAP}
C {lab_pin.sym} 2260 30 0 0 {name=l127 lab=SET_M}
C {lab_pin.sym} 2260 0 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mset_hold_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l129 lab=SET_M}
C {lab_pin.sym} 2500 0 0 0 {name=l130 lab=FIRE}
C {lab_pin.sym} 2540 30 0 0 {name=l131 lab=FIRE_N}
C {lab_pin.sym} 2540 0 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mset_pre_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l134 lab=PRE_N}
C {lab_pin.sym} 2820 30 0 0 {name=l135 lab=FIRE_N}
C {lab_pin.sym} 2820 0 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 160 0 0 {name=Mset_tap_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 130 0 0 {name=l137 lab=FIRE_N}
C {lab_pin.sym} 2220 160 0 0 {name=l138 lab=TAP}
C {lab_pin.sym} 2260 190 0 0 {name=l139 lab=SET_S}
C {lab_pin.sym} 2260 160 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 160 0 0 {name=Mset_hold_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 130 0 0 {name=l141 lab=FIRE_N}
C {lab_pin.sym} 2500 160 0 0 {name=l142 lab=FIRE}
C {lab_pin.sym} 2540 190 0 0 {name=l143 lab=SET_S}
C {lab_pin.sym} 2540 160 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=Mset_pre_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l145 lab=SET_S}
C {lab_pin.sym} 2780 320 0 0 {name=l146 lab=PRE_N}
C {lab_pin.sym} 2820 350 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2820 320 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=Mhold_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 3060 0 0 0 {name=l150 lab=FIRE_N}
C {lab_pin.sym} 3100 30 0 0 {name=l151 lab=FIRE}
C {lab_pin.sym} 3100 0 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 160 0 0 {name=Mhold_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 130 0 0 {name=l153 lab=FIRE}
C {lab_pin.sym} 3060 160 0 0 {name=l154 lab=FIRE_N}
C {lab_pin.sym} 3100 190 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3100 160 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=Mrel1_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2220 600 0 0 {name=l158 lab=FIRE_N}
C {lab_pin.sym} 2260 630 0 0 {name=l159 lab=REL1}
C {lab_pin.sym} 2260 600 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 760 0 0 {name=Mrel1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 730 0 0 {name=l161 lab=REL1}
C {lab_pin.sym} 2220 760 0 0 {name=l162 lab=FIRE_N}
C {lab_pin.sym} 2260 790 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2260 760 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=Mrel2_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2500 600 0 0 {name=l166 lab=REL1}
C {lab_pin.sym} 2540 630 0 0 {name=l167 lab=REL_N}
C {lab_pin.sym} 2540 600 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 760 0 0 {name=Mrel2_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 730 0 0 {name=l169 lab=REL_N}
C {lab_pin.sym} 2500 760 0 0 {name=l170 lab=REL1}
C {lab_pin.sym} 2540 790 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2540 760 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=Mrel_drv_p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l174 lab=REL_N}
C {lab_pin.sym} 2820 630 0 0 {name=l175 lab=REL}
C {lab_pin.sym} 2820 600 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 760 0 0 {name=Mrel_drv_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 730 0 0 {name=l177 lab=REL}
C {lab_pin.sym} 2780 760 0 0 {name=l178 lab=REL_N}
C {lab_pin.sym} 2820 790 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2820 760 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=Mbit1_p l=0.32u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2220 1200 0 0 {name=l182 lab=FIRE_N}
C {lab_pin.sym} 2260 1230 0 0 {name=l183 lab=BIT1}
C {lab_pin.sym} 2260 1200 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1360 0 0 {name=Mbit1_n l=0.32u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1330 0 0 {name=l185 lab=BIT1}
C {lab_pin.sym} 2220 1360 0 0 {name=l186 lab=FIRE_N}
C {lab_pin.sym} 2260 1390 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2260 1360 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=Mbit2_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2500 1200 0 0 {name=l190 lab=BIT1}
C {lab_pin.sym} 2540 1230 0 0 {name=l191 lab=BIT2}
C {lab_pin.sym} 2540 1200 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1360 0 0 {name=Mbit2_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1330 0 0 {name=l193 lab=BIT2}
C {lab_pin.sym} 2500 1360 0 0 {name=l194 lab=BIT1}
C {lab_pin.sym} 2540 1390 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2540 1360 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=Mbit3_p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 2780 1200 0 0 {name=l198 lab=BIT2}
C {lab_pin.sym} 2820 1230 0 0 {name=l199 lab=BIT_EN_N}
C {lab_pin.sym} 2820 1200 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1360 0 0 {name=Mbit3_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 0 {name=l201 lab=BIT_EN_N}
C {lab_pin.sym} 2780 1360 0 0 {name=l202 lab=BIT2}
C {lab_pin.sym} 2820 1390 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2820 1360 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1200 0 0 {name=Mbit_drv_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1170 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 3060 1200 0 0 {name=l206 lab=BIT_EN_N}
C {lab_pin.sym} 3100 1230 0 0 {name=l207 lab=BIT_EN}
C {lab_pin.sym} 3100 1200 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1360 0 0 {name=Mbit_drv_n l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1330 0 0 {name=l209 lab=BIT_EN}
C {lab_pin.sym} 3060 1360 0 0 {name=l210 lab=BIT_EN_N}
C {lab_pin.sym} 3100 1390 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3100 1360 0 0 {name=l212 lab=VSS}
C {ipin.sym} -500 -800 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -500 -770 0 0 {name=p2 lab=WE}
C {ipin.sym} -500 -740 0 0 {name=p3 lab=ASSIST}
C {ipin.sym} -500 -710 0 0 {name=p4 lab=PRE_N}
C {opin.sym} -500 -680 0 0 {name=p5 lab=REL}
C {opin.sym} -500 -650 0 0 {name=p6 lab=BIT_EN}
C {opin.sym} -500 -620 0 0 {name=p9 lab=RWL}
C {iopin.sym} -500 -590 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -560 0 0 {name=p8 lab=VSS}
