v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=set_1}
N -20 0 -40 0 {lab=state}
N 20 30 20 50 {lab=state_b}
N 20 0 40 0 {lab=VDD}
N 720 -30 720 -50 {lab=VDD}
N 680 0 660 0 {lab=OUT}
N 720 30 720 50 {lab=set_1}
N 720 0 740 0 {lab=VDD}
N 1420 -30 1420 -50 {lab=state_b}
N 1380 0 1360 0 {lab=state}
N 1420 30 1420 50 {lab=VSS}
N 1420 0 1440 0 {lab=VSS}
N 20 270 20 250 {lab=state_b}
N -20 300 -40 300 {lab=OUT}
N 20 330 20 350 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 720 270 720 250 {lab=reset_1}
N 680 300 660 300 {lab=state_b}
N 720 330 720 350 {lab=state}
N 720 300 740 300 {lab=VDD}
N 1420 270 1420 250 {lab=VDD}
N 1380 300 1360 300 {lab=OUT_B}
N 1420 330 1420 350 {lab=reset_1}
N 1420 300 1440 300 {lab=VDD}
N 20 570 20 550 {lab=state}
N -20 600 -40 600 {lab=state_b}
N 20 630 20 650 {lab=VSS}
N 20 600 40 600 {lab=VSS}
N 720 570 720 550 {lab=state}
N 680 600 660 600 {lab=OUT_B}
N 720 630 720 650 {lab=VSS}
N 720 600 740 600 {lab=VSS}
N 1420 570 1420 550 {lab=VDD}
N 1380 600 1360 600 {lab=state_b}
N 1420 630 1420 650 {lab=DOUT}
N 1420 600 1440 600 {lab=VDD}
N 20 870 20 850 {lab=DOUT}
N -20 900 -40 900 {lab=state_b}
N 20 930 20 950 {lab=VSS}
N 20 900 40 900 {lab=VSS}
N 0 1470 0 1450 {lab=OUT}
N 0 1530 0 1550 {lab=VSS}
N 900 1470 900 1450 {lab=OUT_B}
N 900 1530 900 1550 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mset_p0
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mset_p1
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mset_n0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mset_n1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=Mreset_p0
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Mreset_p1
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mreset_n0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mreset_n1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mdout_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mdout_n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=Cout
model=cparasitic
C=1f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=Cout_b
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=set_1}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 50 1 0 {name=l7 sig_type=std_logic lab=set_1}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -50 3 0 {name=l9 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=state}
C {lab_pin.sym} 1420 50 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 3 0 {name=l13 sig_type=std_logic lab=state_b}
C {lab_pin.sym} -40 300 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 350 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 3 0 {name=l17 sig_type=std_logic lab=reset_1}
C {lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 720 350 1 0 {name=l19 sig_type=std_logic lab=state}
C {lab_pin.sym} 740 300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 250 3 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 300 0 0 {name=l22 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1420 350 1 0 {name=l23 sig_type=std_logic lab=reset_1}
C {lab_pin.sym} 1440 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 3 0 {name=l25 sig_type=std_logic lab=state}
C {lab_pin.sym} -40 600 0 0 {name=l26 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 20 650 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 600 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 550 3 0 {name=l29 sig_type=std_logic lab=state}
C {lab_pin.sym} 660 600 0 0 {name=l30 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 720 650 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 550 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 600 0 0 {name=l34 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1420 650 1 0 {name=l35 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1440 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 850 3 0 {name=l37 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -40 900 0 0 {name=l38 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 20 950 1 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 900 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1450 3 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1550 1 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1450 3 0 {name=l43 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 900 1550 1 0 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=OUT_B}
C {opin.sym} -400 -320 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {series pair raises state_b on reset, wide because that path has three stages} 110 -25 0 0 0.2 0.2 {}
T {as Mset_p0, OUT sees 4.3 fF with its wire} 810 -25 0 0 0.2 0.2 {}
T {as Mset_n1} 1510 -25 0 0 0.2 0.2 {}
T {pulls state_b low when OUT rises, DOUT at 90 % 248 ps later at ss_cold} 110 275 0 0 0.2 0.2 {}
T {as Mset_p0} 810 275 0 0 0.2 0.2 {}
T {as Mset_p1} 1510 275 0 0 0.2 0.2 {}
T {as Mset_n0} 110 575 0 0 0.2 0.2 {}
T {as Mset_n1} 810 575 0 0 0.2 0.2 {}
T {a kit flip-flop D input and 10 fF of wire} 1510 575 0 0 0.2 0.2 {}
T {DOUT at 10 % 337 ps after OUT_B at ss_cold} 110 875 0 0 0.2 0.2 {}
T {OUT, 5 um from the sense amplifier at 0.2 fF/um} 90 1475 0 0 0.2 0.2 {}
T {OUT_B, as OUT} 990 1475 0 0 0.2 0.2 {}
