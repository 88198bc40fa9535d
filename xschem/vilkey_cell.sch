v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=Mp1
L=0.35
W=0.5
nf=1
mult=10
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 200 2 0 {name=l8 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 220 230 0 1 {name=l9 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 220 200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {ten Mp2 units by mult, one mismatch draw scaled by the kit, 0.14 V left to the leg at ss_cold} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=Mp2
L=0.35
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 200 2 0 {name=l14 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=B}
T {one unit of Mp1, 1 nA, small for a wide offset spread} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=Mh2
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 2 0 {name=l20 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {cuts Mp2 while idle, its forward-biased body leaks 15 nA} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=Mn2
L=2
W=0.94
nf=1
mult=1
ad=0.2726
pd=2.46
as=0.2726
ps=2.46
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} 1380 200 2 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l28 sig_type=std_logic lab=B}
T {leg/10 at the leg's length} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=Mh
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 2 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 230 0 1 {name=l33 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1820 200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {header, off while ENB is high} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=Mp3
L=0.5
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l37 sig_type=std_logic lab=VH}
C {lab_pin.sym} 180 500 2 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 530 0 1 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {sets the release point with Mn3, ones 55% at tt} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=Mn3
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=B}
C {lab_pin.sym} 580 500 2 0 {name=l44 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 530 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {holds B low against Mp3 leakage at fs} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=Meq
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 500 2 0 {name=l50 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 1020 530 0 1 {name=l51 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {equalize} 940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=Mra
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l55 sig_type=std_logic lab=A}
C {lab_pin.sym} 1380 500 2 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 530 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {reset A} 1340 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=Mrb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l61 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 500 2 0 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 530 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {reset B} 1740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=Mp4
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 800 2 0 {name=l68 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 830 0 1 {name=l69 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 800 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {output pull-up} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=Mp5
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 580 800 2 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 830 0 1 {name=l75 sig_type=std_logic lab=COL}
C {lab_pin.sym} 620 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {tristate, gate 0 V when enabled} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mn5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l79 sig_type=std_logic lab=COL}
C {lab_pin.sym} 980 800 2 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 830 0 1 {name=l81 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 800 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {tristate, 1.8 V gate} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=Mn4
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l85 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1380 800 2 0 {name=l86 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {L 0.5 for 50 nA against idle column leakage, L 0.15 gives 4 nA} 1340 845 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=VBN}
C {iopin.sym} -200 140 0 0 {name=p2 lab=LEG}
C {ipin.sym} -200 180 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 220 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 260 0 0 {name=p5 lab=EQ}
C {opin.sym} -200 300 0 0 {name=p6 lab=COL}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 380 0 0 {name=p8 lab=VSS}
