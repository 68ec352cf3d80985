v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 50 {lab=drain_p}
N -20 0 -40 0 {lab=SAE}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 720 30 720 50 {lab=drain_n}
N 680 0 660 0 {lab=SAE}
N 720 -30 720 -50 {lab=VDD}
N 720 0 740 0 {lab=VDD}
N 1420 30 1420 50 {lab=src_main}
N 1380 0 1360 0 {lab=INP}
N 1420 -30 1420 -50 {lab=drain_p}
N 1420 0 1440 0 {lab=VSS}
N 2120 30 2120 50 {lab=src_main}
N 2080 0 2060 0 {lab=INN}
N 2120 -30 2120 -50 {lab=drain_n}
N 2120 0 2140 0 {lab=VSS}
N 20 330 20 350 {lab=src_aux}
N -20 300 -40 300 {lab=TRIMP}
N 20 270 20 250 {lab=drain_p}
N 20 300 40 300 {lab=VSS}
N 720 330 720 350 {lab=src_aux}
N 680 300 660 300 {lab=TRIMN}
N 720 270 720 250 {lab=drain_n}
N 720 300 740 300 {lab=VSS}
N 1420 330 1420 350 {lab=stop_main}
N 1380 300 1360 300 {lab=SAE}
N 1420 270 1420 250 {lab=src_main}
N 1420 300 1440 300 {lab=VSS}
N 2120 330 2120 350 {lab=VSS}
N 2080 300 2060 300 {lab=VBN}
N 2120 270 2120 250 {lab=tail_main}
N 2120 300 2140 300 {lab=VSS}
N 20 630 20 650 {lab=stop_aux}
N -20 600 -40 600 {lab=SAE}
N 20 570 20 550 {lab=src_aux}
N 20 600 40 600 {lab=VSS}
N 720 630 720 650 {lab=VSS}
N 680 600 660 600 {lab=VBN}
N 720 570 720 550 {lab=tail_aux}
N 720 600 740 600 {lab=VSS}
N 1420 630 1420 650 {lab=VSS}
N 1380 600 1360 600 {lab=VBN}
N 1420 570 1420 550 {lab=src_main}
N 1420 600 1440 600 {lab=VSS}
N 2120 630 2120 650 {lab=VSS}
N 2080 600 2060 600 {lab=VBN}
N 2120 570 2120 550 {lab=src_aux}
N 2120 600 2140 600 {lab=VSS}
N 20 930 20 950 {lab=rep}
N -20 900 -40 900 {lab=SAE}
N 20 870 20 850 {lab=VDD}
N 20 900 40 900 {lab=VDD}
N 720 930 720 950 {lab=tail_rep}
N 680 900 660 900 {lab=SAE}
N 720 870 720 850 {lab=rep}
N 720 900 740 900 {lab=VSS}
N 1420 930 1420 950 {lab=VSS}
N 1380 900 1360 900 {lab=VBN}
N 1420 870 1420 850 {lab=tail_rep}
N 1420 900 1440 900 {lab=VSS}
N 2120 930 2120 950 {lab=sharp1}
N 2080 900 2060 900 {lab=rep}
N 2120 870 2120 850 {lab=VDD}
N 2120 900 2140 900 {lab=VDD}
N 20 1230 20 1250 {lab=VSS}
N -20 1200 -40 1200 {lab=rep}
N 20 1170 20 1150 {lab=sharp1}
N 20 1200 40 1200 {lab=VSS}
N 720 1230 720 1250 {lab=sharp2}
N 680 1200 660 1200 {lab=sharp1}
N 720 1170 720 1150 {lab=VDD}
N 720 1200 740 1200 {lab=VDD}
N 1420 1230 1420 1250 {lab=VSS}
N 1380 1200 1360 1200 {lab=sharp1}
N 1420 1170 1420 1150 {lab=sharp2}
N 1420 1200 1440 1200 {lab=VSS}
N 2120 1230 2120 1250 {lab=fire}
N 2080 1200 2060 1200 {lab=sharp2}
N 2120 1170 2120 1150 {lab=VDD}
N 2120 1200 2140 1200 {lab=VDD}
N 20 1530 20 1550 {lab=VSS}
N -20 1500 -40 1500 {lab=sharp2}
N 20 1470 20 1450 {lab=fire}
N 20 1500 40 1500 {lab=VSS}
N 720 1530 720 1550 {lab=lat_p}
N 680 1500 660 1500 {lab=fire}
N 720 1470 720 1450 {lab=drain_p}
N 720 1500 740 1500 {lab=VDD}
N 1420 1530 1420 1550 {lab=lat_n}
N 1380 1500 1360 1500 {lab=fire}
N 1420 1470 1420 1450 {lab=drain_n}
N 1420 1500 1440 1500 {lab=VDD}
N 20 1830 20 1850 {lab=sharp2}
N -20 1800 -40 1800 {lab=lat_n}
N 20 1770 20 1750 {lab=lat_p}
N 20 1800 40 1800 {lab=VSS}
N 720 1830 720 1850 {lab=sharp2}
N 680 1800 660 1800 {lab=lat_p}
N 720 1770 720 1750 {lab=lat_n}
N 720 1800 740 1800 {lab=VSS}
N 1420 1830 1420 1850 {lab=lat_p}
N 1380 1800 1360 1800 {lab=lat_n}
N 1420 1770 1420 1750 {lab=VDD}
N 1420 1800 1440 1800 {lab=VDD}
N 2120 1830 2120 1850 {lab=lat_n}
N 2080 1800 2060 1800 {lab=lat_p}
N 2120 1770 2120 1750 {lab=VDD}
N 2120 1800 2140 1800 {lab=VDD}
N 20 2130 20 2150 {lab=OUT}
N -20 2100 -40 2100 {lab=lat_p}
N 20 2070 20 2050 {lab=VDD}
N 20 2100 40 2100 {lab=VDD}
N 720 2130 720 2150 {lab=VSS}
N 680 2100 660 2100 {lab=lat_p}
N 720 2070 720 2050 {lab=OUT}
N 720 2100 740 2100 {lab=VSS}
N 1420 2130 1420 2150 {lab=OUT_B}
N 1380 2100 1360 2100 {lab=lat_n}
N 1420 2070 1420 2050 {lab=VDD}
N 1420 2100 1440 2100 {lab=VDD}
N 2120 2130 2120 2150 {lab=VSS}
N 2080 2100 2060 2100 {lab=lat_n}
N 2120 2070 2120 2050 {lab=OUT_B}
N 2120 2100 2140 2100 {lab=VSS}
N 20 2430 20 2450 {lab=tail_main}
N -20 2400 -40 2400 {lab=sharp2}
N 20 2370 20 2350 {lab=stop_main}
N 20 2400 40 2400 {lab=VSS}
N 720 2430 720 2450 {lab=tail_aux}
N 680 2400 660 2400 {lab=sharp2}
N 720 2370 720 2350 {lab=stop_aux}
N 720 2400 740 2400 {lab=VSS}
N 1420 2430 1420 2450 {lab=lat_p}
N 1380 2400 1360 2400 {lab=SAE}
N 1420 2370 1420 2350 {lab=VDD}
N 1420 2400 1440 2400 {lab=VDD}
N 2120 2430 2120 2450 {lab=lat_n}
N 2080 2400 2060 2400 {lab=SAE}
N 2120 2370 2120 2350 {lab=VDD}
N 2120 2400 2140 2400 {lab=VDD}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=TRIMP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=TRIMN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SAE}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
C {opin.sym} -400 -120 0 0 {name=p8 lab=OUT_B}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mreset_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mreset_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 50 1 0 {name=l5 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 720 -50 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mmain_p
l=0.5u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 50 1 0 {name=l9 sig_type=std_logic lab=src_main}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1420 -50 3 0 {name=l11 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1440 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mmain_n
l=0.5u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 50 1 0 {name=l13 sig_type=std_logic lab=src_main}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2120 -50 3 0 {name=l15 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 2140 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Maux_p
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 1 0 {name=l17 sig_type=std_logic lab=src_aux}
C {lab_pin.sym} -40 300 0 0 {name=l18 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 20 250 3 0 {name=l19 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Maux_n
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 350 1 0 {name=l21 sig_type=std_logic lab=src_aux}
C {lab_pin.sym} 660 300 0 0 {name=l22 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 720 250 3 0 {name=l23 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 740 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mswitch_main
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 350 1 0 {name=l25 sig_type=std_logic lab=stop_main}
C {lab_pin.sym} 1360 300 0 0 {name=l26 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1420 250 3 0 {name=l27 sig_type=std_logic lab=src_main}
C {lab_pin.sym} 1440 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=Mtail_main
l=0.5u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 350 1 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 300 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 250 3 0 {name=l31 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 2140 300 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mswitch_aux
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 650 1 0 {name=l33 sig_type=std_logic lab=stop_aux}
C {lab_pin.sym} -40 600 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 550 3 0 {name=l35 sig_type=std_logic lab=src_aux}
C {lab_pin.sym} 40 600 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mtail_aux
l=0.5u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 650 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 550 3 0 {name=l39 sig_type=std_logic lab=tail_aux}
C {lab_pin.sym} 740 600 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mkeep_main
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 650 1 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 600 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 550 3 0 {name=l43 sig_type=std_logic lab=src_main}
C {lab_pin.sym} 1440 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Mkeep_aux
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 650 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 600 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 550 3 0 {name=l47 sig_type=std_logic lab=src_aux}
C {lab_pin.sym} 2140 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mreset_rep
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 1 0 {name=l49 sig_type=std_logic lab=rep}
C {lab_pin.sym} -40 900 0 0 {name=l50 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 850 3 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 900 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=Mswitch_rep
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 950 1 0 {name=l53 sig_type=std_logic lab=tail_rep}
C {lab_pin.sym} 660 900 0 0 {name=l54 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 720 850 3 0 {name=l55 sig_type=std_logic lab=rep}
C {lab_pin.sym} 740 900 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mtail_rep
l=0.5u
w=14u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 950 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 900 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 850 3 0 {name=l59 sig_type=std_logic lab=tail_rep}
C {lab_pin.sym} 1440 900 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=Msharp1_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 950 1 0 {name=l61 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 2060 900 0 0 {name=l62 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2120 850 3 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 900 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Msharp1_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 1 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1200 0 0 {name=l66 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 1150 3 0 {name=l67 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 40 1200 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=Msharp2_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1250 1 0 {name=l69 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 660 1200 0 0 {name=l70 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 720 1150 3 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1200 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=Msharp2_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1250 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1200 0 0 {name=l74 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 1420 1150 3 0 {name=l75 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1440 1200 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=Mfire_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1250 1 0 {name=l77 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2060 1200 0 0 {name=l78 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 2120 1150 3 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 1200 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mfire_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1550 1 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1500 0 0 {name=l82 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 20 1450 3 0 {name=l83 sig_type=std_logic lab=fire}
C {lab_pin.sym} 40 1500 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=Miso_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1550 1 0 {name=l85 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 660 1500 0 0 {name=l86 sig_type=std_logic lab=fire}
C {lab_pin.sym} 720 1450 3 0 {name=l87 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 740 1500 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=Miso_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1550 1 0 {name=l89 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1360 1500 0 0 {name=l90 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1420 1450 3 0 {name=l91 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1440 1500 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mcross_n_p
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1850 1 0 {name=l97 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} -40 1800 0 0 {name=l98 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 20 1750 3 0 {name=l99 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 40 1800 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=Mcross_n_n
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1850 1 0 {name=l101 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 660 1800 0 0 {name=l102 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 720 1750 3 0 {name=l103 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 740 1800 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=Mcross_p_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1850 1 0 {name=l105 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1360 1800 0 0 {name=l106 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1420 1750 3 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1800 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=Mcross_p_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1850 1 0 {name=l109 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 2060 1800 0 0 {name=l110 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 2120 1750 3 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 1800 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mout_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2150 1 0 {name=l113 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -40 2100 0 0 {name=l114 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 20 2050 3 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 2100 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=Mout_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2150 1 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2100 0 0 {name=l118 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 720 2050 3 0 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 2100 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=Mout_b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2150 1 0 {name=l121 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1360 2100 0 0 {name=l122 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1420 2050 3 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2100 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=Mout_b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2150 1 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 2100 0 0 {name=l126 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 2120 2050 3 0 {name=l127 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2140 2100 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mstop_main
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2450 1 0 {name=l129 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} -40 2400 0 0 {name=l130 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 20 2350 3 0 {name=l131 sig_type=std_logic lab=stop_main}
C {lab_pin.sym} 40 2400 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mstop_aux
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2450 1 0 {name=l133 sig_type=std_logic lab=tail_aux}
C {lab_pin.sym} 660 2400 0 0 {name=l134 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 720 2350 3 0 {name=l135 sig_type=std_logic lab=stop_aux}
C {lab_pin.sym} 740 2400 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=Mreset_lat_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2450 1 0 {name=l137 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1360 2400 0 0 {name=l138 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1420 2350 3 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2400 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=Mreset_lat_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2450 1 0 {name=l141 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 2060 2400 0 0 {name=l142 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2120 2350 3 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 2400 2 0 {name=l144 sig_type=std_logic lab=VDD}
T {holds drain_p at VDD while SAE is low, small to keep its drain off the integrating node} 90 -25 0 0 0.2 0.2 {}
T {as Mreset_p} 790 -25 0 0 0.2 0.2 {}
T {2.5 um2 for 3.5 mV pair sigma, about 10 uA a device keeps gm/Id near 15} 1490 -25 0 0 0.2 0.2 {}
T {as Mmain_p} 2190 -25 0 0 0.2 0.2 {}
T {half width at half current, so A = sqrt((Ic/I0)(beta34/beta12)) = 0.5} 90 275 0 0 0.2 0.2 {}
T {as Maux_p} 790 275 0 0 0.2 0.2 {}
T {series switch, the tail gate stays on VBN so SAE takes no charge from it} 1490 275 0 0 0.2 0.2 {}
T {seven 1u/0.5u units, mirror the sa_bias diode units, about 33 uA at tt with Mkeep_main} 2190 275 0 0 0.2 0.2 {}
T {as Mswitch_main, half width} 90 575 0 0 0.2 0.2 {}
T {three units, with Mkeep_aux four against eight, so Ic/I0 = 1/2} 790 575 0 0 0.2 0.2 {}
T {always-on unit holds src_main near its bias between decisions, so integration starts at SAE} 1490 575 0 0 0.2 0.2 {}
T {as Mkeep_main} 2190 575 0 0 0.2 0.2 {}
T {replica reset} 90 875 0 0 0.2 0.2 {}
T {as Mswitch_main} 790 875 0 0 0.2 0.2 {}
T {14 units into the small rep node, the latch starts when the drains have fallen 0.2 to 0.25 V at every corner} 1490 875 0 0 0.2 0.2 {}
T {2 um, so sharp1 rises sharply from the rep ramp and the latch starts early} 2190 875 0 0 0.2 0.2 {}
T {as Msharp1_p} 90 1175 0 0 0.2 0.2 {}
T {holds sharp2, the common source of the NMOS cross pair, at VDD between decisions, so the latch draws no current and starts every decision from the same state} 790 1175 0 0 0.2 0.2 {}
T {the latch tail, 3 um, takes the cross pair's sources and the stop switches down together} 1490 1175 0 0 0.2 0.2 {}
T {drives the isolation gates, one stage after the latch starts} 2190 1175 0 0 0.2 0.2 {}
T {as Mfire_p} 90 1475 0 0 0.2 0.2 {}
T {lat_p follows drain_p until fire, 1 um so lat_p keeps up with the drain at ss_cold} 790 1475 0 0 0.2 0.2 {}
T {as Miso_p} 1490 1475 0 0 0.2 0.2 {}
T {0.75 um2, 6.4 mV pair sigma at the drains, divided by the preamplifier gain, sources on sharp2} 90 1775 0 0 0.2 0.2 {}
T {as Mcross_n_p} 790 1775 0 0 0.2 0.2 {}
T {restores the winner, holds the latch common mode up at ss_cold} 1490 1775 0 0 0.2 0.2 {}
T {as Mcross_p_p} 2190 1775 0 0 0.2 0.2 {}
T {OUT = not lat_p, low in reset, drives dout_latch and wire} 90 2075 0 0 0.2 0.2 {}
T {as Mout_p} 790 2075 0 0 0.2 0.2 {}
T {as Mout_p} 1490 2075 0 0 0.2 0.2 {}
T {as Mout_p} 2190 2075 0 0 0.2 0.2 {}
T {stops the main tail one stage before fire, so the drains hold the decision and the data lines are not dragged down} 90 2375 0 0 0.2 0.2 {}
T {as Mstop_main} 790 2375 0 0 0.2 0.2 {}
T {resets lat_p while fire is still high after SAE falls, without it the last decision biased the next by 14 mV at ss_cold} 1490 2375 0 0 0.2 0.2 {}
T {as Mreset_lat_p} 2190 2375 0 0 0.2 0.2 {}
