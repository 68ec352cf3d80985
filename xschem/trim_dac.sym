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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=in}
T {VREF} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
T {EN} -55 16 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CAL dir=in}
T {CAL} -55 36 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=C0 dir=in}
T {C0} -55 56 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=C1 dir=in}
T {C1} -55 76 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=C2 dir=in}
T {C2} -55 96 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=C3 dir=in}
T {C3} 55 -4 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=C4 dir=in}
T {C4} 55 16 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=TRIMP dir=out}
T {TRIMP} 55 36 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=TRIMN dir=out}
T {TRIMN} 55 56 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=inout}
T {VDD} 55 76 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {VSS} 55 96 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
