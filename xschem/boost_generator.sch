v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boost generator} -240 -420 0 0 0.5 0.5 {}
T {arm on WE and ASSIST} -40 -300 0 0 0.3 0.3 {}
T {replica predecoded line, sized as the PA gate and driver} 680 -300 0 0 0.3 0.3 {}
T {replica row, sized as row_driver} 1640 -300 0 0 0.3 0.3 {}
T {delay chain} 2680 -300 0 0 0.3 0.3 {}
T {reset-dominant set-reset gate, FIRE_N = !((TAP | FIRE) & PRE_N)} 3700 -300 0 0 0.3 0.3 {}
T {release path, one stage shorter than the boost path} 4360 -300 0 0 0.3 0.3 {}
T {boost path} 4360 900 0 0 0.3 0.3 {}
T {static, set 0.8 ns before WLEN} -40 -230 0 0 0.2 0.2 {}
T {drives one replica gate input} 360 -230 0 0 0.2 0.2 {}
T {2.5 um as in the PA gate} 680 -230 0 0 0.2 0.2 {}
T {4 um as in the PA gate, WLEN on top} 680 430 0 0 0.2 0.2 {}
T {10 um p and 3 um n
as the PA driver} 1080 -230 0 0 0.2 0.2 {}
T {three more row NAND inputs,
as on a PA line} 1320 -230 0 0 0.2 0.2 {}
T {40 um predecoded line, estimate} 1480 430 0 0 0.2 0.2 {}
T {as row_driver, PB input tied high} 1640 -230 0 0 0.2 0.2 {}
T {as row_driver} 2040 -230 0 0 0.2 0.2 {}
T {32 access gates of a row,
half with both ends high} 2280 -230 0 0 0.2 0.2 {}
T {16 wordline tracks of the drawn column,
1.27 fF each} 2440 430 0 0 0.2 0.2 {}
T {small, adds little
to the replica load} 2680 -230 0 0 0.2 0.2 {}
T {0.38 um long, places the boost edge
0.8 ns after the wordline at tt 1.0 V} 2920 -230 0 0 0.2 0.2 {}
T {sharpens the slow chain edge} 3400 -230 0 0 0.2 0.2 {}
T {set input, 2 um n
pulls FIRE_N down} 3740 -230 0 0 0.2 0.2 {}
T {reset input, 2 um p so that BIT_EN
and REL are back before the next
PRE_N rise at ss 0.9 V} 3980 -260 0 0 0.2 0.2 {}
T {feedback, 0.3 um n
only holds FIRE_N low} 3840 430 0 0 0.2 0.2 {}
T {small feedback inverter} 4120 800 0 0 0.2 0.2 {}
T {first release stage, wide for
matching against BIT1} 4360 -230 0 0 0.2 0.2 {}
T {drives the REL driver gate} 4600 -230 0 0 0.2 0.2 {}
T {18 um p for 16 write-driver NOR inputs
and the REL wire of the drawn pitch,
so PASS is off before BIT_EN leaves
90 % at ss 0.9 V, 4 um n returns REL
in precharge} 4840 -260 0 0 0.2 0.2 {}
T {0.32 um channel into the small
BIT2 gate holds the boost edge
behind PASS, a gate delay that
tracks the release path with supply} 4360 940 0 0 0.2 0.2 {}
T {predriver, 3 um p for the reset} 4600 940 0 0 0.2 0.2 {}
T {12 um p, a BIT_EN_N rise sharp
enough for a BIT_EN fall under
60 ps at ss 1.0 V, 3 um n for the
reset} 4840 940 0 0 0.2 0.2 {}
T {26 um n gives a 54 ps fall at
ss 1.0 V into 32 MIMs of 1.5 um
and the wire, 6 um p restores it
in precharge} 5080 940 0 0 0.2 0.2 {}
N -240 -60 4900 -60 {lab=VDD}
N -240 400 3820 400 {lab=VSS}
N 20 -60 20 -30 {lab=VDD}
N 180 -60 180 -30 {lab=VDD}
N -100 70 -20 70 {lab=WE}
N -20 0 -20 140 {lab=WE}
N 20 30 180 30 {lab=ARM_N}
N 20 30 20 110 {lab=ARM_N}
N 20 170 20 210 {lab=ARM_S}
N 20 270 20 400 {lab=VSS}
N -100 320 140 320 {lab=ASSIST}
N 140 0 140 320 {lab=ASSIST}
N 60 240 140 240 {lab=ASSIST}
N 20 0 80 0 {lab=VDD}
N 180 0 240 0 {lab=VDD}
N 20 140 80 140 {lab=VSS}
N -60 240 20 240 {lab=VSS}
N 180 30 180 70 {lab=ARM_N}
N 180 70 380 70 {lab=ARM_N}
N 420 -60 420 -30 {lab=VDD}
N 380 0 380 140 {lab=ARM_N}
N 420 30 420 110 {lab=ARM}
N 420 170 420 400 {lab=VSS}
N 420 0 480 0 {lab=VDD}
N 420 140 480 140 {lab=VSS}
N 420 70 540 70 {lab=ARM}
N 540 70 540 320 {lab=ARM}
N 540 320 860 320 {lab=ARM}
N 740 -60 740 -30 {lab=VDD}
N 900 -60 900 -30 {lab=VDD}
N 640 70 700 70 {lab=WLEN}
N 700 0 700 140 {lab=WLEN}
N 740 30 900 30 {lab=RPA_N}
N 740 30 740 110 {lab=RPA_N}
N 740 170 740 210 {lab=RPA_S}
N 740 270 740 400 {lab=VSS}
N 860 0 860 320 {lab=ARM}
N 780 240 860 240 {lab=ARM}
N 740 0 800 0 {lab=VDD}
N 900 0 960 0 {lab=VDD}
N 740 140 800 140 {lab=VSS}
N 660 240 740 240 {lab=VSS}
N 900 30 900 70 {lab=RPA_N}
N 900 70 1100 70 {lab=RPA_N}
N 1140 -60 1140 -30 {lab=VDD}
N 1100 0 1100 140 {lab=RPA_N}
N 1140 30 1140 110 {lab=RPA}
N 1140 170 1140 400 {lab=VSS}
N 1140 0 1200 0 {lab=VDD}
N 1140 140 1200 140 {lab=VSS}
N 1140 70 1340 70 {lab=RPA}
N 1380 -60 1380 -30 {lab=VDD}
N 1340 0 1340 140 {lab=RPA}
N 1380 170 1380 400 {lab=VSS}
N 1380 0 1440 0 {lab=VDD}
N 1380 30 1440 30 {lab=VDD}
N 1380 110 1440 110 {lab=VSS}
N 1380 140 1440 140 {lab=VSS}
N 1340 70 1520 70 {lab=RPA}
N 1520 70 1520 110 {lab=RPA}
N 1520 170 1520 400 {lab=VSS}
N 1520 70 1660 70 {lab=RPA}
N 1700 -60 1700 -30 {lab=VDD}
N 1860 -60 1860 -30 {lab=VDD}
N 1660 0 1660 140 {lab=RPA}
N 1700 30 1860 30 {lab=RWL_N}
N 1700 30 1700 110 {lab=RWL_N}
N 1700 170 1700 210 {lab=RWL_S}
N 1700 270 1700 400 {lab=VSS}
N 1820 -60 1820 240 {lab=VDD}
N 1740 240 1820 240 {lab=VDD}
N 1700 0 1760 0 {lab=VDD}
N 1860 0 1920 0 {lab=VDD}
N 1700 140 1760 140 {lab=VSS}
N 1620 240 1700 240 {lab=VSS}
N 1860 30 1860 70 {lab=RWL_N}
N 1860 70 2060 70 {lab=RWL_N}
N 2100 -60 2100 -30 {lab=VDD}
N 2060 0 2060 140 {lab=RWL_N}
N 2100 30 2100 110 {lab=RWL}
N 2100 170 2100 400 {lab=VSS}
N 2100 0 2160 0 {lab=VDD}
N 2100 140 2160 140 {lab=VSS}
N 2100 70 2300 70 {lab=RWL}
N 2340 -60 2340 -30 {lab=VDD}
N 2300 0 2300 140 {lab=RWL}
N 2340 170 2340 400 {lab=VSS}
N 2340 0 2400 0 {lab=VSS}
N 2340 30 2400 30 {lab=VDD}
N 2340 110 2400 110 {lab=VSS}
N 2340 140 2400 140 {lab=VSS}
N 2300 70 2480 70 {lab=RWL}
N 2480 70 2480 110 {lab=RWL}
N 2480 170 2480 400 {lab=VSS}
N 2480 70 2700 70 {lab=RWL}
N 2560 70 2560 320 {lab=RWL}
N 2740 -60 2740 -30 {lab=VDD}
N 2700 0 2700 140 {lab=RWL}
N 2740 30 2740 110 {lab=DELAY0}
N 2740 170 2740 400 {lab=VSS}
N 2740 0 2800 0 {lab=VDD}
N 2740 140 2800 140 {lab=VSS}
N 2740 70 2940 70 {lab=DELAY0}
N 2980 -60 2980 -30 {lab=VDD}
N 2940 0 2940 140 {lab=DELAY0}
N 2980 30 2980 110 {lab=DELAY1}
N 2980 170 2980 400 {lab=VSS}
N 2980 0 3040 0 {lab=VDD}
N 2980 140 3040 140 {lab=VSS}
N 2980 70 3180 70 {lab=DELAY1}
N 3220 -60 3220 -30 {lab=VDD}
N 3180 0 3180 140 {lab=DELAY1}
N 3220 30 3220 110 {lab=DELAY2}
N 3220 170 3220 400 {lab=VSS}
N 3220 0 3280 0 {lab=VDD}
N 3220 140 3280 140 {lab=VSS}
N 3220 70 3420 70 {lab=DELAY2}
N 3460 -60 3460 -30 {lab=VDD}
N 3420 0 3420 140 {lab=DELAY2}
N 3460 30 3460 110 {lab=TAP}
N 3460 170 3460 400 {lab=VSS}
N 3460 0 3520 0 {lab=VDD}
N 3460 140 3520 140 {lab=VSS}
N 3460 70 3700 70 {lab=TAP}
N 3700 0 3700 240 {lab=TAP}
N 3700 0 3780 0 {lab=TAP}
N 3700 240 3780 240 {lab=TAP}
N 3820 -60 3820 -30 {lab=VDD}
N 3820 30 3820 70 {lab=SET_M}
N 3820 130 3820 210 {lab=FIRE_N}
N 3820 210 4060 210 {lab=FIRE_N}
N 4060 210 4220 210 {lab=FIRE_N}
N 3820 270 4060 270 {lab=SET_S}
N 3820 270 3820 310 {lab=SET_S}
N 3820 370 3820 400 {lab=VSS}
N 4220 -60 4220 -30 {lab=VDD}
N 4220 30 4220 210 {lab=FIRE_N}
N 3820 0 3880 0 {lab=VDD}
N 3760 100 3820 100 {lab=VDD}
N 3820 240 3880 240 {lab=VSS}
N 4000 240 4060 240 {lab=VSS}
N 3760 340 3820 340 {lab=VSS}
N 4220 0 4280 0 {lab=VDD}
N 3860 100 4100 100 {lab=FIRE}
N 4100 100 4100 650 {lab=FIRE}
N 4180 0 4180 400 {lab=PRE_N}
N 3860 340 4180 340 {lab=PRE_N}
N 4220 70 4300 70 {lab=FIRE_N}
N 4300 70 4300 650 {lab=FIRE_N}
N 4260 580 4260 720 {lab=FIRE_N}
N 4260 650 4300 650 {lab=FIRE_N}
N 4220 610 4220 690 {lab=FIRE}
N 4100 650 4220 650 {lab=FIRE}
N 4220 520 4220 550 {lab=VDD}
N 4220 750 4220 780 {lab=VSS}
N 4160 580 4220 580 {lab=VDD}
N 4160 720 4220 720 {lab=VSS}
N 4300 70 4380 70 {lab=FIRE_N}
N 4420 400 4980 400 {lab=VSS}
N 4420 -60 4420 -30 {lab=VDD}
N 4380 0 4380 140 {lab=FIRE_N}
N 4420 30 4420 110 {lab=REL1}
N 4420 170 4420 400 {lab=VSS}
N 4420 0 4480 0 {lab=VDD}
N 4420 140 4480 140 {lab=VSS}
N 4420 70 4620 70 {lab=REL1}
N 4660 -60 4660 -30 {lab=VDD}
N 4620 0 4620 140 {lab=REL1}
N 4660 30 4660 110 {lab=REL_N}
N 4660 170 4660 400 {lab=VSS}
N 4660 0 4720 0 {lab=VDD}
N 4660 140 4720 140 {lab=VSS}
N 4660 70 4860 70 {lab=REL_N}
N 4900 -60 4900 -30 {lab=VDD}
N 4860 0 4860 140 {lab=REL_N}
N 4900 30 4900 110 {lab=REL}
N 4900 170 4900 400 {lab=VSS}
N 4900 0 4960 0 {lab=VDD}
N 4900 140 4960 140 {lab=VSS}
N 4900 70 5040 70 {lab=REL}
N 4420 520 5200 520 {lab=VDD}
N 4420 860 5200 860 {lab=VSS}
N 4300 650 4380 650 {lab=FIRE_N}
N 4420 520 4420 550 {lab=VDD}
N 4380 580 4380 720 {lab=FIRE_N}
N 4420 610 4420 690 {lab=BIT1}
N 4420 750 4420 860 {lab=VSS}
N 4420 580 4480 580 {lab=VDD}
N 4420 720 4480 720 {lab=VSS}
N 4420 650 4620 650 {lab=BIT1}
N 4660 520 4660 550 {lab=VDD}
N 4620 580 4620 720 {lab=BIT1}
N 4660 610 4660 690 {lab=BIT2}
N 4660 750 4660 860 {lab=VSS}
N 4660 580 4720 580 {lab=VDD}
N 4660 720 4720 720 {lab=VSS}
N 4660 650 4860 650 {lab=BIT2}
N 4900 520 4900 550 {lab=VDD}
N 4860 580 4860 720 {lab=BIT2}
N 4900 610 4900 690 {lab=BIT_EN_N}
N 4900 750 4900 860 {lab=VSS}
N 4900 580 4960 580 {lab=VDD}
N 4900 720 4960 720 {lab=VSS}
N 4900 650 5100 650 {lab=BIT_EN_N}
N 5140 520 5140 550 {lab=VDD}
N 5100 580 5100 720 {lab=BIT_EN_N}
N 5140 610 5140 690 {lab=BIT_EN}
N 5140 750 5140 860 {lab=VSS}
N 5140 580 5200 580 {lab=VDD}
N 5140 720 5200 720 {lab=VSS}
N 5140 650 5280 650 {lab=BIT_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Marm_we_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=Marm_assist_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Marm_we_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 1 {name=Marm_assist_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 240 0 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 80 140 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} -60 240 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 20 190 0 0 {name=l5 lab=ARM_S}
C {lab_wire.sym} 280 70 0 0 {name=l6 lab=ARM_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Marm_inv_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=Marm_inv_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 480 140 2 0 {name=l8 lab=VSS}
C {lab_wire.sym} 540 200 0 0 {name=l9 lab=ARM}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mrpa_wlen_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=Mrpa_arm_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=Mrpa_wlen_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 1 {name=Mrpa_arm_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 0 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 960 0 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 800 140 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 740 190 0 0 {name=l14 lab=RPA_S}
C {lab_wire.sym} 1000 70 0 0 {name=l15 lab=RPA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=Mrpa_drv_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 140 0 0 {name=Mrpa_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 0 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1200 140 2 0 {name=l17 lab=VSS}
C {lab_wire.sym} 1240 70 0 0 {name=l18 lab=RPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=Mrpa_load_p l=0.13u w=2.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=Mrpa_load_n l=0.13u w=3u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 0 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1440 30 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1440 110 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1440 140 2 0 {name=l22 lab=VSS}
C {capa.sym} 1520 140 0 0 {name=Cpa_wire m=1 value=5.8f}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mrow_pa_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=Mrow_pb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 140 0 0 {name=Mrow_pa_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 240 0 1 {name=Mrow_pb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 0 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1920 0 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1760 140 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=l26 lab=VSS}
C {lab_wire.sym} 1700 190 0 0 {name=l27 lab=RWL_S}
C {lab_wire.sym} 1960 70 0 0 {name=l28 lab=RWL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Mrow_drv_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 140 0 0 {name=Mrow_drv_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 0 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2160 140 2 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 0 0 0 {name=Mdummy_high l=0.18u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 140 0 0 {name=Mdummy_low l=0.18u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 0 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2400 30 2 0 {name=l32 lab=VDD}
C {lab_pin.sym} 2400 110 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2400 140 2 0 {name=l34 lab=VSS}
C {capa.sym} 2480 140 0 0 {name=Cwl_wire m=1 value=20.3f}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=Mdelay0_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 140 0 0 {name=Mdelay0_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 0 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2800 140 2 0 {name=l36 lab=VSS}
C {lab_wire.sym} 2840 70 0 0 {name=l37 lab=DELAY0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 0 0 0 {name=Mdelay1_p l=0.38u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 140 0 0 {name=Mdelay1_n l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 0 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 3040 140 2 0 {name=l39 lab=VSS}
C {lab_wire.sym} 3080 70 0 0 {name=l40 lab=DELAY1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=Mdelay2_p l=0.38u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 140 0 0 {name=Mdelay2_n l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 0 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 3280 140 2 0 {name=l42 lab=VSS}
C {lab_wire.sym} 3320 70 0 0 {name=l43 lab=DELAY2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 0 0 0 {name=Mtap_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 140 0 0 {name=Mtap_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 0 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 3520 140 2 0 {name=l45 lab=VSS}
C {lab_wire.sym} 3580 70 0 0 {name=l46 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=Mset_tap_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 100 0 1 {name=Mset_hold_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=Mset_pre_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 240 0 0 {name=Mset_tap_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 240 0 1 {name=Mset_hold_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 340 0 1 {name=Mset_pre_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 0 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 3760 100 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 4280 0 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 3880 240 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 4000 240 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 3760 340 0 0 {name=l52 lab=VSS}
C {lab_wire.sym} 3820 50 0 0 {name=l53 lab=SET_M}
C {lab_wire.sym} 3820 290 0 0 {name=l54 lab=SET_S}
C {lab_wire.sym} 4260 70 0 0 {name=l55 lab=FIRE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 580 0 1 {name=Mhold_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 720 0 1 {name=Mhold_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 520 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 4160 580 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 4160 720 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 4220 780 2 0 {name=l59 lab=VSS}
C {lab_wire.sym} 4160 650 0 0 {name=l60 lab=FIRE}
C {lab_pin.sym} 4980 400 2 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mrel1_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 140 0 0 {name=Mrel1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 0 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 4480 140 2 0 {name=l63 lab=VSS}
C {lab_wire.sym} 4520 70 0 0 {name=l64 lab=REL1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 0 0 0 {name=Mrel2_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 140 0 0 {name=Mrel2_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 0 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 4720 140 2 0 {name=l66 lab=VSS}
C {lab_wire.sym} 4760 70 0 0 {name=l67 lab=REL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 0 0 0 {name=Mrel_drv_p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 140 0 0 {name=Mrel_drv_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 0 2 0 {name=l68 lab=VDD}
C {lab_pin.sym} 4960 140 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 5200 520 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} 5200 860 2 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 580 0 0 {name=Mbit1_p l=0.32u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 720 0 0 {name=Mbit1_n l=0.32u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 580 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} 4480 720 2 0 {name=l73 lab=VSS}
C {lab_wire.sym} 4520 650 0 0 {name=l74 lab=BIT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 580 0 0 {name=Mbit2_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 720 0 0 {name=Mbit2_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 580 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 4720 720 2 0 {name=l76 lab=VSS}
C {lab_wire.sym} 4760 650 0 0 {name=l77 lab=BIT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 580 0 0 {name=Mbit3_p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 720 0 0 {name=Mbit3_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 580 2 0 {name=l78 lab=VDD}
C {lab_pin.sym} 4960 720 2 0 {name=l79 lab=VSS}
C {lab_wire.sym} 5000 650 0 0 {name=l80 lab=BIT_EN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 580 0 0 {name=Mbit_drv_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 720 0 0 {name=Mbit_drv_n l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 580 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 5200 720 2 0 {name=l82 lab=VSS}
C {ipin.sym} 640 70 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -100 70 0 0 {name=p2 lab=WE}
C {ipin.sym} -100 320 0 0 {name=p3 lab=ASSIST}
C {ipin.sym} 4180 400 3 0 {name=p4 lab=PRE_N}
C {opin.sym} 5040 70 0 0 {name=p5 lab=REL}
C {opin.sym} 5280 650 0 0 {name=p6 lab=BIT_EN}
C {opin.sym} 2560 320 0 0 {name=p9 lab=RWL}
C {iopin.sym} -240 -60 2 0 {name=p7 lab=VDD}
C {iopin.sym} -240 400 2 0 {name=p8 lab=VSS}
