v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row predecoder} -60 -1160 0 0 0.5 0.5 {}
T {address complements, set 0.8 ns before WLEN} -60 -1040 0 0 0.3 0.3 {}
T {A1:A0 decode, settles before WLEN} 860 -330 0 0 0.3 0.3 {}
T {WLEN gate into PA, the timed path} 1340 -330 0 0 0.3 0.3 {}
T {PA drivers} 1800 -330 0 0 0.3 0.3 {}
T {A3:A2 predecode into PB} 860 3020 0 0 0.3 0.3 {}
T {PB drivers} 1340 3020 0 0 0.3 0.3 {}
T {drives two decode inputs, not critical} 760 -720 0 0 0.2 0.2 {}
T {series pair, DEC has 0.8 ns to rise} 1100 -260 0 0 0.2 0.2 {}
T {DEC has 0.8 ns to fall} 860 -230 0 0 0.2 0.2 {}
T {2.5 um, PA_N rises fast when WLEN falls, so the wordline closes in time} 1560 -200 0 0 0.2 0.2 {}
T {WLEN on top, pulls PA_N down fast} 1560 -175 0 0 0.2 0.2 {}
T {DEC is static by the time WLEN rises} 1560 -150 0 0 0.2 0.2 {}
T {10 um for the four row NAND inputs, grown for their fall path, and 40 um of wire} 1840 -125 0 0 0.2 0.2 {}
T {3 um, PA falls as fast as it rises} 1840 -100 0 0 0.2 0.2 {}
T {address path, not critical} 1080 3150 0 0 0.2 0.2 {}
T {settles 0.8 ns before WLEN} 1340 3180 0 0 0.2 0.2 {}
N -60 -620 180 -620 {lab=A0}
N 180 -700 180 -540 {lab=A0}
N 180 -700 220 -700 {lab=A0}
N 180 -540 220 -540 {lab=A0}
N 260 -800 310 -800 {lab=VDD}
N 260 -800 260 -730 {lab=VDD}
N 260 -700 310 -700 {lab=VDD}
N 310 -700 310 -800 {lab=VDD}
N 260 -670 260 -570 {lab=A0_N}
N 260 -620 360 -620 {lab=A0_N}
N 260 -510 260 -480 {lab=VSS}
N 260 -540 310 -540 {lab=VSS}
N 310 -540 310 -480 {lab=VSS}
N 260 -480 310 -480 {lab=VSS}
N -60 -860 460 -860 {lab=A1}
N 460 -620 540 -620 {lab=A1}
N 540 -700 540 -540 {lab=A1}
N 540 -700 580 -700 {lab=A1}
N 540 -540 580 -540 {lab=A1}
N 620 -800 670 -800 {lab=VDD}
N 620 -800 620 -730 {lab=VDD}
N 620 -700 670 -700 {lab=VDD}
N 670 -700 670 -800 {lab=VDD}
N 620 -670 620 -570 {lab=A1_N}
N 620 -620 720 -620 {lab=A1_N}
N 620 -510 620 -480 {lab=VSS}
N 620 -540 670 -540 {lab=VSS}
N 670 -540 670 -480 {lab=VSS}
N 620 -480 670 -480 {lab=VSS}
N 100 -620 100 1420 {lab=A0}
N 360 -620 360 2020 {lab=A0_N}
N 460 -860 460 700 {lab=A1}
N 720 -620 720 1900 {lab=A1_N}
N 1500 -60 1500 2060 {lab=WLEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -700 0 0 {name=Ma0_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -540 0 0 {name=Ma0_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=Ma1_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=Ma1_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -800 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 620 -480 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 360 -400 0 0 {name=l55 lab=A0_N}
C {lab_wire.sym} 720 -400 0 0 {name=l56 lab=A1_N}
N 460 100 1120 100 {lab=A1}
N 860 100 860 380 {lab=A1}
N 860 380 900 380 {lab=A1}
N 100 220 1120 220 {lab=A0}
N 1080 220 1080 380 {lab=A0}
N 1080 380 1120 380 {lab=A0}
N 1160 0 1450 0 {lab=VDD}
N 1160 0 1160 70 {lab=VDD}
N 1160 100 1210 100 {lab=VDD}
N 1160 220 1210 220 {lab=VDD}
N 1210 220 1210 0 {lab=VDD}
N 1400 0 1400 70 {lab=VDD}
N 1400 100 1450 100 {lab=VDD}
N 1450 100 1450 0 {lab=VDD}
N 1160 130 1160 190 {lab=DEC0_M}
N 1160 250 1160 300 {lab=DEC0}
N 1160 300 1160 350 {lab=DEC0}
N 940 300 940 350 {lab=DEC0}
N 940 300 1540 300 {lab=DEC0}
N 1540 300 1540 380 {lab=DEC0}
N 1540 380 1580 380 {lab=DEC0}
N 1340 100 1340 300 {lab=DEC0}
N 1340 100 1360 100 {lab=DEC0}
N 940 480 1210 480 {lab=VSS}
N 940 410 940 480 {lab=VSS}
N 940 380 990 380 {lab=VSS}
N 990 380 990 480 {lab=VSS}
N 1160 410 1160 480 {lab=VSS}
N 1160 380 1210 380 {lab=VSS}
N 1210 380 1210 480 {lab=VSS}
N 1500 100 1580 100 {lab=WLEN}
N 1500 260 1580 260 {lab=WLEN}
N 1400 130 1400 180 {lab=PA0_N}
N 1400 180 1620 180 {lab=PA0_N}
N 1620 130 1620 230 {lab=PA0_N}
N 1620 180 1800 180 {lab=PA0_N}
N 1800 100 1800 380 {lab=PA0_N}
N 1800 100 1860 100 {lab=PA0_N}
N 1800 380 1860 380 {lab=PA0_N}
N 1620 290 1620 350 {lab=PA0_S}
N 1620 0 1950 0 {lab=VDD}
N 1620 0 1620 70 {lab=VDD}
N 1620 100 1670 100 {lab=VDD}
N 1670 100 1670 0 {lab=VDD}
N 1900 0 1900 70 {lab=VDD}
N 1900 100 1950 100 {lab=VDD}
N 1950 100 1950 0 {lab=VDD}
N 1620 480 1950 480 {lab=VSS}
N 1620 410 1620 480 {lab=VSS}
N 1620 260 1670 260 {lab=VSS}
N 1620 380 1670 380 {lab=VSS}
N 1670 260 1670 480 {lab=VSS}
N 1900 410 1900 480 {lab=VSS}
N 1900 380 1950 380 {lab=VSS}
N 1950 380 1950 480 {lab=VSS}
N 1900 130 1900 350 {lab=PA0}
N 1900 240 2020 240 {lab=PA0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=Mdec0_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=Mdec0_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 0 {name=Mdec0_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 380 0 0 {name=Mdec0_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=Mpa0_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=Mpa0_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=Mpa0_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 380 0 0 {name=Mpa0_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 100 0 0 {name=Mpa0_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 380 0 0 {name=Mpa0_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 940 480 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1620 480 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 1160 160 0 0 {name=l7 lab=DEC0_M}
C {lab_wire.sym} 1280 300 0 0 {name=l8 lab=DEC0}
C {lab_wire.sym} 1740 180 0 0 {name=l9 lab=PA0_N}
C {lab_wire.sym} 1620 320 0 0 {name=l10 lab=PA0_S}
N 460 700 1120 700 {lab=A1}
N 860 700 860 980 {lab=A1}
N 860 980 900 980 {lab=A1}
N 360 820 1120 820 {lab=A0_N}
N 1080 820 1080 980 {lab=A0_N}
N 1080 980 1120 980 {lab=A0_N}
N 1160 600 1450 600 {lab=VDD}
N 1160 600 1160 670 {lab=VDD}
N 1160 700 1210 700 {lab=VDD}
N 1160 820 1210 820 {lab=VDD}
N 1210 820 1210 600 {lab=VDD}
N 1400 600 1400 670 {lab=VDD}
N 1400 700 1450 700 {lab=VDD}
N 1450 700 1450 600 {lab=VDD}
N 1160 730 1160 790 {lab=DEC1_M}
N 1160 850 1160 900 {lab=DEC1}
N 1160 900 1160 950 {lab=DEC1}
N 940 900 940 950 {lab=DEC1}
N 940 900 1540 900 {lab=DEC1}
N 1540 900 1540 980 {lab=DEC1}
N 1540 980 1580 980 {lab=DEC1}
N 1340 700 1340 900 {lab=DEC1}
N 1340 700 1360 700 {lab=DEC1}
N 940 1080 1210 1080 {lab=VSS}
N 940 1010 940 1080 {lab=VSS}
N 940 980 990 980 {lab=VSS}
N 990 980 990 1080 {lab=VSS}
N 1160 1010 1160 1080 {lab=VSS}
N 1160 980 1210 980 {lab=VSS}
N 1210 980 1210 1080 {lab=VSS}
N 1500 700 1580 700 {lab=WLEN}
N 1500 860 1580 860 {lab=WLEN}
N 1400 730 1400 780 {lab=PA1_N}
N 1400 780 1620 780 {lab=PA1_N}
N 1620 730 1620 830 {lab=PA1_N}
N 1620 780 1800 780 {lab=PA1_N}
N 1800 700 1800 980 {lab=PA1_N}
N 1800 700 1860 700 {lab=PA1_N}
N 1800 980 1860 980 {lab=PA1_N}
N 1620 890 1620 950 {lab=PA1_S}
N 1620 600 1950 600 {lab=VDD}
N 1620 600 1620 670 {lab=VDD}
N 1620 700 1670 700 {lab=VDD}
N 1670 700 1670 600 {lab=VDD}
N 1900 600 1900 670 {lab=VDD}
N 1900 700 1950 700 {lab=VDD}
N 1950 700 1950 600 {lab=VDD}
N 1620 1080 1950 1080 {lab=VSS}
N 1620 1010 1620 1080 {lab=VSS}
N 1620 860 1670 860 {lab=VSS}
N 1620 980 1670 980 {lab=VSS}
N 1670 860 1670 1080 {lab=VSS}
N 1900 1010 1900 1080 {lab=VSS}
N 1900 980 1950 980 {lab=VSS}
N 1950 980 1950 1080 {lab=VSS}
N 1900 730 1900 950 {lab=PA1}
N 1900 840 2020 840 {lab=PA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 700 0 0 {name=Mdec1_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 820 0 0 {name=Mdec1_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 980 0 0 {name=Mdec1_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 980 0 0 {name=Mdec1_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mpa1_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 700 0 0 {name=Mpa1_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 860 0 0 {name=Mpa1_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 980 0 0 {name=Mpa1_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 700 0 0 {name=Mpa1_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 980 0 0 {name=Mpa1_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 600 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 940 1080 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1620 1080 0 0 {name=l14 lab=VSS}
C {lab_wire.sym} 1160 760 0 0 {name=l15 lab=DEC1_M}
C {lab_wire.sym} 1280 900 0 0 {name=l16 lab=DEC1}
C {lab_wire.sym} 1740 780 0 0 {name=l17 lab=PA1_N}
C {lab_wire.sym} 1620 920 0 0 {name=l18 lab=PA1_S}
N 720 1300 1120 1300 {lab=A1_N}
N 860 1300 860 1580 {lab=A1_N}
N 860 1580 900 1580 {lab=A1_N}
N 100 1420 1120 1420 {lab=A0}
N 1080 1420 1080 1580 {lab=A0}
N 1080 1580 1120 1580 {lab=A0}
N 1160 1200 1450 1200 {lab=VDD}
N 1160 1200 1160 1270 {lab=VDD}
N 1160 1300 1210 1300 {lab=VDD}
N 1160 1420 1210 1420 {lab=VDD}
N 1210 1420 1210 1200 {lab=VDD}
N 1400 1200 1400 1270 {lab=VDD}
N 1400 1300 1450 1300 {lab=VDD}
N 1450 1300 1450 1200 {lab=VDD}
N 1160 1330 1160 1390 {lab=DEC2_M}
N 1160 1450 1160 1500 {lab=DEC2}
N 1160 1500 1160 1550 {lab=DEC2}
N 940 1500 940 1550 {lab=DEC2}
N 940 1500 1540 1500 {lab=DEC2}
N 1540 1500 1540 1580 {lab=DEC2}
N 1540 1580 1580 1580 {lab=DEC2}
N 1340 1300 1340 1500 {lab=DEC2}
N 1340 1300 1360 1300 {lab=DEC2}
N 940 1680 1210 1680 {lab=VSS}
N 940 1610 940 1680 {lab=VSS}
N 940 1580 990 1580 {lab=VSS}
N 990 1580 990 1680 {lab=VSS}
N 1160 1610 1160 1680 {lab=VSS}
N 1160 1580 1210 1580 {lab=VSS}
N 1210 1580 1210 1680 {lab=VSS}
N 1500 1300 1580 1300 {lab=WLEN}
N 1500 1460 1580 1460 {lab=WLEN}
N 1400 1330 1400 1380 {lab=PA2_N}
N 1400 1380 1620 1380 {lab=PA2_N}
N 1620 1330 1620 1430 {lab=PA2_N}
N 1620 1380 1800 1380 {lab=PA2_N}
N 1800 1300 1800 1580 {lab=PA2_N}
N 1800 1300 1860 1300 {lab=PA2_N}
N 1800 1580 1860 1580 {lab=PA2_N}
N 1620 1490 1620 1550 {lab=PA2_S}
N 1620 1200 1950 1200 {lab=VDD}
N 1620 1200 1620 1270 {lab=VDD}
N 1620 1300 1670 1300 {lab=VDD}
N 1670 1300 1670 1200 {lab=VDD}
N 1900 1200 1900 1270 {lab=VDD}
N 1900 1300 1950 1300 {lab=VDD}
N 1950 1300 1950 1200 {lab=VDD}
N 1620 1680 1950 1680 {lab=VSS}
N 1620 1610 1620 1680 {lab=VSS}
N 1620 1460 1670 1460 {lab=VSS}
N 1620 1580 1670 1580 {lab=VSS}
N 1670 1460 1670 1680 {lab=VSS}
N 1900 1610 1900 1680 {lab=VSS}
N 1900 1580 1950 1580 {lab=VSS}
N 1950 1580 1950 1680 {lab=VSS}
N 1900 1330 1900 1550 {lab=PA2}
N 1900 1440 2020 1440 {lab=PA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1300 0 0 {name=Mdec2_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1420 0 0 {name=Mdec2_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1580 0 0 {name=Mdec2_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1580 0 0 {name=Mdec2_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=Mpa2_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1300 0 0 {name=Mpa2_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=Mpa2_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1580 0 0 {name=Mpa2_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1300 0 0 {name=Mpa2_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1580 0 0 {name=Mpa2_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 940 1680 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1620 1680 0 0 {name=l22 lab=VSS}
C {lab_wire.sym} 1160 1360 0 0 {name=l23 lab=DEC2_M}
C {lab_wire.sym} 1280 1500 0 0 {name=l24 lab=DEC2}
C {lab_wire.sym} 1740 1380 0 0 {name=l25 lab=PA2_N}
C {lab_wire.sym} 1620 1520 0 0 {name=l26 lab=PA2_S}
N 720 1900 1120 1900 {lab=A1_N}
N 860 1900 860 2180 {lab=A1_N}
N 860 2180 900 2180 {lab=A1_N}
N 360 2020 1120 2020 {lab=A0_N}
N 1080 2020 1080 2180 {lab=A0_N}
N 1080 2180 1120 2180 {lab=A0_N}
N 1160 1800 1450 1800 {lab=VDD}
N 1160 1800 1160 1870 {lab=VDD}
N 1160 1900 1210 1900 {lab=VDD}
N 1160 2020 1210 2020 {lab=VDD}
N 1210 2020 1210 1800 {lab=VDD}
N 1400 1800 1400 1870 {lab=VDD}
N 1400 1900 1450 1900 {lab=VDD}
N 1450 1900 1450 1800 {lab=VDD}
N 1160 1930 1160 1990 {lab=DEC3_M}
N 1160 2050 1160 2100 {lab=DEC3}
N 1160 2100 1160 2150 {lab=DEC3}
N 940 2100 940 2150 {lab=DEC3}
N 940 2100 1540 2100 {lab=DEC3}
N 1540 2100 1540 2180 {lab=DEC3}
N 1540 2180 1580 2180 {lab=DEC3}
N 1340 1900 1340 2100 {lab=DEC3}
N 1340 1900 1360 1900 {lab=DEC3}
N 940 2280 1210 2280 {lab=VSS}
N 940 2210 940 2280 {lab=VSS}
N 940 2180 990 2180 {lab=VSS}
N 990 2180 990 2280 {lab=VSS}
N 1160 2210 1160 2280 {lab=VSS}
N 1160 2180 1210 2180 {lab=VSS}
N 1210 2180 1210 2280 {lab=VSS}
N 1500 1900 1580 1900 {lab=WLEN}
N 1500 2060 1580 2060 {lab=WLEN}
N 1400 1930 1400 1980 {lab=PA3_N}
N 1400 1980 1620 1980 {lab=PA3_N}
N 1620 1930 1620 2030 {lab=PA3_N}
N 1620 1980 1800 1980 {lab=PA3_N}
N 1800 1900 1800 2180 {lab=PA3_N}
N 1800 1900 1860 1900 {lab=PA3_N}
N 1800 2180 1860 2180 {lab=PA3_N}
N 1620 2090 1620 2150 {lab=PA3_S}
N 1620 1800 1950 1800 {lab=VDD}
N 1620 1800 1620 1870 {lab=VDD}
N 1620 1900 1670 1900 {lab=VDD}
N 1670 1900 1670 1800 {lab=VDD}
N 1900 1800 1900 1870 {lab=VDD}
N 1900 1900 1950 1900 {lab=VDD}
N 1950 1900 1950 1800 {lab=VDD}
N 1620 2280 1950 2280 {lab=VSS}
N 1620 2210 1620 2280 {lab=VSS}
N 1620 2060 1670 2060 {lab=VSS}
N 1620 2180 1670 2180 {lab=VSS}
N 1670 2060 1670 2280 {lab=VSS}
N 1900 2210 1900 2280 {lab=VSS}
N 1900 2180 1950 2180 {lab=VSS}
N 1950 2180 1950 2280 {lab=VSS}
N 1900 1930 1900 2150 {lab=PA3}
N 1900 2040 2020 2040 {lab=PA3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1900 0 0 {name=Mdec3_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2020 0 0 {name=Mdec3_p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2180 0 0 {name=Mdec3_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2180 0 0 {name=Mdec3_n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=Mpa3_nand_pw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1900 0 0 {name=Mpa3_nand_pd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2060 0 0 {name=Mpa3_nand_nw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=Mpa3_nand_nd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1900 0 0 {name=Mpa3_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2180 0 0 {name=Mpa3_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1800 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 940 2280 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 2280 0 0 {name=l30 lab=VSS}
C {lab_wire.sym} 1160 1960 0 0 {name=l31 lab=DEC3_M}
C {lab_wire.sym} 1280 2100 0 0 {name=l32 lab=DEC3}
C {lab_wire.sym} 1740 1980 0 0 {name=l33 lab=PA3_N}
C {lab_wire.sym} 1620 2120 0 0 {name=l34 lab=PA3_S}
N -60 2680 180 2680 {lab=A2}
N 180 2600 180 2760 {lab=A2}
N 180 2600 220 2600 {lab=A2}
N 180 2760 220 2760 {lab=A2}
N 260 2500 310 2500 {lab=VDD}
N 260 2500 260 2570 {lab=VDD}
N 260 2600 310 2600 {lab=VDD}
N 310 2600 310 2500 {lab=VDD}
N 260 2630 260 2730 {lab=A2_N}
N 260 2680 360 2680 {lab=A2_N}
N 260 2790 260 2820 {lab=VSS}
N 260 2760 310 2760 {lab=VSS}
N 310 2760 310 2820 {lab=VSS}
N 260 2820 310 2820 {lab=VSS}
N -60 2440 460 2440 {lab=A3}
N 460 2680 540 2680 {lab=A3}
N 540 2600 540 2760 {lab=A3}
N 540 2600 580 2600 {lab=A3}
N 540 2760 580 2760 {lab=A3}
N 620 2500 670 2500 {lab=VDD}
N 620 2500 620 2570 {lab=VDD}
N 620 2600 670 2600 {lab=VDD}
N 670 2600 670 2500 {lab=VDD}
N 620 2630 620 2730 {lab=A3_N}
N 620 2680 720 2680 {lab=A3_N}
N 620 2790 620 2820 {lab=VSS}
N 620 2760 670 2760 {lab=VSS}
N 670 2760 670 2820 {lab=VSS}
N 620 2820 670 2820 {lab=VSS}
N 100 2680 100 5480 {lab=A2}
N 360 2680 360 4880 {lab=A2_N}
N 460 2440 460 5360 {lab=A3}
N 720 2680 720 4160 {lab=A3_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2600 0 0 {name=Ma2_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2760 0 0 {name=Ma2_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=Ma3_inv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2760 0 0 {name=Ma3_inv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2500 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 260 2820 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 620 2500 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 2820 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} 360 2900 0 0 {name=l57 lab=A2_N}
C {lab_wire.sym} 720 2900 0 0 {name=l58 lab=A3_N}
N 720 3560 1080 3560 {lab=A3_N}
N 1040 3400 1040 3560 {lab=A3_N}
N 1040 3400 1080 3400 {lab=A3_N}
N 360 3680 1080 3680 {lab=A2_N}
N 860 3400 860 3680 {lab=A2_N}
N 860 3400 900 3400 {lab=A2_N}
N 940 3300 1450 3300 {lab=VDD}
N 940 3300 940 3370 {lab=VDD}
N 940 3400 990 3400 {lab=VDD}
N 990 3400 990 3300 {lab=VDD}
N 1120 3300 1120 3370 {lab=VDD}
N 1120 3400 1170 3400 {lab=VDD}
N 1170 3400 1170 3300 {lab=VDD}
N 1400 3300 1400 3370 {lab=VDD}
N 1400 3400 1450 3400 {lab=VDD}
N 1450 3400 1450 3300 {lab=VDD}
N 940 3430 940 3480 {lab=PB0_N}
N 940 3480 1120 3480 {lab=PB0_N}
N 1120 3430 1120 3530 {lab=PB0_N}
N 1120 3480 1300 3480 {lab=PB0_N}
N 1300 3400 1300 3680 {lab=PB0_N}
N 1300 3400 1360 3400 {lab=PB0_N}
N 1300 3680 1360 3680 {lab=PB0_N}
N 1120 3590 1120 3650 {lab=PB0_S}
N 1120 3780 1450 3780 {lab=VSS}
N 1120 3710 1120 3780 {lab=VSS}
N 1120 3560 1170 3560 {lab=VSS}
N 1120 3680 1170 3680 {lab=VSS}
N 1170 3560 1170 3780 {lab=VSS}
N 1400 3710 1400 3780 {lab=VSS}
N 1400 3680 1450 3680 {lab=VSS}
N 1450 3680 1450 3780 {lab=VSS}
N 1400 3430 1400 3650 {lab=PB0}
N 1400 3540 1520 3540 {lab=PB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3400 0 0 {name=Mpb0_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3400 0 0 {name=Mpb0_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3560 0 0 {name=Mpb0_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3680 0 0 {name=Mpb0_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3400 0 0 {name=Mpb0_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3680 0 0 {name=Mpb0_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3300 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1120 3780 0 0 {name=l40 lab=VSS}
C {lab_wire.sym} 1240 3480 0 0 {name=l41 lab=PB0_N}
C {lab_wire.sym} 1120 3620 0 0 {name=l42 lab=PB0_S}
N 720 4160 1080 4160 {lab=A3_N}
N 1040 4000 1040 4160 {lab=A3_N}
N 1040 4000 1080 4000 {lab=A3_N}
N 100 4280 1080 4280 {lab=A2}
N 860 4000 860 4280 {lab=A2}
N 860 4000 900 4000 {lab=A2}
N 940 3900 1450 3900 {lab=VDD}
N 940 3900 940 3970 {lab=VDD}
N 940 4000 990 4000 {lab=VDD}
N 990 4000 990 3900 {lab=VDD}
N 1120 3900 1120 3970 {lab=VDD}
N 1120 4000 1170 4000 {lab=VDD}
N 1170 4000 1170 3900 {lab=VDD}
N 1400 3900 1400 3970 {lab=VDD}
N 1400 4000 1450 4000 {lab=VDD}
N 1450 4000 1450 3900 {lab=VDD}
N 940 4030 940 4080 {lab=PB1_N}
N 940 4080 1120 4080 {lab=PB1_N}
N 1120 4030 1120 4130 {lab=PB1_N}
N 1120 4080 1300 4080 {lab=PB1_N}
N 1300 4000 1300 4280 {lab=PB1_N}
N 1300 4000 1360 4000 {lab=PB1_N}
N 1300 4280 1360 4280 {lab=PB1_N}
N 1120 4190 1120 4250 {lab=PB1_S}
N 1120 4380 1450 4380 {lab=VSS}
N 1120 4310 1120 4380 {lab=VSS}
N 1120 4160 1170 4160 {lab=VSS}
N 1120 4280 1170 4280 {lab=VSS}
N 1170 4160 1170 4380 {lab=VSS}
N 1400 4310 1400 4380 {lab=VSS}
N 1400 4280 1450 4280 {lab=VSS}
N 1450 4280 1450 4380 {lab=VSS}
N 1400 4030 1400 4250 {lab=PB1}
N 1400 4140 1520 4140 {lab=PB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4000 0 0 {name=Mpb1_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 4000 0 0 {name=Mpb1_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4160 0 0 {name=Mpb1_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4280 0 0 {name=Mpb1_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 4000 0 0 {name=Mpb1_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 4280 0 0 {name=Mpb1_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3900 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1120 4380 0 0 {name=l44 lab=VSS}
C {lab_wire.sym} 1240 4080 0 0 {name=l45 lab=PB1_N}
C {lab_wire.sym} 1120 4220 0 0 {name=l46 lab=PB1_S}
N 460 4760 1080 4760 {lab=A3}
N 1040 4600 1040 4760 {lab=A3}
N 1040 4600 1080 4600 {lab=A3}
N 360 4880 1080 4880 {lab=A2_N}
N 860 4600 860 4880 {lab=A2_N}
N 860 4600 900 4600 {lab=A2_N}
N 940 4500 1450 4500 {lab=VDD}
N 940 4500 940 4570 {lab=VDD}
N 940 4600 990 4600 {lab=VDD}
N 990 4600 990 4500 {lab=VDD}
N 1120 4500 1120 4570 {lab=VDD}
N 1120 4600 1170 4600 {lab=VDD}
N 1170 4600 1170 4500 {lab=VDD}
N 1400 4500 1400 4570 {lab=VDD}
N 1400 4600 1450 4600 {lab=VDD}
N 1450 4600 1450 4500 {lab=VDD}
N 940 4630 940 4680 {lab=PB2_N}
N 940 4680 1120 4680 {lab=PB2_N}
N 1120 4630 1120 4730 {lab=PB2_N}
N 1120 4680 1300 4680 {lab=PB2_N}
N 1300 4600 1300 4880 {lab=PB2_N}
N 1300 4600 1360 4600 {lab=PB2_N}
N 1300 4880 1360 4880 {lab=PB2_N}
N 1120 4790 1120 4850 {lab=PB2_S}
N 1120 4980 1450 4980 {lab=VSS}
N 1120 4910 1120 4980 {lab=VSS}
N 1120 4760 1170 4760 {lab=VSS}
N 1120 4880 1170 4880 {lab=VSS}
N 1170 4760 1170 4980 {lab=VSS}
N 1400 4910 1400 4980 {lab=VSS}
N 1400 4880 1450 4880 {lab=VSS}
N 1450 4880 1450 4980 {lab=VSS}
N 1400 4630 1400 4850 {lab=PB2}
N 1400 4740 1520 4740 {lab=PB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4600 0 0 {name=Mpb2_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 4600 0 0 {name=Mpb2_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4760 0 0 {name=Mpb2_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4880 0 0 {name=Mpb2_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 4600 0 0 {name=Mpb2_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 4880 0 0 {name=Mpb2_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 4500 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1120 4980 0 0 {name=l48 lab=VSS}
C {lab_wire.sym} 1240 4680 0 0 {name=l49 lab=PB2_N}
C {lab_wire.sym} 1120 4820 0 0 {name=l50 lab=PB2_S}
N 460 5360 1080 5360 {lab=A3}
N 1040 5200 1040 5360 {lab=A3}
N 1040 5200 1080 5200 {lab=A3}
N 100 5480 1080 5480 {lab=A2}
N 860 5200 860 5480 {lab=A2}
N 860 5200 900 5200 {lab=A2}
N 940 5100 1450 5100 {lab=VDD}
N 940 5100 940 5170 {lab=VDD}
N 940 5200 990 5200 {lab=VDD}
N 990 5200 990 5100 {lab=VDD}
N 1120 5100 1120 5170 {lab=VDD}
N 1120 5200 1170 5200 {lab=VDD}
N 1170 5200 1170 5100 {lab=VDD}
N 1400 5100 1400 5170 {lab=VDD}
N 1400 5200 1450 5200 {lab=VDD}
N 1450 5200 1450 5100 {lab=VDD}
N 940 5230 940 5280 {lab=PB3_N}
N 940 5280 1120 5280 {lab=PB3_N}
N 1120 5230 1120 5330 {lab=PB3_N}
N 1120 5280 1300 5280 {lab=PB3_N}
N 1300 5200 1300 5480 {lab=PB3_N}
N 1300 5200 1360 5200 {lab=PB3_N}
N 1300 5480 1360 5480 {lab=PB3_N}
N 1120 5390 1120 5450 {lab=PB3_S}
N 1120 5580 1450 5580 {lab=VSS}
N 1120 5510 1120 5580 {lab=VSS}
N 1120 5360 1170 5360 {lab=VSS}
N 1120 5480 1170 5480 {lab=VSS}
N 1170 5360 1170 5580 {lab=VSS}
N 1400 5510 1400 5580 {lab=VSS}
N 1400 5480 1450 5480 {lab=VSS}
N 1450 5480 1450 5580 {lab=VSS}
N 1400 5230 1400 5450 {lab=PB3}
N 1400 5340 1520 5340 {lab=PB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 5200 0 0 {name=Mpb3_nand_p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 5200 0 0 {name=Mpb3_nand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 5360 0 0 {name=Mpb3_nand_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 5480 0 0 {name=Mpb3_nand_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 5200 0 0 {name=Mpb3_drv_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 5480 0 0 {name=Mpb3_drv_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 5100 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 5580 0 0 {name=l52 lab=VSS}
C {lab_wire.sym} 1240 5280 0 0 {name=l53 lab=PB3_N}
C {lab_wire.sym} 1120 5420 0 0 {name=l54 lab=PB3_S}
C {ipin.sym} -60 -620 0 0 {name=p1 lab=A0}
C {ipin.sym} -60 -860 0 0 {name=p2 lab=A1}
C {ipin.sym} -60 2680 0 0 {name=p3 lab=A2}
C {ipin.sym} -60 2440 0 0 {name=p4 lab=A3}
C {ipin.sym} 1500 -60 1 0 {name=p5 lab=WLEN}
C {opin.sym} 2020 240 0 0 {name=p6 lab=PA0}
C {opin.sym} 2020 840 0 0 {name=p7 lab=PA1}
C {opin.sym} 2020 1440 0 0 {name=p8 lab=PA2}
C {opin.sym} 2020 2040 0 0 {name=p9 lab=PA3}
C {opin.sym} 1520 3540 0 0 {name=p10 lab=PB0}
C {opin.sym} 1520 4140 0 0 {name=p11 lab=PB1}
C {opin.sym} 1520 4740 0 0 {name=p12 lab=PB2}
C {opin.sym} 1520 5340 0 0 {name=p13 lab=PB3}
C {iopin.sym} 260 -800 2 0 {name=p14 lab=VDD}
C {iopin.sym} 260 -480 2 0 {name=p15 lab=VSS}
