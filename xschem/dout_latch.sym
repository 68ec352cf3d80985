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
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT dir=in}
T {OUT} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OUT_B dir=in}
T {OUT_B} -55 16 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=DOUT dir=out}
T {DOUT} 55 -4 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 55 16 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 55 36 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
