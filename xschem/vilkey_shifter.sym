v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -27 0 0 0.2 0.2 {}
T {OUT} 30 -27 0 0 0.2 0.2 {}
T {RST} -55 13 0 0 0.2 0.2 {}
T {VDD} -35 -55 0 0 0.2 0.2 {}
T {VDDH} 5 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -50 5 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
