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
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
T {INP} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
T {INN} -55 16 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIMP dir=in}
T {TRIMP} -55 36 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIMN dir=in}
T {TRIMN} -55 56 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=in}
T {VBN} -55 76 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=SAE dir=in}
T {SAE} 55 -4 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
T {OUT} 55 16 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT_B dir=out}
T {OUT_B} 55 36 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
T {VDD} 55 56 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 76 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
