v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=VDD}
N -20 0 -40 0 {lab=IN}
N 20 30 20 50 {lab=delay1}
N 20 0 40 0 {lab=VDD}
N 720 -30 720 -50 {lab=delay1}
N 680 0 660 0 {lab=IN}
N 720 30 720 50 {lab=VSS}
N 720 0 740 0 {lab=VSS}
N 1420 -30 1420 -50 {lab=VDD}
N 1380 0 1360 0 {lab=delay1}
N 1420 30 1420 50 {lab=delay2}
N 1420 0 1440 0 {lab=VDD}
N 20 270 20 250 {lab=delay2}
N -20 300 -40 300 {lab=delay1}
N 20 330 20 350 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 720 270 720 250 {lab=VDD}
N 680 300 660 300 {lab=delay2}
N 720 330 720 350 {lab=delay3}
N 720 300 740 300 {lab=VDD}
N 1420 270 1420 250 {lab=delay3}
N 1380 300 1360 300 {lab=delay2}
N 1420 330 1420 350 {lab=VSS}
N 1420 300 1440 300 {lab=VSS}
N 20 570 20 550 {lab=VDD}
N -20 600 -40 600 {lab=delay3}
N 20 630 20 650 {lab=delay4}
N 20 600 40 600 {lab=VDD}
N 720 570 720 550 {lab=delay4}
N 680 600 660 600 {lab=delay3}
N 720 630 720 650 {lab=VSS}
N 720 600 740 600 {lab=VSS}
N 1420 570 1420 550 {lab=VDD}
N 1380 600 1360 600 {lab=delay4}
N 1420 630 1420 650 {lab=delay5}
N 1420 600 1440 600 {lab=VDD}
N 20 870 20 850 {lab=delay5}
N -20 900 -40 900 {lab=delay4}
N 20 930 20 950 {lab=VSS}
N 20 900 40 900 {lab=VSS}
N 720 870 720 850 {lab=VDD}
N 680 900 660 900 {lab=delay5}
N 720 930 720 950 {lab=delay6}
N 720 900 740 900 {lab=VDD}
N 1420 870 1420 850 {lab=delay6}
N 1380 900 1360 900 {lab=delay5}
N 1420 930 1420 950 {lab=VSS}
N 1420 900 1440 900 {lab=VSS}
N 20 1170 20 1150 {lab=VDD}
N -20 1200 -40 1200 {lab=delay6}
N 20 1230 20 1250 {lab=delay7}
N 20 1200 40 1200 {lab=VDD}
N 720 1170 720 1150 {lab=delay7}
N 680 1200 660 1200 {lab=delay6}
N 720 1230 720 1250 {lab=VSS}
N 720 1200 740 1200 {lab=VSS}
N 1420 1170 1420 1150 {lab=VDD}
N 1380 1200 1360 1200 {lab=delay7}
N 1420 1230 1420 1250 {lab=delay8}
N 1420 1200 1440 1200 {lab=VDD}
N 20 1470 20 1450 {lab=delay8}
N -20 1500 -40 1500 {lab=delay7}
N 20 1530 20 1550 {lab=VSS}
N 20 1500 40 1500 {lab=VSS}
N 720 1470 720 1450 {lab=VDD}
N 680 1500 660 1500 {lab=delay8}
N 720 1530 720 1550 {lab=delay9}
N 720 1500 740 1500 {lab=VDD}
N 1420 1470 1420 1450 {lab=delay9}
N 1380 1500 1360 1500 {lab=delay8}
N 1420 1530 1420 1550 {lab=VSS}
N 1420 1500 1440 1500 {lab=VSS}
N 20 1770 20 1750 {lab=VDD}
N -20 1800 -40 1800 {lab=delay9}
N 20 1830 20 1850 {lab=OUT}
N 20 1800 40 1800 {lab=VDD}
N 720 1770 720 1750 {lab=OUT}
N 680 1800 660 1800 {lab=delay9}
N 720 1830 720 1850 {lab=VSS}
N 720 1800 740 1800 {lab=VSS}
N 0 2370 0 2350 {lab=OUT}
N 0 2430 0 2450 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdelay1_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mdelay1_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mdelay2_p
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdelay2_n
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=Mdelay3_p
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mdelay3_n
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mdelay4_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mdelay4_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mdelay5_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mdelay5_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=Mdelay6_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mdelay6_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mdelay7_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=Mdelay7_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mdelay8_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mdelay8_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=Mdelay9_p
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=Mdelay9_n
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mdelay10_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=Mdelay10_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=Csae
model=cparasitic
C=9f
spiceprefix=X
}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 3 0 {name=l5 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 50 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -50 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1420 50 1 0 {name=l11 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 3 0 {name=l13 sig_type=std_logic lab=delay2}
C {lab_pin.sym} -40 300 0 0 {name=l14 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 20 350 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 720 350 1 0 {name=l19 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 740 300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 250 3 0 {name=l21 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1360 300 0 0 {name=l22 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1420 350 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 550 3 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 600 0 0 {name=l26 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 20 650 1 0 {name=l27 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 40 600 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 550 3 0 {name=l29 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 660 600 0 0 {name=l30 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 720 650 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 550 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 600 0 0 {name=l34 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 1420 650 1 0 {name=l35 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 1440 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 850 3 0 {name=l37 sig_type=std_logic lab=delay5}
C {lab_pin.sym} -40 900 0 0 {name=l38 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 20 950 1 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 900 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 850 3 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 900 0 0 {name=l42 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 720 950 1 0 {name=l43 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 740 900 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 850 3 0 {name=l45 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 1360 900 0 0 {name=l46 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 1420 950 1 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 900 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 3 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1200 0 0 {name=l50 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 20 1250 1 0 {name=l51 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 40 1200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1150 3 0 {name=l53 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 660 1200 0 0 {name=l54 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 720 1250 1 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1150 3 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1200 0 0 {name=l58 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 1420 1250 1 0 {name=l59 sig_type=std_logic lab=delay8}
C {lab_pin.sym} 1440 1200 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1450 3 0 {name=l61 sig_type=std_logic lab=delay8}
C {lab_pin.sym} -40 1500 0 0 {name=l62 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 20 1550 1 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1500 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1450 3 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1500 0 0 {name=l66 sig_type=std_logic lab=delay8}
C {lab_pin.sym} 720 1550 1 0 {name=l67 sig_type=std_logic lab=delay9}
C {lab_pin.sym} 740 1500 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1450 3 0 {name=l69 sig_type=std_logic lab=delay9}
C {lab_pin.sym} 1360 1500 0 0 {name=l70 sig_type=std_logic lab=delay8}
C {lab_pin.sym} 1420 1550 1 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1500 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1750 3 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1800 0 0 {name=l74 sig_type=std_logic lab=delay9}
C {lab_pin.sym} 20 1850 1 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 40 1800 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1750 3 0 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 660 1800 0 0 {name=l78 sig_type=std_logic lab=delay9}
C {lab_pin.sym} 720 1850 1 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1800 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2350 3 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 2450 1 0 {name=l82 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {minimum stage at minimum length, tracks the wl_driver} 110 -25 0 0 0.2 0.2 {}
T {half of Mdelay1_p} 810 -25 0 0 0.2 0.2 {}
T {L 0.2 um trims WL 50 % to SAE 50 % to 148 ps at sf_hot} 1510 -25 0 0 0.2 0.2 {}
T {half of Mdelay2_p} 110 275 0 0 0.2 0.2 {}
T {L 0.2 um trims WL 50 % to SAE 50 % to 148 ps at sf_hot} 810 275 0 0 0.2 0.2 {}
T {half of Mdelay3_p} 1510 275 0 0 0.2 0.2 {}
T {as Mdelay1_p} 110 575 0 0 0.2 0.2 {}
T {as Mdelay1_n} 810 575 0 0 0.2 0.2 {}
T {as Mdelay1_p} 1510 575 0 0 0.2 0.2 {}
T {as Mdelay1_n} 110 875 0 0 0.2 0.2 {}
T {as Mdelay1_p} 810 875 0 0 0.2 0.2 {}
T {as Mdelay1_n} 1510 875 0 0 0.2 0.2 {}
T {as Mdelay1_p} 110 1175 0 0 0.2 0.2 {}
T {as Mdelay1_n} 810 1175 0 0 0.2 0.2 {}
T {as Mdelay1_p} 1510 1175 0 0 0.2 0.2 {}
T {as Mdelay1_n} 110 1475 0 0 0.2 0.2 {}
T {three times minimum, so the output stage gets a sharp edge} 810 1475 0 0 0.2 0.2 {}
T {half of Mdelay9_p} 1510 1475 0 0 0.2 0.2 {}
T {drives SAE into the switch and reset gates of four sense amplifiers and wire, about 60 fF} 110 1775 0 0 0.2 0.2 {}
T {half of Mdelay10_p} 810 1775 0 0 0.2 0.2 {}
T {SAE along four sense amplifiers, 45 um at 0.2 fF/um} 90 2375 0 0 0.2 0.2 {}
