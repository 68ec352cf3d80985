v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL0 dir=inout}
T {BL0} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BL1 dir=inout}
T {BL1} -55 16 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BL2 dir=inout}
T {BL2} -55 36 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BL3 dir=inout}
T {BL3} -55 56 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BLB0 dir=inout}
T {BLB0} -55 76 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=BLB1 dir=inout}
T {BLB1} -55 96 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=BLB2 dir=inout}
T {BLB2} -55 116 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=BLB3 dir=inout}
T {BLB3} -55 136 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SEL0 dir=in}
T {SEL0} -55 156 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=SEL1 dir=in}
T {SEL1} 55 -4 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=SEL2 dir=in}
T {SEL2} 55 16 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=SEL3 dir=in}
T {SEL3} 55 36 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=DL dir=inout}
T {DL} 55 56 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=DLB dir=inout}
T {DLB} 55 76 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=PCH_B dir=in}
T {PCH_B} 55 96 0 1 0.2 0.2 {}
L 7 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VDD dir=inout}
T {VDD} 55 116 0 1 0.2 0.2 {}
L 7 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout}
T {VSS} 55 136 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
