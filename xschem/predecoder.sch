v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=VDD}
N -20 0 -40 0 {lab=A0}
N 20 30 20 50 {lab=a0_b}
N 20 0 40 0 {lab=VDD}
N 720 -30 720 -50 {lab=a0_b}
N 680 0 660 0 {lab=A0}
N 720 30 720 50 {lab=VSS}
N 720 0 740 0 {lab=VSS}
N 1420 -30 1420 -50 {lab=VDD}
N 1380 0 1360 0 {lab=A1}
N 1420 30 1420 50 {lab=a1_b}
N 1420 0 1440 0 {lab=VDD}
N 20 270 20 250 {lab=a1_b}
N -20 300 -40 300 {lab=A1}
N 20 330 20 350 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 720 270 720 250 {lab=VDD}
N 680 300 660 300 {lab=a0_b}
N 720 330 720 350 {lab=y0_b}
N 720 300 740 300 {lab=VDD}
N 1420 270 1420 250 {lab=VDD}
N 1380 300 1360 300 {lab=a1_b}
N 1420 330 1420 350 {lab=y0_b}
N 1420 300 1440 300 {lab=VDD}
N 20 570 20 550 {lab=y0_b}
N -20 600 -40 600 {lab=a0_b}
N 20 630 20 650 {lab=nand0_1}
N 20 600 40 600 {lab=VSS}
N 720 570 720 550 {lab=nand0_1}
N 680 600 660 600 {lab=a1_b}
N 720 630 720 650 {lab=VSS}
N 720 600 740 600 {lab=VSS}
N 1420 570 1420 550 {lab=VDD}
N 1380 600 1360 600 {lab=y0_b}
N 1420 630 1420 650 {lab=Y0}
N 1420 600 1440 600 {lab=VDD}
N 20 870 20 850 {lab=Y0}
N -20 900 -40 900 {lab=y0_b}
N 20 930 20 950 {lab=VSS}
N 20 900 40 900 {lab=VSS}
N 720 870 720 850 {lab=VDD}
N 680 900 660 900 {lab=A0}
N 720 930 720 950 {lab=y1_b}
N 720 900 740 900 {lab=VDD}
N 1420 870 1420 850 {lab=VDD}
N 1380 900 1360 900 {lab=a1_b}
N 1420 930 1420 950 {lab=y1_b}
N 1420 900 1440 900 {lab=VDD}
N 20 1170 20 1150 {lab=y1_b}
N -20 1200 -40 1200 {lab=A0}
N 20 1230 20 1250 {lab=nand1_1}
N 20 1200 40 1200 {lab=VSS}
N 720 1170 720 1150 {lab=nand1_1}
N 680 1200 660 1200 {lab=a1_b}
N 720 1230 720 1250 {lab=VSS}
N 720 1200 740 1200 {lab=VSS}
N 1420 1170 1420 1150 {lab=VDD}
N 1380 1200 1360 1200 {lab=y1_b}
N 1420 1230 1420 1250 {lab=Y1}
N 1420 1200 1440 1200 {lab=VDD}
N 20 1470 20 1450 {lab=Y1}
N -20 1500 -40 1500 {lab=y1_b}
N 20 1530 20 1550 {lab=VSS}
N 20 1500 40 1500 {lab=VSS}
N 720 1470 720 1450 {lab=VDD}
N 680 1500 660 1500 {lab=a0_b}
N 720 1530 720 1550 {lab=y2_b}
N 720 1500 740 1500 {lab=VDD}
N 1420 1470 1420 1450 {lab=VDD}
N 1380 1500 1360 1500 {lab=A1}
N 1420 1530 1420 1550 {lab=y2_b}
N 1420 1500 1440 1500 {lab=VDD}
N 20 1770 20 1750 {lab=y2_b}
N -20 1800 -40 1800 {lab=a0_b}
N 20 1830 20 1850 {lab=nand2_1}
N 20 1800 40 1800 {lab=VSS}
N 720 1770 720 1750 {lab=nand2_1}
N 680 1800 660 1800 {lab=A1}
N 720 1830 720 1850 {lab=VSS}
N 720 1800 740 1800 {lab=VSS}
N 1420 1770 1420 1750 {lab=VDD}
N 1380 1800 1360 1800 {lab=y2_b}
N 1420 1830 1420 1850 {lab=Y2}
N 1420 1800 1440 1800 {lab=VDD}
N 20 2070 20 2050 {lab=Y2}
N -20 2100 -40 2100 {lab=y2_b}
N 20 2130 20 2150 {lab=VSS}
N 20 2100 40 2100 {lab=VSS}
N 720 2070 720 2050 {lab=VDD}
N 680 2100 660 2100 {lab=A0}
N 720 2130 720 2150 {lab=y3_b}
N 720 2100 740 2100 {lab=VDD}
N 1420 2070 1420 2050 {lab=VDD}
N 1380 2100 1360 2100 {lab=A1}
N 1420 2130 1420 2150 {lab=y3_b}
N 1420 2100 1440 2100 {lab=VDD}
N 20 2370 20 2350 {lab=y3_b}
N -20 2400 -40 2400 {lab=A0}
N 20 2430 20 2450 {lab=nand3_1}
N 20 2400 40 2400 {lab=VSS}
N 720 2370 720 2350 {lab=nand3_1}
N 680 2400 660 2400 {lab=A1}
N 720 2430 720 2450 {lab=VSS}
N 720 2400 740 2400 {lab=VSS}
N 1420 2370 1420 2350 {lab=VDD}
N 1380 2400 1360 2400 {lab=y3_b}
N 1420 2430 1420 2450 {lab=Y3}
N 1420 2400 1440 2400 {lab=VDD}
N 20 2670 20 2650 {lab=Y3}
N -20 2700 -40 2700 {lab=y3_b}
N 20 2730 20 2750 {lab=VSS}
N 20 2700 40 2700 {lab=VSS}
N 0 3270 0 3250 {lab=Y0}
N 0 3330 0 3350 {lab=VSS}
N 900 3270 900 3250 {lab=Y1}
N 900 3330 900 3350 {lab=VSS}
N 0 3570 0 3550 {lab=Y2}
N 0 3630 0 3650 {lab=VSS}
N 900 3570 900 3550 {lab=Y3}
N 900 3630 900 3650 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ma0_p
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Ma0_n
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Ma1_p
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ma1_n
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=Mnand0_p0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Mnand0_p1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mnand0_n0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mnand0_n1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=My0_p
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=My0_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=Mnand1_p0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=Mnand1_p1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mnand1_n0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=Mnand1_n1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=My1_p
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=My1_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=Mnand2_p0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=Mnand2_p1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mnand2_n0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=Mnand2_n1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=My2_p
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=My2_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=Mnand3_p0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=Mnand3_p1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mnand3_n0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mnand3_n1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=My3_p
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=My3_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=Cy0
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 900 3300 0 0 {name=Cy1
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=Cy2
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 900 3600 0 0 {name=Cy3
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 3 0 {name=l5 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 720 50 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -50 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1420 50 1 0 {name=l11 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 3 0 {name=l13 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} -40 300 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 350 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 720 350 1 0 {name=l19 sig_type=std_logic lab=y0_b}
C {lab_pin.sym} 740 300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 250 3 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 300 0 0 {name=l22 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 1420 350 1 0 {name=l23 sig_type=std_logic lab=y0_b}
C {lab_pin.sym} 1440 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 3 0 {name=l25 sig_type=std_logic lab=y0_b}
C {lab_pin.sym} -40 600 0 0 {name=l26 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 20 650 1 0 {name=l27 sig_type=std_logic lab=nand0_1}
C {lab_pin.sym} 40 600 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 550 3 0 {name=l29 sig_type=std_logic lab=nand0_1}
C {lab_pin.sym} 660 600 0 0 {name=l30 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 720 650 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 550 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 600 0 0 {name=l34 sig_type=std_logic lab=y0_b}
C {lab_pin.sym} 1420 650 1 0 {name=l35 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1440 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 850 3 0 {name=l37 sig_type=std_logic lab=Y0}
C {lab_pin.sym} -40 900 0 0 {name=l38 sig_type=std_logic lab=y0_b}
C {lab_pin.sym} 20 950 1 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 900 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 850 3 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 900 0 0 {name=l42 sig_type=std_logic lab=A0}
C {lab_pin.sym} 720 950 1 0 {name=l43 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} 740 900 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 850 3 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 900 0 0 {name=l46 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 1420 950 1 0 {name=l47 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} 1440 900 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1150 3 0 {name=l49 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} -40 1200 0 0 {name=l50 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 1250 1 0 {name=l51 sig_type=std_logic lab=nand1_1}
C {lab_pin.sym} 40 1200 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1150 3 0 {name=l53 sig_type=std_logic lab=nand1_1}
C {lab_pin.sym} 660 1200 0 0 {name=l54 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 720 1250 1 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1150 3 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1200 0 0 {name=l58 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} 1420 1250 1 0 {name=l59 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1440 1200 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1450 3 0 {name=l61 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -40 1500 0 0 {name=l62 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} 20 1550 1 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1500 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1450 3 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1500 0 0 {name=l66 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 720 1550 1 0 {name=l67 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} 740 1500 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1450 3 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1500 0 0 {name=l70 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1420 1550 1 0 {name=l71 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} 1440 1500 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1750 3 0 {name=l73 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} -40 1800 0 0 {name=l74 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 20 1850 1 0 {name=l75 sig_type=std_logic lab=nand2_1}
C {lab_pin.sym} 40 1800 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1750 3 0 {name=l77 sig_type=std_logic lab=nand2_1}
C {lab_pin.sym} 660 1800 0 0 {name=l78 sig_type=std_logic lab=A1}
C {lab_pin.sym} 720 1850 1 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1800 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1750 3 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1800 0 0 {name=l82 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} 1420 1850 1 0 {name=l83 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1440 1800 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2050 3 0 {name=l85 sig_type=std_logic lab=Y2}
C {lab_pin.sym} -40 2100 0 0 {name=l86 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} 20 2150 1 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2100 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2050 3 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2100 0 0 {name=l90 sig_type=std_logic lab=A0}
C {lab_pin.sym} 720 2150 1 0 {name=l91 sig_type=std_logic lab=y3_b}
C {lab_pin.sym} 740 2100 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2050 3 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 2100 0 0 {name=l94 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1420 2150 1 0 {name=l95 sig_type=std_logic lab=y3_b}
C {lab_pin.sym} 1440 2100 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2350 3 0 {name=l97 sig_type=std_logic lab=y3_b}
C {lab_pin.sym} -40 2400 0 0 {name=l98 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 2450 1 0 {name=l99 sig_type=std_logic lab=nand3_1}
C {lab_pin.sym} 40 2400 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2350 3 0 {name=l101 sig_type=std_logic lab=nand3_1}
C {lab_pin.sym} 660 2400 0 0 {name=l102 sig_type=std_logic lab=A1}
C {lab_pin.sym} 720 2450 1 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2400 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2350 3 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 2400 0 0 {name=l106 sig_type=std_logic lab=y3_b}
C {lab_pin.sym} 1420 2450 1 0 {name=l107 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1440 2400 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2650 3 0 {name=l109 sig_type=std_logic lab=Y3}
C {lab_pin.sym} -40 2700 0 0 {name=l110 sig_type=std_logic lab=y3_b}
C {lab_pin.sym} 20 2750 1 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2700 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 3250 3 0 {name=l113 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 0 3350 1 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 3250 3 0 {name=l115 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 900 3350 1 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 3550 3 0 {name=l117 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 0 3650 1 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 3550 3 0 {name=l119 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 900 3650 1 0 {name=l120 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=A1}
C {opin.sym} -400 -320 0 0 {name=p3 lab=Y0}
C {opin.sym} -400 -280 0 0 {name=p4 lab=Y1}
C {opin.sym} -400 -240 0 0 {name=p5 lab=Y2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=Y3}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {local complement of A0 for two NAND2 inputs} 110 -25 0 0 0.2 0.2 {}
T {half of Ma0_p} 810 -25 0 0 0.2 0.2 {}
T {as Ma0_p} 1510 -25 0 0 0.2 0.2 {}
T {as Ma0_n} 110 275 0 0 0.2 0.2 {}
T {PMOS at 0.3 um, y0_b only has to rise before the next WLEN} 810 275 0 0 0.2 0.2 {}
T {as Mnand0_p0} 1510 275 0 0 0.2 0.2 {}
T {series pair, each input 0.7 um, so a register Q sees 3.4 fF} 110 575 0 0 0.2 0.2 {}
T {as Mnand0_n0} 810 575 0 0 0.2 0.2 {}
T {four wl_driver inputs (8.5 fF) or four SEL inputs (9.2 fF), and 3 fF of wire} 1510 575 0 0 0.2 0.2 {}
T {half of My0_p, Y falls 71 ps or more before WLEN rises at every corner} 110 875 0 0 0.2 0.2 {}
T {as Mnand0_p0} 810 875 0 0 0.2 0.2 {}
T {as Mnand0_p1} 1510 875 0 0 0.2 0.2 {}
T {as Mnand0_n0} 110 1175 0 0 0.2 0.2 {}
T {as Mnand0_n1} 810 1175 0 0 0.2 0.2 {}
T {as My0_p} 1510 1175 0 0 0.2 0.2 {}
T {as My0_n} 110 1475 0 0 0.2 0.2 {}
T {as Mnand0_p0} 810 1475 0 0 0.2 0.2 {}
T {as Mnand0_p1} 1510 1475 0 0 0.2 0.2 {}
T {as Mnand0_n0} 110 1775 0 0 0.2 0.2 {}
T {as Mnand0_n1} 810 1775 0 0 0.2 0.2 {}
T {as My0_p} 1510 1775 0 0 0.2 0.2 {}
T {as My0_n} 110 2075 0 0 0.2 0.2 {}
T {as Mnand0_p0} 810 2075 0 0 0.2 0.2 {}
T {as Mnand0_p1} 1510 2075 0 0 0.2 0.2 {}
T {as Mnand0_n0} 110 2375 0 0 0.2 0.2 {}
T {as Mnand0_n1} 810 2375 0 0 0.2 0.2 {}
T {as My0_p} 1510 2375 0 0 0.2 0.2 {}
T {as My0_n} 110 2675 0 0 0.2 0.2 {}
T {15 um to the wl_driver column or along the muxes at 0.2 fF/um} 90 3275 0 0 0.2 0.2 {}
T {as Cy0} 990 3275 0 0 0.2 0.2 {}
T {as Cy0} 90 3575 0 0 0.2 0.2 {}
T {as Cy0} 990 3575 0 0 0.2 0.2 {}
