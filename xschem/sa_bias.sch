v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 50 {lab=en_b}
N -20 0 -40 0 {lab=BIAS_EN}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 20 330 20 350 {lab=VSS}
N -20 300 -40 300 {lab=BIAS_EN}
N 20 270 20 250 {lab=en_b}
N 20 300 40 300 {lab=VSS}
N 720 30 720 50 {lab=ref_top}
N 680 0 660 0 {lab=en_b}
N 720 -30 720 -50 {lab=VDD}
N 720 0 740 0 {lab=VDD}
N 700 570 700 550 {lab=ref_top}
N 700 630 700 650 {lab=VBN}
N 1420 30 1420 50 {lab=VSS}
N 1380 0 1360 0 {lab=VBN}
N 1420 -30 1420 -50 {lab=VBN}
N 1420 0 1440 0 {lab=VSS}
N 1420 330 1420 350 {lab=VSS}
N 1380 300 1360 300 {lab=VBN}
N 1420 270 1420 250 {lab=VBN}
N 1420 300 1440 300 {lab=VSS}
N 2120 30 2120 50 {lab=VSS}
N 2080 0 2060 0 {lab=en_b}
N 2120 -30 2120 -50 {lab=VBN}
N 2120 0 2140 0 {lab=VSS}
N 2100 570 2100 550 {lab=VBN}
N 2100 630 2100 650 {lab=VSS}
N 2800 -30 2800 -50 {lab=VBN}
N 2800 30 2800 50 {lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=BIAS_EN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Men_inv_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Men_inv_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 300 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 250 3 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 40 300 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mswitch
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 50 1 0 {name=l9 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 -50 3 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=Rref
w=0.5u
l=160u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 550 3 0 {name=l13 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 700 650 1 0 {name=l14 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mdiode0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 50 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 0 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 -50 3 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mdiode1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 350 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 300 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 250 3 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 300 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Moff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 50 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l24 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 -50 3 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2140 0 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=Cvbn
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 550 3 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 650 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=Cw_vbn
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2800 -50 3 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2800 50 1 0 {name=l30 sig_type=std_logic lab=VSS}
T {local complement of BIAS_EN} 90 -25 0 0 0.2 0.2 {}
T {as Men_inv_p} 90 275 0 0 0.2 0.2 {}
T {about 4 kohm in series with Rref, L 0.3 to cut its leakage in sleep at ff_hot} 790 -25 0 0 0.2 0.2 {}
T {82 kohm, reference 9.4 uA at tt, 6.7 uA at ss_cold, 12.5 uA at ff_hot} 790 575 0 0 0.2 0.2 {}
T {two 1u/0.5u units, so each sense-amplifier tail unit mirrors half the reference, VBN 0.34 to 0.45 V} 1490 -25 0 0 0.2 0.2 {}
T {as Mdiode0} 1490 275 0 0 0.2 0.2 {}
T {holds VBN at VSS in sleep, so every tail and keep-alive device is off} 2190 -25 0 0 0.2 0.2 {}
T {97 fF holds VBN against the switch kicks of four amplifiers} 2190 575 0 0 0.2 0.2 {}
T {VBN route to four sense amplifiers, 50 um at 0.2 fF/um} 2890 -25 0 0 0.2 0.2 {}
