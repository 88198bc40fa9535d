v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {halves, bodies on the opposite node} 140 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPA
W=20
L=0.35
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 2 1 {name=l1 sig_type=std_logic lab=VH}
C {lab_pin.sym} 220 230 2 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 2 1 {name=l4 sig_type=std_logic lab=B}
T {half A, W 20 keeps VBP near 0.11 V at sf, 0 C, 0.36 V} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNA
W=1
L=2
nf=2
mult=1
ad=0.145
pd=1.58
as=0.29
ps=3.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 170 2 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 230 2 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 200 0 0 {name=l7 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 740 200 2 1 {name=l8 sig_type=std_logic lab=B}
T {half A, L 2 as the row diode, one two-finger device so the high node's junctions stay small at ff_hot} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 200 0 0 {name=MPB
W=20
L=0.35
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 170 2 1 {name=l9 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1260 230 2 1 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 200 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 200 2 1 {name=l12 sig_type=std_logic lab=A}
T {half B, same as MPA} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=MNB
W=1
L=2
nf=2
mult=1
ad=0.145
pd=1.58
as=0.29
ps=3.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 170 2 1 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 230 2 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 200 0 0 {name=l15 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1780 200 2 1 {name=l16 sig_type=std_logic lab=A}
T {half B, same as MNA} 1700 245 0 0 0.2 0.2 {}
T {the deep n-well islands are drawn, not symbols: their well capacitance to VSS comes with the extracted cell} 2220 245 0 0 0.2 0.2 {}
T {header and resets} 140 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=MH
W=6
L=0.35
nf=2
mult=1
ad=0.87
pd=6.58
as=1.74
ps=13.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 430 2 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 490 2 1 {name=l22 sig_type=std_logic lab=VH}
C {lab_pin.sym} 180 460 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 460 2 1 {name=l24 sig_type=std_logic lab=VDD}
T {header, drops 6 mV at ss_cold} 140 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MRA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 430 2 1 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 490 2 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 460 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 740 460 2 1 {name=l28 sig_type=std_logic lab=VSS}
T {reset, minimum junction on A} 660 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MRB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 430 2 1 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 1260 490 2 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 460 0 0 {name=l31 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1260 460 2 1 {name=l32 sig_type=std_logic lab=VSS}
T {reset, minimum junction on B} 1180 505 0 0 0.2 0.2 {}
T {output inverter and its dummy} 140 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=MINA
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 690 2 1 {name=l33 sig_type=std_logic lab=YA}
C {lab_pin.sym} 220 750 2 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 720 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 720 2 1 {name=l36 sig_type=std_logic lab=VSS}
T {output inverter, W 10 so YA and its wire fall within 1 us at ss_cold} 140 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 720 0 0 {name=MIPA
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 690 2 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 750 2 1 {name=l38 sig_type=std_logic lab=YA}
C {lab_pin.sym} 700 720 0 0 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 720 2 1 {name=l40 sig_type=std_logic lab=VDD}
T {trip point near mid-supply at ss_cold} 660 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 720 0 0 {name=MINB
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 690 2 1 {name=l41 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1260 750 2 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l43 sig_type=std_logic lab=B}
C {lab_pin.sym} 1260 720 2 1 {name=l44 sig_type=std_logic lab=VSS}
T {dummy inverter, same as MINA} 1180 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 720 0 0 {name=MIPB
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 690 2 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 750 2 1 {name=l46 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1740 720 0 0 {name=l47 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 720 2 1 {name=l48 sig_type=std_logic lab=VDD}
T {dummy inverter, same as MIPA} 1700 765 0 0 0.2 0.2 {}
T {column driver} 140 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=MDN
W=8
L=0.5
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 950 2 1 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 1010 2 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 980 0 0 {name=l51 sig_type=std_logic lab=YA}
C {lab_pin.sym} 220 980 2 1 {name=l52 sig_type=std_logic lab=VSS}
T {column pull-down, sized for the ss_cold column delay} 140 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=MDE
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 950 2 1 {name=l53 sig_type=std_logic lab=COL}
C {lab_pin.sym} 740 1010 2 1 {name=l54 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 980 0 0 {name=l55 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 980 2 1 {name=l56 sig_type=std_logic lab=VSS}
T {tristate switch, L 0.5 against idle leakage} 660 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 980 0 0 {name=MUE
W=3
L=0.35
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 950 2 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1010 2 1 {name=l58 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1220 980 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1260 980 2 1 {name=l60 sig_type=std_logic lab=VDD}
T {tristate switch on the VDD side, full Vsg when on} 1180 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 980 0 0 {name=MU1
W=3
L=0.35
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 950 2 1 {name=l61 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1780 1010 2 1 {name=l62 sig_type=std_logic lab=UM}
C {lab_pin.sym} 1740 980 0 0 {name=l63 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1780 980 2 1 {name=l64 sig_type=std_logic lab=VDD}
T {column pull-up, stacked} 1700 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 980 0 0 {name=MU2
W=3
L=0.35
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2300 950 2 1 {name=l65 sig_type=std_logic lab=UM}
C {lab_pin.sym} 2300 1010 2 1 {name=l66 sig_type=std_logic lab=COL}
C {lab_pin.sym} 2260 980 0 0 {name=l67 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2300 980 2 1 {name=l68 sig_type=std_logic lab=VDD}
T {stack holds a low column against leakage at fs} 2220 1025 0 0 0.2 0.2 {}
T {dummy load on YB} 140 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1240 0 0 {name=MLN
W=8
L=0.5
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1210 2 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1270 2 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1240 0 0 {name=l71 sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 1240 2 1 {name=l72 sig_type=std_logic lab=VSS}
T {dummy load, gate of MDN} 140 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1240 0 0 {name=MLU1
W=3
L=0.35
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1210 2 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1270 2 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1240 0 0 {name=l75 sig_type=std_logic lab=YB}
C {lab_pin.sym} 740 1240 2 1 {name=l76 sig_type=std_logic lab=VDD}
T {dummy load, gate of MU1} 660 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1240 0 0 {name=MLU2
W=3
L=0.35
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1210 2 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1270 2 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1240 0 0 {name=l79 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1260 1240 2 1 {name=l80 sig_type=std_logic lab=VDD}
T {dummy load, gate of MU2} 1180 1285 0 0 0.2 0.2 {}
C {ipin.sym} -100 200 0 0 {name=p1 lab=VBP}
C {ipin.sym} -100 260 0 0 {name=p2 lab=VGN}
C {ipin.sym} -100 320 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 380 0 0 {name=p4 lab=ENB}
C {opin.sym} -100 440 0 0 {name=p5 lab=COL}
C {iopin.sym} -100 500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 560 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 3000 0 0 {name=MKU
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 6020 2970 6020 2950 {lab=UP}
C {devices/lab_pin.sym} 6020 2950 3 0 {name=l901 sig_type=std_logic lab=UP}
N 5980 3000 5960 3000 {lab=ENB}
C {devices/lab_pin.sym} 5960 3000 0 0 {name=l902 sig_type=std_logic lab=ENB}
N 6020 3030 6020 3050 {lab=VSS}
C {devices/lab_pin.sym} 6020 3050 1 0 {name=l903 sig_type=std_logic lab=VSS}
N 6020 3000 6040 3000 {lab=VSS}
C {devices/lab_pin.sym} 6040 3000 0 1 {name=l904 sig_type=std_logic lab=VSS}
T {holds the pull-up stack's top at 0 V in an idle cell, so the idle stack does not float and still leaks through two devices} 6060 3020 0 0 0.2 0.2 {}
