v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ROW_EN dir=in}
L 4 -150 0 -130 0 {}
T {ROW_EN} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VBN dir=in}
L 4 -150 20 -130 20 {}
T {VBN} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=LEG0 dir=inout}
L 4 -150 40 -130 40 {}
T {LEG0} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=LEG1 dir=inout}
L 4 -150 60 -130 60 {}
T {LEG1} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=LEG2 dir=inout}
L 4 -150 80 -130 80 {}
T {LEG2} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=LEG3 dir=inout}
L 4 -150 100 -130 100 {}
T {LEG3} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=LEG4 dir=inout}
L 4 -150 120 -130 120 {}
T {LEG4} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=LEG5 dir=inout}
L 4 -150 140 -130 140 {}
T {LEG5} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=LEG6 dir=inout}
L 4 -150 160 -130 160 {}
T {LEG6} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=LEG7 dir=inout}
L 4 -150 180 -130 180 {}
T {LEG7} -125 176 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=EN dir=out}
L 4 130 0 150 0 {}
T {EN} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ENB dir=out}
L 4 130 20 150 20 {}
T {ENB} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=EQ dir=out}
L 4 130 40 150 40 {}
T {EQ} 125 36 0 1 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=VDDH dir=inout}
L 4 -150 200 -130 200 {}
T {VDDH} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=VSSR dir=inout}
L 4 -150 220 -130 220 {}
T {VSSR} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=VSS dir=inout}
L 4 -150 240 -130 240 {}
T {VSS} -125 236 0 0 0.2 0.2 {}
