v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -50 {lab=VREF}
N 0 30 0 50 {lab=tap56}
N 0 270 0 250 {lab=tap56}
N 0 330 0 350 {lab=tap55}
N 0 570 0 550 {lab=tap55}
N 0 630 0 650 {lab=tap54}
N 0 870 0 850 {lab=tap54}
N 0 930 0 950 {lab=tap53}
N 0 1170 0 1150 {lab=tap53}
N 0 1230 0 1250 {lab=tap52}
N 0 1470 0 1450 {lab=tap52}
N 0 1530 0 1550 {lab=tap51}
N 0 1770 0 1750 {lab=tap51}
N 0 1830 0 1850 {lab=tap50}
N 0 2070 0 2050 {lab=tap50}
N 0 2130 0 2150 {lab=tap49}
N 0 2370 0 2350 {lab=tap49}
N 0 2430 0 2450 {lab=tap48}
N 0 2670 0 2650 {lab=tap48}
N 0 2730 0 2750 {lab=tap47}
N 0 2970 0 2950 {lab=tap47}
N 0 3030 0 3050 {lab=tap46}
N 0 3270 0 3250 {lab=tap46}
N 0 3330 0 3350 {lab=tap45}
N 0 3570 0 3550 {lab=tap45}
N 0 3630 0 3650 {lab=tap44}
N 0 3870 0 3850 {lab=tap44}
N 0 3930 0 3950 {lab=tap43}
N 0 4170 0 4150 {lab=tap43}
N 0 4230 0 4250 {lab=tap42}
N 0 4470 0 4450 {lab=tap42}
N 0 4530 0 4550 {lab=tap41}
N 0 4770 0 4750 {lab=tap41}
N 0 4830 0 4850 {lab=tap40}
N 0 5070 0 5050 {lab=tap40}
N 0 5130 0 5150 {lab=tap39}
N 0 5370 0 5350 {lab=tap39}
N 0 5430 0 5450 {lab=tap38}
N 0 5670 0 5650 {lab=tap38}
N 0 5730 0 5750 {lab=tap37}
N 0 5970 0 5950 {lab=tap37}
N 0 6030 0 6050 {lab=tap36}
N 0 6270 0 6250 {lab=tap36}
N 0 6330 0 6350 {lab=tap35}
N 0 6570 0 6550 {lab=tap35}
N 0 6630 0 6650 {lab=tap34}
N 0 6870 0 6850 {lab=tap34}
N 0 6930 0 6950 {lab=tap33}
N 0 7170 0 7150 {lab=tap33}
N 0 7230 0 7250 {lab=tap32}
N 0 7470 0 7450 {lab=tap32}
N 0 7530 0 7550 {lab=tap31}
N 0 7770 0 7750 {lab=tap31}
N 0 7830 0 7850 {lab=tap30}
N 0 8070 0 8050 {lab=tap30}
N 0 8130 0 8150 {lab=tap29}
N 0 8370 0 8350 {lab=tap29}
N 0 8430 0 8450 {lab=tap28}
N 0 8670 0 8650 {lab=tap28}
N 0 8730 0 8750 {lab=tap27}
N 0 8970 0 8950 {lab=tap27}
N 0 9030 0 9050 {lab=tap26}
N 0 9270 0 9250 {lab=tap26}
N 0 9330 0 9350 {lab=tap25}
N 0 9570 0 9550 {lab=tap25}
N 0 9630 0 9650 {lab=tap24}
N 0 9870 0 9850 {lab=tap24}
N 0 9930 0 9950 {lab=tap23}
N 0 10170 0 10150 {lab=tap23}
N 0 10230 0 10250 {lab=tap22}
N 0 10470 0 10450 {lab=tap22}
N 0 10530 0 10550 {lab=tap21}
N 0 10770 0 10750 {lab=tap21}
N 0 10830 0 10850 {lab=tap20}
N 0 11070 0 11050 {lab=tap20}
N 0 11130 0 11150 {lab=tap19}
N 0 11370 0 11350 {lab=tap19}
N 0 11430 0 11450 {lab=tap18}
N 0 11670 0 11650 {lab=tap18}
N 0 11730 0 11750 {lab=tap17}
N 0 11970 0 11950 {lab=tap17}
N 0 12030 0 12050 {lab=tap16}
N 0 12270 0 12250 {lab=tap16}
N 0 12330 0 12350 {lab=tap15}
N 0 12570 0 12550 {lab=tap15}
N 0 12630 0 12650 {lab=tap14}
N 0 12870 0 12850 {lab=tap14}
N 0 12930 0 12950 {lab=tap13}
N 0 13170 0 13150 {lab=tap13}
N 0 13230 0 13250 {lab=tap12}
N 0 13470 0 13450 {lab=tap12}
N 0 13530 0 13550 {lab=tap11}
N 0 13770 0 13750 {lab=tap11}
N 0 13830 0 13850 {lab=tap10}
N 0 14070 0 14050 {lab=tap10}
N 0 14130 0 14150 {lab=tap9}
N 0 14370 0 14350 {lab=tap9}
N 0 14430 0 14450 {lab=tap8}
N 0 14670 0 14650 {lab=tap8}
N 0 14730 0 14750 {lab=tap7}
N 0 14970 0 14950 {lab=tap7}
N 0 15030 0 15050 {lab=tap6}
N 0 15270 0 15250 {lab=tap6}
N 0 15330 0 15350 {lab=tap5}
N 0 15570 0 15550 {lab=tap5}
N 0 15630 0 15650 {lab=tap4}
N 0 15870 0 15850 {lab=tap4}
N 0 15930 0 15950 {lab=tap3}
N 0 16170 0 16150 {lab=tap3}
N 0 16230 0 16250 {lab=tap2}
N 0 16470 0 16450 {lab=tap2}
N 0 16530 0 16550 {lab=tap1}
N 0 16770 0 16750 {lab=tap1}
N 0 16830 0 16850 {lab=tap0}
N 0 17070 0 17050 {lab=tap0}
N 0 17130 0 17150 {lab=foot}
N 20 17430 20 17450 {lab=VSS}
N -20 17400 -40 17400 {lab=EN}
N 20 17370 20 17350 {lab=foot}
N 20 17400 40 17400 {lab=VSS}
N 20 18030 20 18050 {lab=C0_b}
N -20 18000 -40 18000 {lab=C0}
N 20 17970 20 17950 {lab=VDD}
N 20 18000 40 18000 {lab=VDD}
N 2520 18030 2520 18050 {lab=VSS}
N 2480 18000 2460 18000 {lab=C0}
N 2520 17970 2520 17950 {lab=C0_b}
N 2520 18000 2540 18000 {lab=VSS}
N 20 18330 20 18350 {lab=C1_b}
N -20 18300 -40 18300 {lab=C1}
N 20 18270 20 18250 {lab=VDD}
N 20 18300 40 18300 {lab=VDD}
N 2520 18330 2520 18350 {lab=VSS}
N 2480 18300 2460 18300 {lab=C1}
N 2520 18270 2520 18250 {lab=C1_b}
N 2520 18300 2540 18300 {lab=VSS}
N 20 18630 20 18650 {lab=C2_b}
N -20 18600 -40 18600 {lab=C2}
N 20 18570 20 18550 {lab=VDD}
N 20 18600 40 18600 {lab=VDD}
N 2520 18630 2520 18650 {lab=VSS}
N 2480 18600 2460 18600 {lab=C2}
N 2520 18570 2520 18550 {lab=C2_b}
N 2520 18600 2540 18600 {lab=VSS}
N 20 18930 20 18950 {lab=C3_b}
N -20 18900 -40 18900 {lab=C3}
N 20 18870 20 18850 {lab=VDD}
N 20 18900 40 18900 {lab=VDD}
N 2520 18930 2520 18950 {lab=VSS}
N 2480 18900 2460 18900 {lab=C3}
N 2520 18870 2520 18850 {lab=C3_b}
N 2520 18900 2540 18900 {lab=VSS}
N 20 19230 20 19250 {lab=C4_b}
N -20 19200 -40 19200 {lab=C4}
N 20 19170 20 19150 {lab=VDD}
N 20 19200 40 19200 {lab=VDD}
N 2520 19230 2520 19250 {lab=VSS}
N 2480 19200 2460 19200 {lab=C4}
N 2520 19170 2520 19150 {lab=C4_b}
N 2520 19200 2540 19200 {lab=VSS}
N 20 19530 20 19550 {lab=cal_b}
N -20 19500 -40 19500 {lab=CAL}
N 20 19470 20 19450 {lab=VDD}
N 20 19500 40 19500 {lab=VDD}
N 2520 19530 2520 19550 {lab=VSS}
N 2480 19500 2460 19500 {lab=CAL}
N 2520 19470 2520 19450 {lab=cal_b}
N 2520 19500 2540 19500 {lab=VSS}
N 3020 30 3020 50 {lab=p0_0}
N 2980 0 2960 0 {lab=C2}
N 3020 -30 3020 -50 {lab=tap0}
N 3020 0 3040 0 {lab=VDD}
N 3020 330 3020 350 {lab=p0_0}
N 2980 300 2960 300 {lab=C2_b}
N 3020 270 3020 250 {lab=tap8}
N 3020 300 3040 300 {lab=VDD}
N 3020 630 3020 650 {lab=p0_1}
N 2980 600 2960 600 {lab=C2}
N 3020 570 3020 550 {lab=tap16}
N 3020 600 3040 600 {lab=VDD}
N 3020 930 3020 950 {lab=p0_1}
N 2980 900 2960 900 {lab=C2_b}
N 3020 870 3020 850 {lab=tap24}
N 3020 900 3040 900 {lab=VDD}
N 3020 1230 3020 1250 {lab=p0_2}
N 2980 1200 2960 1200 {lab=C2}
N 3020 1170 3020 1150 {lab=tap32}
N 3020 1200 3040 1200 {lab=VDD}
N 3020 1530 3020 1550 {lab=p0_2}
N 2980 1500 2960 1500 {lab=C2_b}
N 3020 1470 3020 1450 {lab=tap40}
N 3020 1500 3040 1500 {lab=VDD}
N 3020 1830 3020 1850 {lab=p0_3}
N 2980 1800 2960 1800 {lab=C2}
N 3020 1770 3020 1750 {lab=tap48}
N 3020 1800 3040 1800 {lab=VDD}
N 3020 2130 3020 2150 {lab=p0_3}
N 2980 2100 2960 2100 {lab=C2_b}
N 3020 2070 3020 2050 {lab=tap56}
N 3020 2100 3040 2100 {lab=VDD}
N 5720 30 5720 50 {lab=p1_0}
N 5680 0 5660 0 {lab=C3}
N 5720 -30 5720 -50 {lab=p0_0}
N 5720 0 5740 0 {lab=VDD}
N 5720 330 5720 350 {lab=p1_0}
N 5680 300 5660 300 {lab=C3_b}
N 5720 270 5720 250 {lab=p0_1}
N 5720 300 5740 300 {lab=VDD}
N 5720 630 5720 650 {lab=p1_1}
N 5680 600 5660 600 {lab=C3}
N 5720 570 5720 550 {lab=p0_2}
N 5720 600 5740 600 {lab=VDD}
N 5720 930 5720 950 {lab=p1_1}
N 5680 900 5660 900 {lab=C3_b}
N 5720 870 5720 850 {lab=p0_3}
N 5720 900 5740 900 {lab=VDD}
N 8420 30 8420 50 {lab=TRIMP}
N 8380 0 8360 0 {lab=C4}
N 8420 -30 8420 -50 {lab=p1_0}
N 8420 0 8440 0 {lab=VDD}
N 8420 330 8420 350 {lab=TRIMP}
N 8380 300 8360 300 {lab=C4_b}
N 8420 270 8420 250 {lab=p1_1}
N 8420 300 8440 300 {lab=VDD}
N 11120 30 11120 50 {lab=n0_0}
N 11080 0 11060 0 {lab=CAL}
N 11120 -30 11120 -50 {lab=tap25}
N 11120 0 11140 0 {lab=VDD}
N 11120 330 11120 350 {lab=n0_0}
N 11080 300 11060 300 {lab=cal_b}
N 11120 270 11120 250 {lab=tap26}
N 11120 300 11140 300 {lab=VDD}
N 11120 630 11120 650 {lab=n0_1}
N 11080 600 11060 600 {lab=CAL}
N 11120 570 11120 550 {lab=tap27}
N 11120 600 11140 600 {lab=VDD}
N 11120 930 11120 950 {lab=n0_1}
N 11080 900 11060 900 {lab=cal_b}
N 11120 870 11120 850 {lab=tap28}
N 11120 900 11140 900 {lab=VDD}
N 11120 1230 11120 1250 {lab=n0_2}
N 11080 1200 11060 1200 {lab=CAL}
N 11120 1170 11120 1150 {lab=tap29}
N 11120 1200 11140 1200 {lab=VDD}
N 11120 1530 11120 1550 {lab=n0_2}
N 11080 1500 11060 1500 {lab=cal_b}
N 11120 1470 11120 1450 {lab=tap30}
N 11120 1500 11140 1500 {lab=VDD}
N 11120 1830 11120 1850 {lab=n0_3}
N 11080 1800 11060 1800 {lab=CAL}
N 11120 1770 11120 1750 {lab=tap31}
N 11120 1800 11140 1800 {lab=VDD}
N 11120 2130 11120 2150 {lab=n0_3}
N 11080 2100 11060 2100 {lab=cal_b}
N 11120 2070 11120 2050 {lab=tap32}
N 11120 2100 11140 2100 {lab=VDD}
N 13820 30 13820 50 {lab=n1_0}
N 13780 0 13760 0 {lab=C0_b}
N 13820 -30 13820 -50 {lab=n0_0}
N 13820 0 13840 0 {lab=VDD}
N 13820 330 13820 350 {lab=n1_0}
N 13780 300 13760 300 {lab=C0}
N 13820 270 13820 250 {lab=n0_1}
N 13820 300 13840 300 {lab=VDD}
N 13820 630 13820 650 {lab=n1_1}
N 13780 600 13760 600 {lab=C0_b}
N 13820 570 13820 550 {lab=n0_2}
N 13820 600 13840 600 {lab=VDD}
N 13820 930 13820 950 {lab=n1_1}
N 13780 900 13760 900 {lab=C0}
N 13820 870 13820 850 {lab=n0_3}
N 13820 900 13840 900 {lab=VDD}
N 16520 30 16520 50 {lab=TRIMN}
N 16480 0 16460 0 {lab=C1_b}
N 16520 -30 16520 -50 {lab=n1_0}
N 16520 0 16540 0 {lab=VDD}
N 16520 330 16520 350 {lab=TRIMN}
N 16480 300 16460 300 {lab=C1}
N 16520 270 16520 250 {lab=n1_1}
N 16520 300 16540 300 {lab=VDD}
N 19200 -30 19200 -50 {lab=TRIMP}
N 19200 30 19200 50 {lab=VSS}
N 19200 270 19200 250 {lab=TRIMN}
N 19200 330 19200 350 {lab=VSS}
N 19200 570 19200 550 {lab=p0_0}
N 19200 630 19200 650 {lab=VSS}
N 19200 870 19200 850 {lab=p0_1}
N 19200 930 19200 950 {lab=VSS}
N 19200 1170 19200 1150 {lab=p0_2}
N 19200 1230 19200 1250 {lab=VSS}
N 19200 1470 19200 1450 {lab=p0_3}
N 19200 1530 19200 1550 {lab=VSS}
N 19200 1770 19200 1750 {lab=C2}
N 19200 1830 19200 1850 {lab=VSS}
N 19200 2070 19200 2050 {lab=C2_b}
N 19200 2130 19200 2150 {lab=VSS}
N 19200 2370 19200 2350 {lab=CAL}
N 19200 2430 19200 2450 {lab=VSS}
N 19200 2670 19200 2650 {lab=cal_b}
N 19200 2730 19200 2750 {lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CAL}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=C0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=C1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=C2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=C3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=C4}
C {opin.sym} -400 -80 0 0 {name=p9 lab=TRIMP}
C {opin.sym} -400 -40 0 0 {name=p10 lab=TRIMN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtop
w=0.5u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 3 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 50 1 0 {name=l2 sig_type=std_logic lab=tap56}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rstep55
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 250 3 0 {name=l3 sig_type=std_logic lab=tap56}
C {lab_pin.sym} 0 350 1 0 {name=l4 sig_type=std_logic lab=tap55}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rstep54
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 550 3 0 {name=l5 sig_type=std_logic lab=tap55}
C {lab_pin.sym} 0 650 1 0 {name=l6 sig_type=std_logic lab=tap54}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rstep53
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 3 0 {name=l7 sig_type=std_logic lab=tap54}
C {lab_pin.sym} 0 950 1 0 {name=l8 sig_type=std_logic lab=tap53}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rstep52
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1150 3 0 {name=l9 sig_type=std_logic lab=tap53}
C {lab_pin.sym} 0 1250 1 0 {name=l10 sig_type=std_logic lab=tap52}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=Rstep51
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1450 3 0 {name=l11 sig_type=std_logic lab=tap52}
C {lab_pin.sym} 0 1550 1 0 {name=l12 sig_type=std_logic lab=tap51}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rstep50
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1750 3 0 {name=l13 sig_type=std_logic lab=tap51}
C {lab_pin.sym} 0 1850 1 0 {name=l14 sig_type=std_logic lab=tap50}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=Rstep49
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2050 3 0 {name=l15 sig_type=std_logic lab=tap50}
C {lab_pin.sym} 0 2150 1 0 {name=l16 sig_type=std_logic lab=tap49}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rstep48
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2350 3 0 {name=l17 sig_type=std_logic lab=tap49}
C {lab_pin.sym} 0 2450 1 0 {name=l18 sig_type=std_logic lab=tap48}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=Rstep47
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2650 3 0 {name=l19 sig_type=std_logic lab=tap48}
C {lab_pin.sym} 0 2750 1 0 {name=l20 sig_type=std_logic lab=tap47}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=Rstep46
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2950 3 0 {name=l21 sig_type=std_logic lab=tap47}
C {lab_pin.sym} 0 3050 1 0 {name=l22 sig_type=std_logic lab=tap46}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=Rstep45
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3250 3 0 {name=l23 sig_type=std_logic lab=tap46}
C {lab_pin.sym} 0 3350 1 0 {name=l24 sig_type=std_logic lab=tap45}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=Rstep44
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3550 3 0 {name=l25 sig_type=std_logic lab=tap45}
C {lab_pin.sym} 0 3650 1 0 {name=l26 sig_type=std_logic lab=tap44}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=Rstep43
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3850 3 0 {name=l27 sig_type=std_logic lab=tap44}
C {lab_pin.sym} 0 3950 1 0 {name=l28 sig_type=std_logic lab=tap43}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=Rstep42
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 4150 3 0 {name=l29 sig_type=std_logic lab=tap43}
C {lab_pin.sym} 0 4250 1 0 {name=l30 sig_type=std_logic lab=tap42}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=Rstep41
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 4450 3 0 {name=l31 sig_type=std_logic lab=tap42}
C {lab_pin.sym} 0 4550 1 0 {name=l32 sig_type=std_logic lab=tap41}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=Rstep40
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 4750 3 0 {name=l33 sig_type=std_logic lab=tap41}
C {lab_pin.sym} 0 4850 1 0 {name=l34 sig_type=std_logic lab=tap40}
C {sg13g2_pr/rppd.sym} 0 5100 0 0 {name=Rstep39
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 5050 3 0 {name=l35 sig_type=std_logic lab=tap40}
C {lab_pin.sym} 0 5150 1 0 {name=l36 sig_type=std_logic lab=tap39}
C {sg13g2_pr/rppd.sym} 0 5400 0 0 {name=Rstep38
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 5350 3 0 {name=l37 sig_type=std_logic lab=tap39}
C {lab_pin.sym} 0 5450 1 0 {name=l38 sig_type=std_logic lab=tap38}
C {sg13g2_pr/rppd.sym} 0 5700 0 0 {name=Rstep37
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 5650 3 0 {name=l39 sig_type=std_logic lab=tap38}
C {lab_pin.sym} 0 5750 1 0 {name=l40 sig_type=std_logic lab=tap37}
C {sg13g2_pr/rppd.sym} 0 6000 0 0 {name=Rstep36
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 5950 3 0 {name=l41 sig_type=std_logic lab=tap37}
C {lab_pin.sym} 0 6050 1 0 {name=l42 sig_type=std_logic lab=tap36}
C {sg13g2_pr/rppd.sym} 0 6300 0 0 {name=Rstep35
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 6250 3 0 {name=l43 sig_type=std_logic lab=tap36}
C {lab_pin.sym} 0 6350 1 0 {name=l44 sig_type=std_logic lab=tap35}
C {sg13g2_pr/rppd.sym} 0 6600 0 0 {name=Rstep34
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 6550 3 0 {name=l45 sig_type=std_logic lab=tap35}
C {lab_pin.sym} 0 6650 1 0 {name=l46 sig_type=std_logic lab=tap34}
C {sg13g2_pr/rppd.sym} 0 6900 0 0 {name=Rstep33
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 6850 3 0 {name=l47 sig_type=std_logic lab=tap34}
C {lab_pin.sym} 0 6950 1 0 {name=l48 sig_type=std_logic lab=tap33}
C {sg13g2_pr/rppd.sym} 0 7200 0 0 {name=Rstep32
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 7150 3 0 {name=l49 sig_type=std_logic lab=tap33}
C {lab_pin.sym} 0 7250 1 0 {name=l50 sig_type=std_logic lab=tap32}
C {sg13g2_pr/rppd.sym} 0 7500 0 0 {name=Rstep31
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 7450 3 0 {name=l51 sig_type=std_logic lab=tap32}
C {lab_pin.sym} 0 7550 1 0 {name=l52 sig_type=std_logic lab=tap31}
C {sg13g2_pr/rppd.sym} 0 7800 0 0 {name=Rstep30
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 7750 3 0 {name=l53 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 0 7850 1 0 {name=l54 sig_type=std_logic lab=tap30}
C {sg13g2_pr/rppd.sym} 0 8100 0 0 {name=Rstep29
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 8050 3 0 {name=l55 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 0 8150 1 0 {name=l56 sig_type=std_logic lab=tap29}
C {sg13g2_pr/rppd.sym} 0 8400 0 0 {name=Rstep28
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 8350 3 0 {name=l57 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 0 8450 1 0 {name=l58 sig_type=std_logic lab=tap28}
C {sg13g2_pr/rppd.sym} 0 8700 0 0 {name=Rstep27
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 8650 3 0 {name=l59 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 0 8750 1 0 {name=l60 sig_type=std_logic lab=tap27}
C {sg13g2_pr/rppd.sym} 0 9000 0 0 {name=Rstep26
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 8950 3 0 {name=l61 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 0 9050 1 0 {name=l62 sig_type=std_logic lab=tap26}
C {sg13g2_pr/rppd.sym} 0 9300 0 0 {name=Rstep25
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 9250 3 0 {name=l63 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 0 9350 1 0 {name=l64 sig_type=std_logic lab=tap25}
C {sg13g2_pr/rppd.sym} 0 9600 0 0 {name=Rstep24
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 9550 3 0 {name=l65 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 0 9650 1 0 {name=l66 sig_type=std_logic lab=tap24}
C {sg13g2_pr/rppd.sym} 0 9900 0 0 {name=Rstep23
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 9850 3 0 {name=l67 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 0 9950 1 0 {name=l68 sig_type=std_logic lab=tap23}
C {sg13g2_pr/rppd.sym} 0 10200 0 0 {name=Rstep22
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 10150 3 0 {name=l69 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 0 10250 1 0 {name=l70 sig_type=std_logic lab=tap22}
C {sg13g2_pr/rppd.sym} 0 10500 0 0 {name=Rstep21
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 10450 3 0 {name=l71 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 0 10550 1 0 {name=l72 sig_type=std_logic lab=tap21}
C {sg13g2_pr/rppd.sym} 0 10800 0 0 {name=Rstep20
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 10750 3 0 {name=l73 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 0 10850 1 0 {name=l74 sig_type=std_logic lab=tap20}
C {sg13g2_pr/rppd.sym} 0 11100 0 0 {name=Rstep19
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 11050 3 0 {name=l75 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 0 11150 1 0 {name=l76 sig_type=std_logic lab=tap19}
C {sg13g2_pr/rppd.sym} 0 11400 0 0 {name=Rstep18
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 11350 3 0 {name=l77 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 0 11450 1 0 {name=l78 sig_type=std_logic lab=tap18}
C {sg13g2_pr/rppd.sym} 0 11700 0 0 {name=Rstep17
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 11650 3 0 {name=l79 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 0 11750 1 0 {name=l80 sig_type=std_logic lab=tap17}
C {sg13g2_pr/rppd.sym} 0 12000 0 0 {name=Rstep16
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 11950 3 0 {name=l81 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 0 12050 1 0 {name=l82 sig_type=std_logic lab=tap16}
C {sg13g2_pr/rppd.sym} 0 12300 0 0 {name=Rstep15
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 12250 3 0 {name=l83 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 0 12350 1 0 {name=l84 sig_type=std_logic lab=tap15}
C {sg13g2_pr/rppd.sym} 0 12600 0 0 {name=Rstep14
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 12550 3 0 {name=l85 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 0 12650 1 0 {name=l86 sig_type=std_logic lab=tap14}
C {sg13g2_pr/rppd.sym} 0 12900 0 0 {name=Rstep13
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 12850 3 0 {name=l87 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 0 12950 1 0 {name=l88 sig_type=std_logic lab=tap13}
C {sg13g2_pr/rppd.sym} 0 13200 0 0 {name=Rstep12
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 13150 3 0 {name=l89 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 0 13250 1 0 {name=l90 sig_type=std_logic lab=tap12}
C {sg13g2_pr/rppd.sym} 0 13500 0 0 {name=Rstep11
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 13450 3 0 {name=l91 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 13550 1 0 {name=l92 sig_type=std_logic lab=tap11}
C {sg13g2_pr/rppd.sym} 0 13800 0 0 {name=Rstep10
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 13750 3 0 {name=l93 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 0 13850 1 0 {name=l94 sig_type=std_logic lab=tap10}
C {sg13g2_pr/rppd.sym} 0 14100 0 0 {name=Rstep9
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 14050 3 0 {name=l95 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 14150 1 0 {name=l96 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rppd.sym} 0 14400 0 0 {name=Rstep8
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 14350 3 0 {name=l97 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 14450 1 0 {name=l98 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rppd.sym} 0 14700 0 0 {name=Rstep7
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 14650 3 0 {name=l99 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 14750 1 0 {name=l100 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rppd.sym} 0 15000 0 0 {name=Rstep6
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 14950 3 0 {name=l101 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 15050 1 0 {name=l102 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rppd.sym} 0 15300 0 0 {name=Rstep5
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 15250 3 0 {name=l103 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 15350 1 0 {name=l104 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rppd.sym} 0 15600 0 0 {name=Rstep4
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 15550 3 0 {name=l105 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 15650 1 0 {name=l106 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} 0 15900 0 0 {name=Rstep3
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 15850 3 0 {name=l107 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 15950 1 0 {name=l108 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rppd.sym} 0 16200 0 0 {name=Rstep2
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 16150 3 0 {name=l109 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 16250 1 0 {name=l110 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 0 16500 0 0 {name=Rstep1
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 16450 3 0 {name=l111 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 16550 1 0 {name=l112 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rppd.sym} 0 16800 0 0 {name=Rstep0
w=2u
l=1.88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 16750 3 0 {name=l113 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 16850 1 0 {name=l114 sig_type=std_logic lab=tap0}
C {sg13g2_pr/rppd.sym} 0 17100 0 0 {name=Rbottom
w=0.5u
l=158.12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 17050 3 0 {name=l115 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 17150 1 0 {name=l116 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 17400 0 0 {name=Mfoot
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 17450 1 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 17400 0 0 {name=l118 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 17350 3 0 {name=l119 sig_type=std_logic lab=foot}
C {lab_pin.sym} 40 17400 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 18000 0 0 {name=Mc0_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 18050 1 0 {name=l121 sig_type=std_logic lab=C0_b}
C {lab_pin.sym} -40 18000 0 0 {name=l122 sig_type=std_logic lab=C0}
C {lab_pin.sym} 20 17950 3 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 18000 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 18000 0 0 {name=Mc0_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 18050 1 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 18000 0 0 {name=l126 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2520 17950 3 0 {name=l127 sig_type=std_logic lab=C0_b}
C {lab_pin.sym} 2540 18000 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 18300 0 0 {name=Mc1_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 18350 1 0 {name=l129 sig_type=std_logic lab=C1_b}
C {lab_pin.sym} -40 18300 0 0 {name=l130 sig_type=std_logic lab=C1}
C {lab_pin.sym} 20 18250 3 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 18300 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 18300 0 0 {name=Mc1_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 18350 1 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 18300 0 0 {name=l134 sig_type=std_logic lab=C1}
C {lab_pin.sym} 2520 18250 3 0 {name=l135 sig_type=std_logic lab=C1_b}
C {lab_pin.sym} 2540 18300 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 18600 0 0 {name=Mc2_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 18650 1 0 {name=l137 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} -40 18600 0 0 {name=l138 sig_type=std_logic lab=C2}
C {lab_pin.sym} 20 18550 3 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 18600 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 18600 0 0 {name=Mc2_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 18650 1 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 18600 0 0 {name=l142 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2520 18550 3 0 {name=l143 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 2540 18600 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 18900 0 0 {name=Mc3_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 18950 1 0 {name=l145 sig_type=std_logic lab=C3_b}
C {lab_pin.sym} -40 18900 0 0 {name=l146 sig_type=std_logic lab=C3}
C {lab_pin.sym} 20 18850 3 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 18900 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 18900 0 0 {name=Mc3_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 18950 1 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 18900 0 0 {name=l150 sig_type=std_logic lab=C3}
C {lab_pin.sym} 2520 18850 3 0 {name=l151 sig_type=std_logic lab=C3_b}
C {lab_pin.sym} 2540 18900 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 19200 0 0 {name=Mc4_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 19250 1 0 {name=l153 sig_type=std_logic lab=C4_b}
C {lab_pin.sym} -40 19200 0 0 {name=l154 sig_type=std_logic lab=C4}
C {lab_pin.sym} 20 19150 3 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 19200 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 19200 0 0 {name=Mc4_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 19250 1 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 19200 0 0 {name=l158 sig_type=std_logic lab=C4}
C {lab_pin.sym} 2520 19150 3 0 {name=l159 sig_type=std_logic lab=C4_b}
C {lab_pin.sym} 2540 19200 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 19500 0 0 {name=Mcal_inv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 19550 1 0 {name=l161 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -40 19500 0 0 {name=l162 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 19450 3 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 19500 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 19500 0 0 {name=Mcal_inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 19550 1 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 19500 0 0 {name=l166 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2520 19450 3 0 {name=l167 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2540 19500 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Mp0_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 50 1 0 {name=l169 sig_type=std_logic lab=p0_0}
C {lab_pin.sym} 2960 0 0 0 {name=l170 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3020 -50 3 0 {name=l171 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 3040 0 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=Mp0_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 350 1 0 {name=l173 sig_type=std_logic lab=p0_0}
C {lab_pin.sym} 2960 300 0 0 {name=l174 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 3020 250 3 0 {name=l175 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 3040 300 2 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=Mp0_1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 650 1 0 {name=l177 sig_type=std_logic lab=p0_1}
C {lab_pin.sym} 2960 600 0 0 {name=l178 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3020 550 3 0 {name=l179 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 3040 600 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=Mp0_1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 950 1 0 {name=l181 sig_type=std_logic lab=p0_1}
C {lab_pin.sym} 2960 900 0 0 {name=l182 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 3020 850 3 0 {name=l183 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 3040 900 2 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=Mp0_2a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1250 1 0 {name=l185 sig_type=std_logic lab=p0_2}
C {lab_pin.sym} 2960 1200 0 0 {name=l186 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3020 1150 3 0 {name=l187 sig_type=std_logic lab=tap32}
C {lab_pin.sym} 3040 1200 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=Mp0_2b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1550 1 0 {name=l189 sig_type=std_logic lab=p0_2}
C {lab_pin.sym} 2960 1500 0 0 {name=l190 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 3020 1450 3 0 {name=l191 sig_type=std_logic lab=tap40}
C {lab_pin.sym} 3040 1500 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1800 0 0 {name=Mp0_3a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1850 1 0 {name=l193 sig_type=std_logic lab=p0_3}
C {lab_pin.sym} 2960 1800 0 0 {name=l194 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3020 1750 3 0 {name=l195 sig_type=std_logic lab=tap48}
C {lab_pin.sym} 3040 1800 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2100 0 0 {name=Mp0_3b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2150 1 0 {name=l197 sig_type=std_logic lab=p0_3}
C {lab_pin.sym} 2960 2100 0 0 {name=l198 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 3020 2050 3 0 {name=l199 sig_type=std_logic lab=tap56}
C {lab_pin.sym} 3040 2100 2 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=Mp1_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5720 50 1 0 {name=l201 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 5660 0 0 0 {name=l202 sig_type=std_logic lab=C3}
C {lab_pin.sym} 5720 -50 3 0 {name=l203 sig_type=std_logic lab=p0_0}
C {lab_pin.sym} 5740 0 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 300 0 0 {name=Mp1_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5720 350 1 0 {name=l205 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 5660 300 0 0 {name=l206 sig_type=std_logic lab=C3_b}
C {lab_pin.sym} 5720 250 3 0 {name=l207 sig_type=std_logic lab=p0_1}
C {lab_pin.sym} 5740 300 2 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 600 0 0 {name=Mp1_1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5720 650 1 0 {name=l209 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 5660 600 0 0 {name=l210 sig_type=std_logic lab=C3}
C {lab_pin.sym} 5720 550 3 0 {name=l211 sig_type=std_logic lab=p0_2}
C {lab_pin.sym} 5740 600 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 900 0 0 {name=Mp1_1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5720 950 1 0 {name=l213 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 5660 900 0 0 {name=l214 sig_type=std_logic lab=C3_b}
C {lab_pin.sym} 5720 850 3 0 {name=l215 sig_type=std_logic lab=p0_3}
C {lab_pin.sym} 5740 900 2 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=Mp2_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8420 50 1 0 {name=l217 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 8360 0 0 0 {name=l218 sig_type=std_logic lab=C4}
C {lab_pin.sym} 8420 -50 3 0 {name=l219 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 8440 0 2 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 300 0 0 {name=Mp2_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8420 350 1 0 {name=l221 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 8360 300 0 0 {name=l222 sig_type=std_logic lab=C4_b}
C {lab_pin.sym} 8420 250 3 0 {name=l223 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 8440 300 2 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 0 0 0 {name=Mn0_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 50 1 0 {name=l225 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 11060 0 0 0 {name=l226 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 11120 -50 3 0 {name=l227 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 11140 0 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 300 0 0 {name=Mn0_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 350 1 0 {name=l229 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 11060 300 0 0 {name=l230 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 11120 250 3 0 {name=l231 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 11140 300 2 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 600 0 0 {name=Mn0_1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 650 1 0 {name=l233 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 11060 600 0 0 {name=l234 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 11120 550 3 0 {name=l235 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 11140 600 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 900 0 0 {name=Mn0_1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 950 1 0 {name=l237 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 11060 900 0 0 {name=l238 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 11120 850 3 0 {name=l239 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 11140 900 2 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 1200 0 0 {name=Mn0_2a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 1250 1 0 {name=l241 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 11060 1200 0 0 {name=l242 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 11120 1150 3 0 {name=l243 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 11140 1200 2 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 1500 0 0 {name=Mn0_2b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 1550 1 0 {name=l245 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 11060 1500 0 0 {name=l246 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 11120 1450 3 0 {name=l247 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 11140 1500 2 0 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 1800 0 0 {name=Mn0_3a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 1850 1 0 {name=l249 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 11060 1800 0 0 {name=l250 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 11120 1750 3 0 {name=l251 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 11140 1800 2 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 2100 0 0 {name=Mn0_3b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 11120 2150 1 0 {name=l253 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 11060 2100 0 0 {name=l254 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 11120 2050 3 0 {name=l255 sig_type=std_logic lab=tap32}
C {lab_pin.sym} 11140 2100 2 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 13800 0 0 0 {name=Mn1_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13820 50 1 0 {name=l257 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 13760 0 0 0 {name=l258 sig_type=std_logic lab=C0_b}
C {lab_pin.sym} 13820 -50 3 0 {name=l259 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 13840 0 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 13800 300 0 0 {name=Mn1_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13820 350 1 0 {name=l261 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 13760 300 0 0 {name=l262 sig_type=std_logic lab=C0}
C {lab_pin.sym} 13820 250 3 0 {name=l263 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 13840 300 2 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 13800 600 0 0 {name=Mn1_1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13820 650 1 0 {name=l265 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 13760 600 0 0 {name=l266 sig_type=std_logic lab=C0_b}
C {lab_pin.sym} 13820 550 3 0 {name=l267 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 13840 600 2 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 13800 900 0 0 {name=Mn1_1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13820 950 1 0 {name=l269 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 13760 900 0 0 {name=l270 sig_type=std_logic lab=C0}
C {lab_pin.sym} 13820 850 3 0 {name=l271 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 13840 900 2 0 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 16500 0 0 0 {name=Mn2_0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 16520 50 1 0 {name=l273 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 16460 0 0 0 {name=l274 sig_type=std_logic lab=C1_b}
C {lab_pin.sym} 16520 -50 3 0 {name=l275 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 16540 0 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 16500 300 0 0 {name=Mn2_0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 16520 350 1 0 {name=l277 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 16460 300 0 0 {name=l278 sig_type=std_logic lab=C1}
C {lab_pin.sym} 16520 250 3 0 {name=l279 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 16540 300 2 0 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 19200 0 0 0 {name=Cw_trimp
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 19200 -50 3 0 {name=l281 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 19200 50 1 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 300 0 0 {name=Cw_trimn
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 19200 250 3 0 {name=l283 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 19200 350 1 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 600 0 0 {name=Cw_p0_0
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 19200 550 3 0 {name=l285 sig_type=std_logic lab=p0_0}
C {lab_pin.sym} 19200 650 1 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 900 0 0 {name=Cw_p0_1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 19200 850 3 0 {name=l287 sig_type=std_logic lab=p0_1}
C {lab_pin.sym} 19200 950 1 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 1200 0 0 {name=Cw_p0_2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 19200 1150 3 0 {name=l289 sig_type=std_logic lab=p0_2}
C {lab_pin.sym} 19200 1250 1 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 1500 0 0 {name=Cw_p0_3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 19200 1450 3 0 {name=l291 sig_type=std_logic lab=p0_3}
C {lab_pin.sym} 19200 1550 1 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 1800 0 0 {name=Cw_c2
model=cparasitic
C=1.5f
spiceprefix=X
}
C {lab_pin.sym} 19200 1750 3 0 {name=l293 sig_type=std_logic lab=C2}
C {lab_pin.sym} 19200 1850 1 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 2100 0 0 {name=Cw_c2_b
model=cparasitic
C=1.5f
spiceprefix=X
}
C {lab_pin.sym} 19200 2050 3 0 {name=l295 sig_type=std_logic lab=C2_b}
C {lab_pin.sym} 19200 2150 1 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 2400 0 0 {name=Cw_cal
model=cparasitic
C=1.5f
spiceprefix=X
}
C {lab_pin.sym} 19200 2350 3 0 {name=l297 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 19200 2450 1 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 19200 2700 0 0 {name=Cw_cal_b
model=cparasitic
C=1.5f
spiceprefix=X
}
C {lab_pin.sym} 19200 2650 3 0 {name=l299 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 19200 2750 1 0 {name=l300 sig_type=std_logic lab=VSS}
T {places the middle of the common-mode range, tap 28, at 0.9 VREF} 90 -25 0 0 0.2 0.2 {}
T {unit step u, 2.82 mV at VREF 1.00 and 10 uA, for a trim step of 2.68 mV at the main input at tt. TRIMP takes tap 8(C4 C3 C2) and TRIMN tap 31 - 2(C1 C0) + CAL, so TRIMP - TRIMN = (2k - 31 - CAL)u. Coarse steps are eight units in series, so the tap ratios hold at every corner} 90 275 0 0 0.2 0.2 {}
T {as Rstep55} 90 575 0 0 0.2 0.2 {}
T {as Rstep55} 90 875 0 0 0.2 0.2 {}
T {as Rstep55} 90 1175 0 0 0.2 0.2 {}
T {as Rstep55} 90 1475 0 0 0.2 0.2 {}
T {as Rstep55} 90 1775 0 0 0.2 0.2 {}
T {as Rstep55} 90 2075 0 0 0.2 0.2 {}
T {as Rstep55} 90 2375 0 0 0.2 0.2 {}
T {as Rstep55} 90 2675 0 0 0.2 0.2 {}
T {as Rstep55} 90 2975 0 0 0.2 0.2 {}
T {as Rstep55} 90 3275 0 0 0.2 0.2 {}
T {as Rstep55} 90 3575 0 0 0.2 0.2 {}
T {as Rstep55} 90 3875 0 0 0.2 0.2 {}
T {as Rstep55} 90 4175 0 0 0.2 0.2 {}
T {as Rstep55} 90 4475 0 0 0.2 0.2 {}
T {as Rstep55} 90 4775 0 0 0.2 0.2 {}
T {as Rstep55} 90 5075 0 0 0.2 0.2 {}
T {as Rstep55} 90 5375 0 0 0.2 0.2 {}
T {as Rstep55} 90 5675 0 0 0.2 0.2 {}
T {as Rstep55} 90 5975 0 0 0.2 0.2 {}
T {as Rstep55} 90 6275 0 0 0.2 0.2 {}
T {as Rstep55} 90 6575 0 0 0.2 0.2 {}
T {as Rstep55} 90 6875 0 0 0.2 0.2 {}
T {as Rstep55} 90 7175 0 0 0.2 0.2 {}
T {as Rstep55} 90 7475 0 0 0.2 0.2 {}
T {as Rstep55} 90 7775 0 0 0.2 0.2 {}
T {as Rstep55} 90 8075 0 0 0.2 0.2 {}
T {as Rstep55} 90 8375 0 0 0.2 0.2 {}
T {as Rstep55} 90 8675 0 0 0.2 0.2 {}
T {as Rstep55} 90 8975 0 0 0.2 0.2 {}
T {as Rstep55} 90 9275 0 0 0.2 0.2 {}
T {as Rstep55} 90 9575 0 0 0.2 0.2 {}
T {as Rstep55} 90 9875 0 0 0.2 0.2 {}
T {as Rstep55} 90 10175 0 0 0.2 0.2 {}
T {as Rstep55} 90 10475 0 0 0.2 0.2 {}
T {as Rstep55} 90 10775 0 0 0.2 0.2 {}
T {as Rstep55} 90 11075 0 0 0.2 0.2 {}
T {as Rstep55} 90 11375 0 0 0.2 0.2 {}
T {as Rstep55} 90 11675 0 0 0.2 0.2 {}
T {as Rstep55} 90 11975 0 0 0.2 0.2 {}
T {as Rstep55} 90 12275 0 0 0.2 0.2 {}
T {as Rstep55} 90 12575 0 0 0.2 0.2 {}
T {as Rstep55} 90 12875 0 0 0.2 0.2 {}
T {as Rstep55} 90 13175 0 0 0.2 0.2 {}
T {as Rstep55} 90 13475 0 0 0.2 0.2 {}
T {as Rstep55} 90 13775 0 0 0.2 0.2 {}
T {as Rstep55} 90 14075 0 0 0.2 0.2 {}
T {as Rstep55} 90 14375 0 0 0.2 0.2 {}
T {as Rstep55} 90 14675 0 0 0.2 0.2 {}
T {as Rstep55} 90 14975 0 0 0.2 0.2 {}
T {as Rstep55} 90 15275 0 0 0.2 0.2 {}
T {as Rstep55} 90 15575 0 0 0.2 0.2 {}
T {as Rstep55} 90 15875 0 0 0.2 0.2 {}
T {as Rstep55} 90 16175 0 0 0.2 0.2 {}
T {as Rstep55} 90 16475 0 0 0.2 0.2 {}
T {as Rstep55} 90 16775 0 0 0.2 0.2 {}
T {sets 10 uA from VREF with the rest of the string} 90 17075 0 0 0.2 0.2 {}
T {small part of the 100 kohm string, L 0.3 for low leakage in sleep} 90 17375 0 0 0.2 0.2 {}
T {local complement for at most four switch gates, kept at the tree DAC's size} 90 17975 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 17975 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 90 18275 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 18275 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 90 18575 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 18575 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 90 18875 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 18875 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 90 19175 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 19175 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 90 19475 0 0 0.2 0.2 {}
T {as Mc0_inv_p} 2590 19475 0 0 0.2 0.2 {}
T {PMOS passes taps from 0.82 to 0.98 V. 1 um because the low taps leave little overdrive at ss_cold, and three in series settle TRIMP - TRIMN to 0.5u in 3.5 ns after a full-scale change} 3090 -25 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 275 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 575 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 875 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 1175 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 1475 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 1775 0 0 0.2 0.2 {}
T {as Mp0_0a} 3090 2075 0 0 0.2 0.2 {}
T {as Mp0_0a} 5790 -25 0 0 0.2 0.2 {}
T {as Mp0_0a} 5790 275 0 0 0.2 0.2 {}
T {as Mp0_0a} 5790 575 0 0 0.2 0.2 {}
T {as Mp0_0a} 5790 875 0 0 0.2 0.2 {}
T {as Mp0_0a} 8490 -25 0 0 0.2 0.2 {}
T {as Mp0_0a} 8490 275 0 0 0.2 0.2 {}
T {as Mp0_0a. The same width and depth as the TRIMP tree, so both outputs recover alike from the kick of the auxiliary pair at SAE} 11190 -25 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 275 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 575 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 875 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 1175 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 1475 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 1775 0 0 0.2 0.2 {}
T {as Mn0_0a} 11190 2075 0 0 0.2 0.2 {}
T {as Mn0_0a} 13890 -25 0 0 0.2 0.2 {}
T {as Mn0_0a} 13890 275 0 0 0.2 0.2 {}
T {as Mn0_0a} 13890 575 0 0 0.2 0.2 {}
T {as Mn0_0a} 13890 875 0 0 0.2 0.2 {}
T {as Mn0_0a} 16590 -25 0 0 0.2 0.2 {}
T {as Mn0_0a} 16590 275 0 0 0.2 0.2 {}
T {TRIMP route to the sense amplifier, 10 um} 19290 -25 0 0 0.2 0.2 {}
T {as Cw_trimp} 19290 275 0 0 0.2 0.2 {}
T {the string folds back every four units, so the two taps of a pair sit side by side, 5 um} 19290 575 0 0 0.2 0.2 {}
T {as Cw_p0_0} 19290 875 0 0 0.2 0.2 {}
T {as Cw_p0_0} 19290 1175 0 0 0.2 0.2 {}
T {as Cw_p0_0} 19290 1475 0 0 0.2 0.2 {}
T {first-level gate line along four switches, 8 um} 19290 1775 0 0 0.2 0.2 {}
T {as Cw_c2} 19290 2075 0 0 0.2 0.2 {}
T {as Cw_c2} 19290 2375 0 0 0.2 0.2 {}
T {as Cw_c2} 19290 2675 0 0 0.2 0.2 {}
