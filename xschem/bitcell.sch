v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=BL}
N -20 0 -40 0 {lab=WL}
N 20 30 20 50 {lab=Q}
N 20 0 40 0 {lab=VSS}
N 20 -270 20 -250 {lab=Q}
N -20 -300 -40 -300 {lab=QB}
N 20 -330 20 -350 {lab=VDD}
N 20 -300 40 -300 {lab=VDD}
N 20 270 20 250 {lab=Q}
N -20 300 -40 300 {lab=QB}
N 20 330 20 350 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 920 -30 920 -50 {lab=BLB}
N 880 0 860 0 {lab=WL}
N 920 30 920 50 {lab=QB}
N 920 0 940 0 {lab=VSS}
N 920 -270 920 -250 {lab=QB}
N 880 -300 860 -300 {lab=Q}
N 920 -330 920 -350 {lab=VDD}
N 920 -300 940 -300 {lab=VDD}
N 920 270 920 250 {lab=QB}
N 880 300 860 300 {lab=Q}
N 920 330 920 350 {lab=VSS}
N 920 300 940 300 {lab=VSS}
N 0 570 0 550 {lab=BL}
N 0 630 0 650 {lab=VSS}
N 900 570 900 550 {lab=BLB}
N 900 630 900 650 {lab=VSS}
N 1800 570 1800 550 {lab=WL}
N 1800 630 1800 650 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Maccess_bl
l=0.9u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mup_q
l=0.6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdown_q
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Maccess_blb
l=0.9u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mup_qb
l=0.6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mdown_qb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cbl
model=cparasitic
C=0.5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cblb
model=cparasitic
C=0.5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cwl
model=cparasitic
C=0.6f
spiceprefix=X
}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -250 1 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -40 -300 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -350 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -300 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 3 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} -40 300 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 350 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 300 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -50 3 0 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=WL}
C {lab_pin.sym} 920 50 1 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -250 1 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 -300 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -350 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 250 3 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 300 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 350 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 550 3 0 {name=l25 sig_type=std_logic lab=BL}
C {lab_pin.sym} 0 650 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 550 3 0 {name=l27 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 900 650 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 550 3 0 {name=l29 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1800 650 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {L 0.9 sets the read current to 12 uA at sf_hot, which keeps the data-line split within 30 to 120 mV} 110 -25 0 0 0.2 0.2 {}
T {L 0.6, half the access device current at sf_hot, so a write flips the cell} 110 -325 0 0 0.2 0.2 {}
T {minimum device, 4 times the access device current, read SNM 243 mV at fs_hot} 110 275 0 0 0.2 0.2 {}
T {matches Maccess_bl} 1010 -25 0 0 0.2 0.2 {}
T {matches Mup_q} 1010 -325 0 0 0.2 0.2 {}
T {matches Mdown_q} 1010 275 0 0 0.2 0.2 {}
T {BL share, Metal2 over a 2.4 um cell height at 0.2 fF/um} 90 575 0 0 0.2 0.2 {}
T {BLB share, as BL} 990 575 0 0 0.2 0.2 {}
T {WL share, 2.8 um cell width at 0.2 fF/um} 1890 575 0 0 0.2 0.2 {}
