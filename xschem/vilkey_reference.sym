v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=IREF dir=inout}
L 4 -150 0 -130 0 {}
T {IREF} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM0 dir=in}
L 4 -150 20 -130 20 {}
T {TRIM0} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM1 dir=in}
L 4 -150 40 -130 40 {}
T {TRIM1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=TRIM2 dir=in}
L 4 -150 60 -130 60 {}
T {TRIM2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=TRIM3 dir=in}
L 4 -150 80 -130 80 {}
T {TRIM3} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VBN dir=out}
L 4 130 0 150 0 {}
T {VBN} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VSS dir=inout}
L 4 -150 100 -130 100 {}
T {VSS} -125 96 0 0 0.2 0.2 {}
