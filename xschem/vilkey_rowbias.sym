v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 100 130 100 {}
L 4 -130 -20 -130 100 {}
L 4 130 -20 130 100 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ROW_EN dir=in}
L 4 -150 0 -130 0 {}
T {ROW_EN} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=FEED dir=inout}
L 4 -150 20 -130 20 {}
T {FEED} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VGN dir=out}
L 4 -150 40 -130 40 {}
T {VGN} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=EN dir=out}
L 4 -150 60 -130 60 {}
T {EN} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ENB dir=out}
L 4 -150 80 -130 80 {}
T {ENB} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VDDH dir=inout}
L 4 130 0 150 0 {}
T {VDDH} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VSSR dir=inout}
L 4 130 20 150 20 {}
T {VSSR} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
L 4 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
