v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery power switch} 0 -700 0 0 0.5 0.5 {}
T {STBY buffer on VDD} -100 -600 0 0 0.3 0.3 {}
T {header and VDDP decoupling} 700 -600 0 0 0.3 0.3 {}
T {standby clamps} -100 -100 0 0 0.3 0.3 {}
T {drives 48 um of footer gates and the header driver on wake-up, 0.18 um long to leak a third in standby} 40 -530 0 0 0.2 0.2 {}
T {16 um for the wake-up at ss -40 C, the largest standby leaker after the header} 320 -530 0 0 0.2 0.2 {}
T {0.25 um long leaks a sixth of 0.13 um, 180 um brings VDDP within 20 mV 1.13 ns after STBY falls at ss 1.0 V -40 C} 740 -530 0 0 0.2 0.2 {}
T {about 3.6 pF of gate on VDDP, 60 um so that VDDP droops under 30 mV at ss 1.0 V with the drawn REL and BIT_EN wires} 1040 -530 0 0 0.2 0.2 {}
T {minimum, only holds a floating line low} 40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=Mstby_p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=STBY}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=STBY_N}
C {lab_pin.sym} 20 -460 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=Mstby_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l5 lab=STBY_N}
C {lab_pin.sym} -20 -320 0 0 {name=l6 lab=STBY}
C {lab_pin.sym} 20 -290 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -320 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=Mgate_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -490 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -460 0 0 {name=l10 lab=STBY_N}
C {lab_pin.sym} 320 -430 0 0 {name=l11 lab=HEADER_OFF}
C {lab_pin.sym} 320 -460 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=Mgate_n l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l13 lab=HEADER_OFF}
C {lab_pin.sym} 280 -320 0 0 {name=l14 lab=STBY_N}
C {lab_pin.sym} 320 -290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -320 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=Mheader l=0.25u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -460 0 0 {name=l18 lab=HEADER_OFF}
C {lab_pin.sym} 720 -430 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 720 -460 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=Mdecouple l=5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 980 -320 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 1020 -290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -320 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mclamp_wl0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l25 lab=WL0}
C {lab_pin.sym} -20 60 0 0 {name=l26 lab=HEADER_OFF}
C {lab_pin.sym} 20 90 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Mclamp_wl1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l29 lab=WL1}
C {lab_pin.sym} 180 60 0 0 {name=l30 lab=HEADER_OFF}
C {lab_pin.sym} 220 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=Mclamp_wl2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=WL2}
C {lab_pin.sym} 380 60 0 0 {name=l34 lab=HEADER_OFF}
C {lab_pin.sym} 420 90 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=Mclamp_wl3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=WL3}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=HEADER_OFF}
C {lab_pin.sym} 620 90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Mclamp_wl4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=WL4}
C {lab_pin.sym} 780 60 0 0 {name=l42 lab=HEADER_OFF}
C {lab_pin.sym} 820 90 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Mclamp_wl5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=WL5}
C {lab_pin.sym} 980 60 0 0 {name=l46 lab=HEADER_OFF}
C {lab_pin.sym} 1020 90 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=Mclamp_wl6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l49 lab=WL6}
C {lab_pin.sym} 1180 60 0 0 {name=l50 lab=HEADER_OFF}
C {lab_pin.sym} 1220 90 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=Mclamp_wl7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l53 lab=WL7}
C {lab_pin.sym} 1380 60 0 0 {name=l54 lab=HEADER_OFF}
C {lab_pin.sym} 1420 90 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 60 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=Mclamp_wl8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l57 lab=WL8}
C {lab_pin.sym} 1580 60 0 0 {name=l58 lab=HEADER_OFF}
C {lab_pin.sym} 1620 90 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 60 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=Mclamp_wl9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l61 lab=WL9}
C {lab_pin.sym} 1780 60 0 0 {name=l62 lab=HEADER_OFF}
C {lab_pin.sym} 1820 90 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 60 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=Mclamp_wl10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l65 lab=WL10}
C {lab_pin.sym} 1980 60 0 0 {name=l66 lab=HEADER_OFF}
C {lab_pin.sym} 2020 90 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 60 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=Mclamp_wl11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l69 lab=WL11}
C {lab_pin.sym} 2180 60 0 0 {name=l70 lab=HEADER_OFF}
C {lab_pin.sym} 2220 90 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 60 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=Mclamp_wl12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l73 lab=WL12}
C {lab_pin.sym} 2380 60 0 0 {name=l74 lab=HEADER_OFF}
C {lab_pin.sym} 2420 90 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 60 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=Mclamp_wl13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l77 lab=WL13}
C {lab_pin.sym} 2580 60 0 0 {name=l78 lab=HEADER_OFF}
C {lab_pin.sym} 2620 90 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2620 60 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=Mclamp_wl14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l81 lab=WL14}
C {lab_pin.sym} 2780 60 0 0 {name=l82 lab=HEADER_OFF}
C {lab_pin.sym} 2820 90 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2820 60 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=Mclamp_wl15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l85 lab=WL15}
C {lab_pin.sym} 2980 60 0 0 {name=l86 lab=HEADER_OFF}
C {lab_pin.sym} 3020 90 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3020 60 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=Mclamp_rwl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l89 lab=RWL}
C {lab_pin.sym} 3180 60 0 0 {name=l90 lab=HEADER_OFF}
C {lab_pin.sym} 3220 90 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3220 60 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=Mclamp_rel l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l93 lab=REL}
C {lab_pin.sym} 3380 60 0 0 {name=l94 lab=HEADER_OFF}
C {lab_pin.sym} 3420 90 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3420 60 0 0 {name=l96 lab=VSS}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=STBY}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=WL0}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=WL1}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=WL2}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=WL3}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=WL4}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=WL5}
C {iopin.sym} -400 -790 0 0 {name=p8 lab=WL6}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=WL7}
C {iopin.sym} -400 -730 0 0 {name=p10 lab=WL8}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=WL9}
C {iopin.sym} -400 -670 0 0 {name=p12 lab=WL10}
C {iopin.sym} -400 -640 0 0 {name=p13 lab=WL11}
C {iopin.sym} -400 -610 0 0 {name=p14 lab=WL12}
C {iopin.sym} -400 -580 0 0 {name=p15 lab=WL13}
C {iopin.sym} -400 -550 0 0 {name=p16 lab=WL14}
C {iopin.sym} -400 -520 0 0 {name=p17 lab=WL15}
C {iopin.sym} -400 -490 0 0 {name=p18 lab=RWL}
C {iopin.sym} -400 -460 0 0 {name=p19 lab=REL}
C {opin.sym} -400 -430 0 0 {name=p20 lab=STBY_N}
C {iopin.sym} -400 -400 0 0 {name=p21 lab=VDDP}
C {iopin.sym} -400 -370 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p23 lab=VSS}
