v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=VDD}
N -20 0 -40 0 {lab=WLEN}
N 20 30 20 50 {lab=select_b}
N 20 0 40 0 {lab=VDD}
N 720 -30 720 -50 {lab=VDD}
N 680 0 660 0 {lab=PB}
N 720 30 720 50 {lab=select_b}
N 720 0 740 0 {lab=VDD}
N 1420 -30 1420 -50 {lab=VDD}
N 1380 0 1360 0 {lab=PA}
N 1420 30 1420 50 {lab=select_b}
N 1420 0 1440 0 {lab=VDD}
N 20 270 20 250 {lab=select_b}
N -20 300 -40 300 {lab=WLEN}
N 20 330 20 350 {lab=nand_1}
N 20 300 40 300 {lab=VSS}
N 720 270 720 250 {lab=nand_1}
N 680 300 660 300 {lab=PB}
N 720 330 720 350 {lab=nand_2}
N 720 300 740 300 {lab=VSS}
N 1420 270 1420 250 {lab=nand_2}
N 1380 300 1360 300 {lab=PA}
N 1420 330 1420 350 {lab=VSS}
N 1420 300 1440 300 {lab=VSS}
N 20 570 20 550 {lab=VDD}
N -20 600 -40 600 {lab=select_b}
N 20 630 20 650 {lab=WL}
N 20 600 40 600 {lab=VDD}
N 720 570 720 550 {lab=WL}
N 680 600 660 600 {lab=select_b}
N 720 630 720 650 {lab=VSS}
N 720 600 740 600 {lab=VSS}
N 0 1170 0 1150 {lab=WLEN}
N 0 1230 0 1250 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mnand_p0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mnand_p1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mnand_p2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mnand_n0
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mnand_n1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mnand_n2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mdrive_p
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mdrive_n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Cwlen
model=cparasitic
C=0.5f
spiceprefix=X
}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 50 1 0 {name=l7 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -50 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1420 50 1 0 {name=l11 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 3 0 {name=l13 sig_type=std_logic lab=select_b}
C {lab_pin.sym} -40 300 0 0 {name=l14 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 350 1 0 {name=l15 sig_type=std_logic lab=nand_1}
C {lab_pin.sym} 40 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 3 0 {name=l17 sig_type=std_logic lab=nand_1}
C {lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 350 1 0 {name=l19 sig_type=std_logic lab=nand_2}
C {lab_pin.sym} 740 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 250 3 0 {name=l21 sig_type=std_logic lab=nand_2}
C {lab_pin.sym} 1360 300 0 0 {name=l22 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1420 350 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 550 3 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 600 0 0 {name=l26 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 20 650 1 0 {name=l27 sig_type=std_logic lab=WL}
C {lab_pin.sym} 40 600 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 550 3 0 {name=l29 sig_type=std_logic lab=WL}
C {lab_pin.sym} 660 600 0 0 {name=l30 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 720 650 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1150 3 0 {name=l33 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 0 1250 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=WLEN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {ends the row when WLEN falls, at CLK fall or when SAE rises} 110 -25 0 0 0.2 0.2 {}
T {as Mnand_p0} 810 -25 0 0 0.2 0.2 {}
T {as Mnand_p0} 1510 -25 0 0 0.2 0.2 {}
T {WLEN arrives last, so it sits next to select_b} 110 275 0 0 0.2 0.2 {}
T {as Mnand_n0} 810 275 0 0 0.2 0.2 {}
T {0.8 um stack, WLEN sees 2.2 fF per idle row and 3.2 fF on the selected one} 1510 275 0 0 0.2 0.2 {}
T {raises the 31.6 fF row, WLEN to WL 260 ps at ss_cold} 110 575 0 0 0.2 0.2 {}
T {WL falls 93 ps or more before PCH_B at CLK fall, every corner} 810 575 0 0 0.2 0.2 {}
T {WLEN share, one 2.4 um row pitch at 0.2 fF/um} 90 1175 0 0 0.2 0.2 {}
