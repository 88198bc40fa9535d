v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VBN dir=in}
L 4 -100 -80 -80 -80 {}
T {VBN} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=LEG dir=inout}
L 4 -100 -40 -80 -40 {}
T {LEG} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
L 4 -100 40 -80 40 {}
T {ENB} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EQ dir=in}
L 4 -100 80 -80 80 {}
T {EQ} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=COL dir=out}
L 4 100 -80 80 -80 {}
T {COL} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
L 4 100 -40 80 -40 {}
T {VDD} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
L 4 100 0 80 0 {}
T {VSS} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
