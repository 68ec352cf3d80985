v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -270 20 -250 {lab=DIN_B}
N -20 -300 -40 -300 {lab=DIN}
N 20 -330 20 -350 {lab=VDD}
N 20 -300 40 -300 {lab=VDD}
N 20 -30 20 -50 {lab=DIN_B}
N -20 0 -40 0 {lab=DIN}
N 20 30 20 50 {lab=VSS}
N 20 0 40 0 {lab=VSS}
N 720 -330 720 -350 {lab=DLB}
N 680 -300 660 -300 {lab=WDEN}
N 720 -270 720 -250 {lab=pull_dlb}
N 720 -300 740 -300 {lab=VSS}
N 720 -30 720 -50 {lab=pull_dlb}
N 680 0 660 0 {lab=DIN}
N 720 30 720 50 {lab=VSS}
N 720 0 740 0 {lab=VSS}
N 1420 -330 1420 -350 {lab=DL}
N 1380 -300 1360 -300 {lab=WDEN}
N 1420 -270 1420 -250 {lab=pull_dl}
N 1420 -300 1440 -300 {lab=VSS}
N 1420 -30 1420 -50 {lab=pull_dl}
N 1380 0 1360 0 {lab=DIN_B}
N 1420 30 1420 50 {lab=VSS}
N 1420 0 1440 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Minv_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=Menable_dlb
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mdata_dlb
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=Menable_dl
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mdata_dl
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 1 0 {name=l1 sig_type=std_logic lab=DIN_B}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 -350 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 3 0 {name=l5 sig_type=std_logic lab=DIN_B}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 50 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -350 3 0 {name=l9 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 660 -300 0 0 {name=l10 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 720 -250 1 0 {name=l11 sig_type=std_logic lab=pull_dlb}
C {lab_pin.sym} 740 -300 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -50 3 0 {name=l13 sig_type=std_logic lab=pull_dlb}
C {lab_pin.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 720 50 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -350 3 0 {name=l17 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1360 -300 0 0 {name=l18 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 1420 -250 1 0 {name=l19 sig_type=std_logic lab=pull_dl}
C {lab_pin.sym} 1440 -300 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -50 3 0 {name=l21 sig_type=std_logic lab=pull_dl}
C {lab_pin.sym} 1360 0 0 0 {name=l22 sig_type=std_logic lab=DIN_B}
C {lab_pin.sym} 1420 50 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=DIN}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=WDEN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=DLB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {local complement of DIN, drives one gate} 110 -325 0 0 0.2 0.2 {}
T {local complement of DIN} 110 -25 0 0 0.2 0.2 {}
T {on top, so a DIN change during a read never reaches DLB} 810 -325 0 0 0.2 0.2 {}
T {1 um stack flips the cell 0.47 ns after WL rises at sf_hot} 810 -25 0 0 0.2 0.2 {}
T {matches Menable_dlb} 1510 -325 0 0 0.2 0.2 {}
T {matches Mdata_dlb} 1510 -25 0 0 0.2 0.2 {}
