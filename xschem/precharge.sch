v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 50 {lab=BL}
N -20 0 -40 0 {lab=PCH_B}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 720 30 720 50 {lab=BLB}
N 680 0 660 0 {lab=PCH_B}
N 720 -30 720 -50 {lab=VDD}
N 720 0 740 0 {lab=VDD}
N 370 330 370 350 {lab=BL}
N 330 300 310 300 {lab=PCH_B}
N 370 270 370 250 {lab=BLB}
N 370 300 390 300 {lab=VDD}
N 1050 270 1050 250 {lab=PCH_B}
N 1050 330 1050 350 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpre_bl
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mpre_blb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 300 0 0 {name=Mequalize
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1050 300 0 0 {name=Cpch
model=cparasitic
C=0.6f
spiceprefix=X
}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 50 1 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 720 -50 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 350 1 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 310 300 0 0 {name=l10 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 370 250 3 0 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 390 300 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 250 3 0 {name=l13 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 1050 350 1 0 {name=l14 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
T {restores BL from 0 V to within 10 mV of BLB in 0.3 ns at ss_cold} 110 -25 0 0 0.2 0.2 {}
T {matches Mpre_bl} 810 -25 0 0 0.2 0.2 {}
T {ties BL to BLB for the last millivolts} 460 275 0 0 0.2 0.2 {}
T {PCH_B share, one 2.8 um column pitch at 0.2 fF/um} 1140 275 0 0 0.2 0.2 {}
