v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=ROW_EN0 dir=in}
T {ROW_EN0} -75 -177 0 0 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=ROW_EN1 dir=in}
T {ROW_EN1} -75 -137 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=ROW_EN2 dir=in}
T {ROW_EN2} -75 -97 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ROW_EN3 dir=in}
T {ROW_EN3} -75 -57 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ROW_EN4 dir=in}
T {ROW_EN4} -75 -17 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ROW_EN5 dir=in}
T {ROW_EN5} -75 23 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ROW_EN6 dir=in}
T {ROW_EN6} -75 63 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ROW_EN7 dir=in}
T {ROW_EN7} -75 103 0 0 0.15 0.15 {}
L 4 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=COL0 dir=inout}
T {COL0} 40 -177 0 0 0.15 0.15 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=COL1 dir=inout}
T {COL1} 40 -137 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=COL2 dir=inout}
T {COL2} 40 -97 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=COL3 dir=inout}
T {COL3} 40 -57 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=COL4 dir=inout}
T {COL4} 40 -17 0 0 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=COL5 dir=inout}
T {COL5} 40 23 0 0 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=COL6 dir=inout}
T {COL6} 40 63 0 0 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=COL7 dir=inout}
T {COL7} 40 103 0 0 0.15 0.15 {}
L 4 -40 -220 -40 -200 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=VDD dir=inout}
T {VDD} -55 -195 0 0 0.15 0.15 {}
L 4 40 -220 40 -200 {}
B 5 37.5 -222.5 42.5 -217.5 {name=VDDH dir=inout}
T {VDDH} 25 -195 0 0 0.15 0.15 {}
L 4 0 200 0 220 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=IDLE dir=out}
T {IDLE} 40 173 0 0 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {VSS} -10 180 0 0 0.15 0.15 {}
T {@symname} -60 150 0 0 0.2 0.2 {}
T {@name} -60 225 0 0 0.2 0.2 {}
