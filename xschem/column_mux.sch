v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -120 20 -100 {lab=SEL_B0}
N -20 -150 -40 -150 {lab=SEL0}
N 20 -180 20 -200 {lab=VDD}
N 20 -150 40 -150 {lab=VDD}
N 20 120 20 100 {lab=SEL_B0}
N -20 150 -40 150 {lab=SEL0}
N 20 180 20 200 {lab=VSS}
N 20 150 40 150 {lab=VSS}
N 720 -180 720 -200 {lab=BL0}
N 680 -150 660 -150 {lab=SEL0}
N 720 -120 720 -100 {lab=DL}
N 720 -150 740 -150 {lab=VSS}
N 720 180 720 200 {lab=BL0}
N 680 150 660 150 {lab=SEL_B0}
N 720 120 720 100 {lab=DL}
N 720 150 740 150 {lab=VDD}
N 1420 -180 1420 -200 {lab=BLB0}
N 1380 -150 1360 -150 {lab=SEL0}
N 1420 -120 1420 -100 {lab=DLB}
N 1420 -150 1440 -150 {lab=VSS}
N 1420 180 1420 200 {lab=BLB0}
N 1380 150 1360 150 {lab=SEL_B0}
N 1420 120 1420 100 {lab=DLB}
N 1420 150 1440 150 {lab=VDD}
N 20 580 20 600 {lab=SEL_B1}
N -20 550 -40 550 {lab=SEL1}
N 20 520 20 500 {lab=VDD}
N 20 550 40 550 {lab=VDD}
N 20 820 20 800 {lab=SEL_B1}
N -20 850 -40 850 {lab=SEL1}
N 20 880 20 900 {lab=VSS}
N 20 850 40 850 {lab=VSS}
N 720 520 720 500 {lab=BL1}
N 680 550 660 550 {lab=SEL1}
N 720 580 720 600 {lab=DL}
N 720 550 740 550 {lab=VSS}
N 720 880 720 900 {lab=BL1}
N 680 850 660 850 {lab=SEL_B1}
N 720 820 720 800 {lab=DL}
N 720 850 740 850 {lab=VDD}
N 1420 520 1420 500 {lab=BLB1}
N 1380 550 1360 550 {lab=SEL1}
N 1420 580 1420 600 {lab=DLB}
N 1420 550 1440 550 {lab=VSS}
N 1420 880 1420 900 {lab=BLB1}
N 1380 850 1360 850 {lab=SEL_B1}
N 1420 820 1420 800 {lab=DLB}
N 1420 850 1440 850 {lab=VDD}
N 20 1280 20 1300 {lab=SEL_B2}
N -20 1250 -40 1250 {lab=SEL2}
N 20 1220 20 1200 {lab=VDD}
N 20 1250 40 1250 {lab=VDD}
N 20 1520 20 1500 {lab=SEL_B2}
N -20 1550 -40 1550 {lab=SEL2}
N 20 1580 20 1600 {lab=VSS}
N 20 1550 40 1550 {lab=VSS}
N 720 1220 720 1200 {lab=BL2}
N 680 1250 660 1250 {lab=SEL2}
N 720 1280 720 1300 {lab=DL}
N 720 1250 740 1250 {lab=VSS}
N 720 1580 720 1600 {lab=BL2}
N 680 1550 660 1550 {lab=SEL_B2}
N 720 1520 720 1500 {lab=DL}
N 720 1550 740 1550 {lab=VDD}
N 1420 1220 1420 1200 {lab=BLB2}
N 1380 1250 1360 1250 {lab=SEL2}
N 1420 1280 1420 1300 {lab=DLB}
N 1420 1250 1440 1250 {lab=VSS}
N 1420 1580 1420 1600 {lab=BLB2}
N 1380 1550 1360 1550 {lab=SEL_B2}
N 1420 1520 1420 1500 {lab=DLB}
N 1420 1550 1440 1550 {lab=VDD}
N 20 1980 20 2000 {lab=SEL_B3}
N -20 1950 -40 1950 {lab=SEL3}
N 20 1920 20 1900 {lab=VDD}
N 20 1950 40 1950 {lab=VDD}
N 20 2220 20 2200 {lab=SEL_B3}
N -20 2250 -40 2250 {lab=SEL3}
N 20 2280 20 2300 {lab=VSS}
N 20 2250 40 2250 {lab=VSS}
N 720 1920 720 1900 {lab=BL3}
N 680 1950 660 1950 {lab=SEL3}
N 720 1980 720 2000 {lab=DL}
N 720 1950 740 1950 {lab=VSS}
N 720 2280 720 2300 {lab=BL3}
N 680 2250 660 2250 {lab=SEL_B3}
N 720 2220 720 2200 {lab=DL}
N 720 2250 740 2250 {lab=VDD}
N 1420 1920 1420 1900 {lab=BLB3}
N 1380 1950 1360 1950 {lab=SEL3}
N 1420 1980 1420 2000 {lab=DLB}
N 1420 1950 1440 1950 {lab=VSS}
N 1420 2280 1420 2300 {lab=BLB3}
N 1380 2250 1360 2250 {lab=SEL_B3}
N 1420 2220 1420 2200 {lab=DLB}
N 1420 2250 1440 2250 {lab=VDD}
N 2120 30 2120 50 {lab=DL}
N 2080 0 2060 0 {lab=PCH_B}
N 2120 -30 2120 -50 {lab=VDD}
N 2120 0 2140 0 {lab=VDD}
N 2120 330 2120 350 {lab=DLB}
N 2080 300 2060 300 {lab=PCH_B}
N 2120 270 2120 250 {lab=VDD}
N 2120 300 2140 300 {lab=VDD}
N 2120 630 2120 650 {lab=DL}
N 2080 600 2060 600 {lab=PCH_B}
N 2120 570 2120 550 {lab=DLB}
N 2120 600 2140 600 {lab=VDD}
N 2100 970 2100 950 {lab=DL}
N 2100 1030 2100 1050 {lab=VSS}
N 2100 1270 2100 1250 {lab=DLB}
N 2100 1330 2100 1350 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Msel_p0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Msel_n0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=Mpass_bl_n0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=Mpass_bl_p0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=Mpass_blb_n0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=Mpass_blb_p0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=Msel_p1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Msel_n1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=Mpass_bl_n1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 850 0 0 {name=Mpass_bl_p1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=Mpass_blb_n1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=Mpass_blb_p1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=Msel_p2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=Msel_n2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1250 0 0 {name=Mpass_bl_n2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1550 0 0 {name=Mpass_bl_p2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=Mpass_blb_n2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1550 0 0 {name=Mpass_blb_p2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=Msel_p3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=Msel_n3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1950 0 0 {name=Mpass_bl_n3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2250 0 0 {name=Mpass_bl_p3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=Mpass_blb_n3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2250 0 0 {name=Mpass_blb_p3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mpre_dl
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=Mpre_dlb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mequalize
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=Cdl
model=cparasitic
C=4f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=Cdlb
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 20 -100 1 0 {name=l1 sig_type=std_logic lab=SEL_B0}
C {lab_pin.sym} -40 -150 0 0 {name=l2 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 -200 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 3 0 {name=l5 sig_type=std_logic lab=SEL_B0}
C {lab_pin.sym} -40 150 0 0 {name=l6 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 200 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 150 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -200 3 0 {name=l9 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 660 -150 0 0 {name=l10 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 720 -100 1 0 {name=l11 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 -150 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 200 1 0 {name=l13 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 660 150 0 0 {name=l14 sig_type=std_logic lab=SEL_B0}
C {lab_pin.sym} 720 100 3 0 {name=l15 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 150 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -200 3 0 {name=l17 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1360 -150 0 0 {name=l18 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1420 -100 1 0 {name=l19 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 -150 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 1 0 {name=l21 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1360 150 0 0 {name=l22 sig_type=std_logic lab=SEL_B0}
C {lab_pin.sym} 1420 100 3 0 {name=l23 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 150 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 1 0 {name=l25 sig_type=std_logic lab=SEL_B1}
C {lab_pin.sym} -40 550 0 0 {name=l26 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 500 3 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 550 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 3 0 {name=l29 sig_type=std_logic lab=SEL_B1}
C {lab_pin.sym} -40 850 0 0 {name=l30 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 900 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 850 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 500 3 0 {name=l33 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 660 550 0 0 {name=l34 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 720 600 1 0 {name=l35 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 550 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 900 1 0 {name=l37 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 660 850 0 0 {name=l38 sig_type=std_logic lab=SEL_B1}
C {lab_pin.sym} 720 800 3 0 {name=l39 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 850 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 500 3 0 {name=l41 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1360 550 0 0 {name=l42 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1420 600 1 0 {name=l43 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 550 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 900 1 0 {name=l45 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1360 850 0 0 {name=l46 sig_type=std_logic lab=SEL_B1}
C {lab_pin.sym} 1420 800 3 0 {name=l47 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 850 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 1 0 {name=l49 sig_type=std_logic lab=SEL_B2}
C {lab_pin.sym} -40 1250 0 0 {name=l50 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 20 1200 3 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1250 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 3 0 {name=l53 sig_type=std_logic lab=SEL_B2}
C {lab_pin.sym} -40 1550 0 0 {name=l54 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 20 1600 1 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1550 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1200 3 0 {name=l57 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 660 1250 0 0 {name=l58 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 720 1300 1 0 {name=l59 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 1250 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1600 1 0 {name=l61 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 660 1550 0 0 {name=l62 sig_type=std_logic lab=SEL_B2}
C {lab_pin.sym} 720 1500 3 0 {name=l63 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 1550 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 3 0 {name=l65 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 1360 1250 0 0 {name=l66 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1420 1300 1 0 {name=l67 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 1250 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1600 1 0 {name=l69 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 1360 1550 0 0 {name=l70 sig_type=std_logic lab=SEL_B2}
C {lab_pin.sym} 1420 1500 3 0 {name=l71 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 1550 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2000 1 0 {name=l73 sig_type=std_logic lab=SEL_B3}
C {lab_pin.sym} -40 1950 0 0 {name=l74 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 20 1900 3 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1950 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2200 3 0 {name=l77 sig_type=std_logic lab=SEL_B3}
C {lab_pin.sym} -40 2250 0 0 {name=l78 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 20 2300 1 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2250 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1900 3 0 {name=l81 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 660 1950 0 0 {name=l82 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 720 2000 1 0 {name=l83 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 1950 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2300 1 0 {name=l85 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 660 2250 0 0 {name=l86 sig_type=std_logic lab=SEL_B3}
C {lab_pin.sym} 720 2200 3 0 {name=l87 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 2250 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1900 3 0 {name=l89 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1360 1950 0 0 {name=l90 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1420 2000 1 0 {name=l91 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 1950 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2300 1 0 {name=l93 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1360 2250 0 0 {name=l94 sig_type=std_logic lab=SEL_B3}
C {lab_pin.sym} 1420 2200 3 0 {name=l95 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1440 2250 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 50 1 0 {name=l97 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2060 0 0 0 {name=l98 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 2120 -50 3 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 350 1 0 {name=l101 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2060 300 0 0 {name=l102 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 2120 250 3 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 300 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 650 1 0 {name=l105 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2060 600 0 0 {name=l106 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 2120 550 3 0 {name=l107 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2140 600 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 950 3 0 {name=l109 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2100 1050 1 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1250 3 0 {name=l111 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2100 1350 1 0 {name=l112 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BL1}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=BL2}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=BL3}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=BLB0}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=BLB1}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=BLB2}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=SEL2}
C {ipin.sym} -400 40 0 0 {name=p12 lab=SEL3}
C {iopin.sym} -400 80 0 0 {name=p13 lab=DL}
C {iopin.sym} -400 120 0 0 {name=p14 lab=DLB}
C {ipin.sym} -400 160 0 0 {name=p15 lab=PCH_B}
C {iopin.sym} -400 200 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p17 lab=VSS}
T {local complement of SEL for the PMOS gates} 110 -175 0 0 0.2 0.2 {}
T {drives two PMOS gates only} 110 125 0 0 0.2 0.2 {}
T {passes the write low to BL, NMOS for the low end} 810 -175 0 0 0.2 0.2 {}
T {carries the read split near VDD where the NMOS is off, wider adds more load than it saves} 810 125 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 1510 -175 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 1510 125 0 0 0.2 0.2 {}
T {as Msel_p0} 110 525 0 0 0.2 0.2 {}
T {as Msel_n0} 110 825 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 810 525 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 810 825 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 1510 525 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 1510 825 0 0 0.2 0.2 {}
T {as Msel_p0} 110 1225 0 0 0.2 0.2 {}
T {as Msel_n0} 110 1525 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 810 1225 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 810 1525 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 1510 1225 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 1510 1525 0 0 0.2 0.2 {}
T {as Msel_p0} 110 1925 0 0 0.2 0.2 {}
T {as Msel_n0} 110 2225 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 810 1925 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 810 2225 0 0 0.2 0.2 {}
T {as Mpass_bl_n0} 1510 1925 0 0 0.2 0.2 {}
T {as Mpass_bl_p0} 1510 2225 0 0 0.2 0.2 {}
T {restores DL with the bitline precharge in 0.3 ns at ss_cold} 2210 -25 0 0 0.2 0.2 {}
T {matches Mpre_dl} 2210 275 0 0 0.2 0.2 {}
T {ties DL to DLB for the last millivolts} 2210 575 0 0 0.2 0.2 {}
T {DL, 11 um across four columns and 9 um to the sense amplifier and write driver at 0.2 fF/um} 2190 975 0 0 0.2 0.2 {}
T {DLB, as DL} 2190 1275 0 0 0.2 0.2 {}
