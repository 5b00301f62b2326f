v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery power switch} 0 -1000 0 0 0.5 0.5 {}
T {STBY buffer on VDD} 120 -900 0 0 0.3 0.3 {}
T {header and VDDP decoupling} 740 -900 0 0 0.3 0.3 {}
T {standby clamps} 160 -200 0 0 0.3 0.3 {}
T {drives 48 um of footer gates and the header driver on wake-up, 0.18 um long to leak a third in standby} 160 -860 0 0 0.2 0.2 {}
T {16 um for the wake-up at ss -40 C, the largest standby leaker after the header} 460 -835 0 0 0.2 0.2 {}
T {0.25 um long leaks a sixth of 0.13 um, 180 um brings VDDP within 20 mV 1.13 ns after STBY falls at ss 1.0 V -40 C} 760 -810 0 0 0.2 0.2 {}
T {about 3.6 pF of gate on VDDP, 60 um so that VDDP droops under 30 mV at ss 1.0 V with the drawn REL and BIT_EN wires} 1060 -785 0 0 0.2 0.2 {}
T {minimum, only holds a floating line low} 160 -160 0 0 0.2 0.2 {}
N 0 -430 140 -430 {lab=STBY}
N 140 -520 140 -340 {lab=STBY}
N 140 -520 180 -520 {lab=STBY}
N 140 -340 180 -340 {lab=STBY}
N 220 -650 270 -650 {lab=VDD}
N 220 -650 220 -550 {lab=VDD}
N 220 -520 270 -520 {lab=VDD}
N 270 -520 270 -650 {lab=VDD}
N 220 -250 270 -250 {lab=VSS}
N 220 -310 220 -250 {lab=VSS}
N 220 -340 270 -340 {lab=VSS}
N 270 -340 270 -250 {lab=VSS}
N 220 -490 220 -370 {lab=STBY_N}
N 220 -430 440 -430 {lab=STBY_N}
N 360 -430 360 -700 {lab=STBY_N}
N 440 -520 440 -340 {lab=STBY_N}
N 440 -520 480 -520 {lab=STBY_N}
N 440 -340 480 -340 {lab=STBY_N}
N 520 -650 870 -650 {lab=VDD}
N 520 -650 520 -550 {lab=VDD}
N 520 -520 570 -520 {lab=VDD}
N 570 -520 570 -650 {lab=VDD}
N 820 -650 820 -550 {lab=VDD}
N 820 -520 870 -520 {lab=VDD}
N 870 -520 870 -650 {lab=VDD}
N 520 -250 570 -250 {lab=VSS}
N 520 -310 520 -250 {lab=VSS}
N 520 -340 570 -340 {lab=VSS}
N 570 -340 570 -250 {lab=VSS}
N 520 -490 520 -370 {lab=HEADER_OFF}
N 520 -430 740 -430 {lab=HEADER_OFF}
N 740 -520 740 -60 {lab=HEADER_OFF}
N 740 -520 780 -520 {lab=HEADER_OFF}
N 820 -490 820 -400 {lab=VDDP}
N 820 -400 1240 -400 {lab=VDDP}
N 1040 -400 1040 -340 {lab=VDDP}
N 1040 -340 1080 -340 {lab=VDDP}
N 1120 -370 1170 -370 {lab=VSS}
N 1120 -340 1170 -340 {lab=VSS}
N 1170 -370 1170 -250 {lab=VSS}
N 1120 -310 1120 -250 {lab=VSS}
N 1120 -250 1170 -250 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=Mstby_p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=Mstby_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=Mgate_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=Mgate_n l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=Mheader l=0.25u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=Mdecouple l=5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -650 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 520 -250 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 1120 -250 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 620 -430 0 0 {name=l4 lab=HEADER_OFF}
N 200 -60 2580 -60 {lab=HEADER_OFF}
N 170 220 2580 220 {lab=VSS}
N 200 -60 200 -20 {lab=HEADER_OFF}
N 170 20 170 220 {lab=VSS}
N 200 20 200 220 {lab=VSS}
N 230 20 230 120 {lab=WL0}
N 340 -60 340 -20 {lab=HEADER_OFF}
N 310 20 310 220 {lab=VSS}
N 340 20 340 220 {lab=VSS}
N 370 20 370 120 {lab=WL1}
N 480 -60 480 -20 {lab=HEADER_OFF}
N 450 20 450 220 {lab=VSS}
N 480 20 480 220 {lab=VSS}
N 510 20 510 120 {lab=WL2}
N 620 -60 620 -20 {lab=HEADER_OFF}
N 590 20 590 220 {lab=VSS}
N 620 20 620 220 {lab=VSS}
N 650 20 650 120 {lab=WL3}
N 760 -60 760 -20 {lab=HEADER_OFF}
N 730 20 730 220 {lab=VSS}
N 760 20 760 220 {lab=VSS}
N 790 20 790 120 {lab=WL4}
N 900 -60 900 -20 {lab=HEADER_OFF}
N 870 20 870 220 {lab=VSS}
N 900 20 900 220 {lab=VSS}
N 930 20 930 120 {lab=WL5}
N 1040 -60 1040 -20 {lab=HEADER_OFF}
N 1010 20 1010 220 {lab=VSS}
N 1040 20 1040 220 {lab=VSS}
N 1070 20 1070 120 {lab=WL6}
N 1180 -60 1180 -20 {lab=HEADER_OFF}
N 1150 20 1150 220 {lab=VSS}
N 1180 20 1180 220 {lab=VSS}
N 1210 20 1210 120 {lab=WL7}
N 1320 -60 1320 -20 {lab=HEADER_OFF}
N 1290 20 1290 220 {lab=VSS}
N 1320 20 1320 220 {lab=VSS}
N 1350 20 1350 120 {lab=WL8}
N 1460 -60 1460 -20 {lab=HEADER_OFF}
N 1430 20 1430 220 {lab=VSS}
N 1460 20 1460 220 {lab=VSS}
N 1490 20 1490 120 {lab=WL9}
N 1600 -60 1600 -20 {lab=HEADER_OFF}
N 1570 20 1570 220 {lab=VSS}
N 1600 20 1600 220 {lab=VSS}
N 1630 20 1630 120 {lab=WL10}
N 1740 -60 1740 -20 {lab=HEADER_OFF}
N 1710 20 1710 220 {lab=VSS}
N 1740 20 1740 220 {lab=VSS}
N 1770 20 1770 120 {lab=WL11}
N 1880 -60 1880 -20 {lab=HEADER_OFF}
N 1850 20 1850 220 {lab=VSS}
N 1880 20 1880 220 {lab=VSS}
N 1910 20 1910 120 {lab=WL12}
N 2020 -60 2020 -20 {lab=HEADER_OFF}
N 1990 20 1990 220 {lab=VSS}
N 2020 20 2020 220 {lab=VSS}
N 2050 20 2050 120 {lab=WL13}
N 2160 -60 2160 -20 {lab=HEADER_OFF}
N 2130 20 2130 220 {lab=VSS}
N 2160 20 2160 220 {lab=VSS}
N 2190 20 2190 120 {lab=WL14}
N 2300 -60 2300 -20 {lab=HEADER_OFF}
N 2270 20 2270 220 {lab=VSS}
N 2300 20 2300 220 {lab=VSS}
N 2330 20 2330 120 {lab=WL15}
N 2440 -60 2440 -20 {lab=HEADER_OFF}
N 2410 20 2410 220 {lab=VSS}
N 2440 20 2440 220 {lab=VSS}
N 2470 20 2470 120 {lab=RWL}
N 2580 -60 2580 -20 {lab=HEADER_OFF}
N 2550 20 2550 220 {lab=VSS}
N 2580 20 2580 220 {lab=VSS}
N 2610 20 2610 120 {lab=REL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 1 0 {name=Mclamp_wl0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 1 0 {name=Mclamp_wl1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 1 0 {name=Mclamp_wl2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 1 0 {name=Mclamp_wl3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 1 0 {name=Mclamp_wl4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 1 0 {name=Mclamp_wl5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 1 0 {name=Mclamp_wl6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 1 0 {name=Mclamp_wl7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 1 0 {name=Mclamp_wl8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 1 0 {name=Mclamp_wl9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 1 0 {name=Mclamp_wl10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 1 0 {name=Mclamp_wl11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 1 0 {name=Mclamp_wl12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 1 0 {name=Mclamp_wl13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 1 0 {name=Mclamp_wl14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 1 0 {name=Mclamp_wl15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 1 0 {name=Mclamp_rwl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 1 0 {name=Mclamp_rel l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 0 {name=l5 lab=VSS}
C {ipin.sym} 0 -430 0 0 {name=p1 lab=STBY}
C {iopin.sym} 230 120 1 0 {name=p2 lab=WL0}
C {iopin.sym} 370 120 1 0 {name=p3 lab=WL1}
C {iopin.sym} 510 120 1 0 {name=p4 lab=WL2}
C {iopin.sym} 650 120 1 0 {name=p5 lab=WL3}
C {iopin.sym} 790 120 1 0 {name=p6 lab=WL4}
C {iopin.sym} 930 120 1 0 {name=p7 lab=WL5}
C {iopin.sym} 1070 120 1 0 {name=p8 lab=WL6}
C {iopin.sym} 1210 120 1 0 {name=p9 lab=WL7}
C {iopin.sym} 1350 120 1 0 {name=p10 lab=WL8}
C {iopin.sym} 1490 120 1 0 {name=p11 lab=WL9}
C {iopin.sym} 1630 120 1 0 {name=p12 lab=WL10}
C {iopin.sym} 1770 120 1 0 {name=p13 lab=WL11}
C {iopin.sym} 1910 120 1 0 {name=p14 lab=WL12}
C {iopin.sym} 2050 120 1 0 {name=p15 lab=WL13}
C {iopin.sym} 2190 120 1 0 {name=p16 lab=WL14}
C {iopin.sym} 2330 120 1 0 {name=p17 lab=WL15}
C {iopin.sym} 2470 120 1 0 {name=p18 lab=RWL}
C {iopin.sym} 2610 120 1 0 {name=p19 lab=REL}
C {opin.sym} 360 -700 3 0 {name=p20 lab=STBY_N}
C {iopin.sym} 1240 -400 0 0 {name=p21 lab=VDDP}
C {iopin.sym} 220 -650 2 0 {name=p22 lab=VDD}
C {iopin.sym} 220 -250 2 0 {name=p23 lab=VSS}
