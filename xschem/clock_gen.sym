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
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
T {CLK} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CE dir=in}
T {CE} -55 16 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WE dir=in}
T {WE} -55 36 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CAL dir=in}
T {CAL} -55 56 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SLEEP dir=in}
T {SLEEP} -55 76 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SAE dir=in}
T {SAE} -55 96 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=PCH_B dir=out}
T {PCH_B} 55 -4 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=WLEN dir=out}
T {WLEN} 55 16 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=WDEN dir=out}
T {WDEN} 55 36 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=SAE_GO dir=out}
T {SAE_GO} 55 56 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=BIAS_EN dir=out}
T {BIAS_EN} 55 76 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
T {VDD} 55 96 0 1 0.2 0.2 {}
L 7 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
T {VSS} 55 116 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
