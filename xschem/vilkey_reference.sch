v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=TRIM0}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=TRIM1}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=TRIM3}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=VSS}
T {reference diode with binary trim legs} -220 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -500 0 0 {name=R1
W=1
L=1
model=res_generic_m1
mult=1}
N 0 -530 0 -550 {lab=IREF}
C {devices/lab_pin.sym} 0 -550 3 0 {name=l8 sig_type=std_logic lab=IREF}
N 0 -470 0 -450 {lab=VBN}
C {devices/lab_pin.sym} 0 -450 1 0 {name=l9 sig_type=std_logic lab=VBN}
T {metal joint of IREF and VBN} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=M0
W=15
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -530 220 -550 {lab=VBN}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l10 sig_type=std_logic lab=VBN}
N 180 -500 160 -500 {lab=VBN}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 220 -470 220 -450 {lab=VSS}
C {devices/lab_pin.sym} 220 -450 1 0 {name=l12 sig_type=std_logic lab=VSS}
N 220 -500 240 -500 {lab=VSS}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {30 units, wide like the W = 9.4 row legs so it tracks them} 260 -480 0 0 0.2 0.2 {}
T {Each trim unit is W = 2, L = 12, which carries 1/30 of M0 within 1% at every corner.} -220 -650 0 0 0.2 0.2 {}
T {A W = 0.5, L = 2 unit carries 0.53 to 0.98 of that, so narrow units would bend the trim law.} -220 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M20
W=0.42
L=0.5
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
N 220 -230 220 -250 {lab=VBN}
C {devices/lab_pin.sym} 220 -250 3 0 {name=l14 sig_type=std_logic lab=VBN}
N 180 -200 160 -200 {lab=TRIM0}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l15 sig_type=std_logic lab=TRIM0}
N 220 -170 220 -150 {lab=BRANCH0}
C {devices/lab_pin.sym} 220 -150 1 0 {name=l16 sig_type=std_logic lab=BRANCH0}
N 220 -200 240 -200 {lab=VSS}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=M1
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -80 220 -100 {lab=BRANCH0}
C {devices/lab_pin.sym} 220 -100 3 0 {name=l18 sig_type=std_logic lab=BRANCH0}
N 180 -50 160 -50 {lab=VBN}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 220 -20 220 0 {lab=VSS}
C {devices/lab_pin.sym} 220 0 1 0 {name=l20 sig_type=std_logic lab=VSS}
N 220 -50 240 -50 {lab=VSS}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M21
W=0.42
L=0.5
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
N 520 -230 520 -250 {lab=VBN}
C {devices/lab_pin.sym} 520 -250 3 0 {name=l22 sig_type=std_logic lab=VBN}
N 480 -200 460 -200 {lab=TRIM1}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l23 sig_type=std_logic lab=TRIM1}
N 520 -170 520 -150 {lab=BRANCH1}
C {devices/lab_pin.sym} 520 -150 1 0 {name=l24 sig_type=std_logic lab=BRANCH1}
N 520 -200 540 -200 {lab=VSS}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 560 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=M2
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 -80 520 -100 {lab=BRANCH1}
C {devices/lab_pin.sym} 520 -100 3 0 {name=l26 sig_type=std_logic lab=BRANCH1}
N 480 -50 460 -50 {lab=VBN}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l27 sig_type=std_logic lab=VBN}
N 520 -20 520 0 {lab=VSS}
C {devices/lab_pin.sym} 520 0 1 0 {name=l28 sig_type=std_logic lab=VSS}
N 520 -50 540 -50 {lab=VSS}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 560 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 120 0 0 {name=M3
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 90 520 70 {lab=BRANCH1}
C {devices/lab_pin.sym} 520 70 3 0 {name=l30 sig_type=std_logic lab=BRANCH1}
N 480 120 460 120 {lab=VBN}
C {devices/lab_pin.sym} 460 120 0 0 {name=l31 sig_type=std_logic lab=VBN}
N 520 150 520 170 {lab=VSS}
C {devices/lab_pin.sym} 520 170 1 0 {name=l32 sig_type=std_logic lab=VSS}
N 520 120 540 120 {lab=VSS}
C {devices/lab_pin.sym} 540 120 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M22
W=0.42
L=0.5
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
N 820 -230 820 -250 {lab=VBN}
C {devices/lab_pin.sym} 820 -250 3 0 {name=l34 sig_type=std_logic lab=VBN}
N 780 -200 760 -200 {lab=TRIM2}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l35 sig_type=std_logic lab=TRIM2}
N 820 -170 820 -150 {lab=BRANCH2}
C {devices/lab_pin.sym} 820 -150 1 0 {name=l36 sig_type=std_logic lab=BRANCH2}
N 820 -200 840 -200 {lab=VSS}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 860 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -50 0 0 {name=M4
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -80 820 -100 {lab=BRANCH2}
C {devices/lab_pin.sym} 820 -100 3 0 {name=l38 sig_type=std_logic lab=BRANCH2}
N 780 -50 760 -50 {lab=VBN}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l39 sig_type=std_logic lab=VBN}
N 820 -20 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 1 0 {name=l40 sig_type=std_logic lab=VSS}
N 820 -50 840 -50 {lab=VSS}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=M5
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 90 820 70 {lab=BRANCH2}
C {devices/lab_pin.sym} 820 70 3 0 {name=l42 sig_type=std_logic lab=BRANCH2}
N 780 120 760 120 {lab=VBN}
C {devices/lab_pin.sym} 760 120 0 0 {name=l43 sig_type=std_logic lab=VBN}
N 820 150 820 170 {lab=VSS}
C {devices/lab_pin.sym} 820 170 1 0 {name=l44 sig_type=std_logic lab=VSS}
N 820 120 840 120 {lab=VSS}
C {devices/lab_pin.sym} 840 120 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 290 0 0 {name=M6
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 260 820 240 {lab=BRANCH2}
C {devices/lab_pin.sym} 820 240 3 0 {name=l46 sig_type=std_logic lab=BRANCH2}
N 780 290 760 290 {lab=VBN}
C {devices/lab_pin.sym} 760 290 0 0 {name=l47 sig_type=std_logic lab=VBN}
N 820 320 820 340 {lab=VSS}
C {devices/lab_pin.sym} 820 340 1 0 {name=l48 sig_type=std_logic lab=VSS}
N 820 290 840 290 {lab=VSS}
C {devices/lab_pin.sym} 840 290 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=M7
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 430 820 410 {lab=BRANCH2}
C {devices/lab_pin.sym} 820 410 3 0 {name=l50 sig_type=std_logic lab=BRANCH2}
N 780 460 760 460 {lab=VBN}
C {devices/lab_pin.sym} 760 460 0 0 {name=l51 sig_type=std_logic lab=VBN}
N 820 490 820 510 {lab=VSS}
C {devices/lab_pin.sym} 820 510 1 0 {name=l52 sig_type=std_logic lab=VSS}
N 820 460 840 460 {lab=VSS}
C {devices/lab_pin.sym} 840 460 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M23
W=0.42
L=0.5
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
N 1120 -230 1120 -250 {lab=VBN}
C {devices/lab_pin.sym} 1120 -250 3 0 {name=l54 sig_type=std_logic lab=VBN}
N 1080 -200 1060 -200 {lab=TRIM3}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l55 sig_type=std_logic lab=TRIM3}
N 1120 -170 1120 -150 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 -150 1 0 {name=l56 sig_type=std_logic lab=BRANCH3}
N 1120 -200 1140 -200 {lab=VSS}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 1160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -50 0 0 {name=M8
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 -80 1120 -100 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 -100 3 0 {name=l58 sig_type=std_logic lab=BRANCH3}
N 1080 -50 1060 -50 {lab=VBN}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l59 sig_type=std_logic lab=VBN}
N 1120 -20 1120 0 {lab=VSS}
C {devices/lab_pin.sym} 1120 0 1 0 {name=l60 sig_type=std_logic lab=VSS}
N 1120 -50 1140 -50 {lab=VSS}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 120 0 0 {name=M9
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 90 1120 70 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 70 3 0 {name=l62 sig_type=std_logic lab=BRANCH3}
N 1080 120 1060 120 {lab=VBN}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l63 sig_type=std_logic lab=VBN}
N 1120 150 1120 170 {lab=VSS}
C {devices/lab_pin.sym} 1120 170 1 0 {name=l64 sig_type=std_logic lab=VSS}
N 1120 120 1140 120 {lab=VSS}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 290 0 0 {name=M10
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 260 1120 240 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 240 3 0 {name=l66 sig_type=std_logic lab=BRANCH3}
N 1080 290 1060 290 {lab=VBN}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l67 sig_type=std_logic lab=VBN}
N 1120 320 1120 340 {lab=VSS}
C {devices/lab_pin.sym} 1120 340 1 0 {name=l68 sig_type=std_logic lab=VSS}
N 1120 290 1140 290 {lab=VSS}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 460 0 0 {name=M11
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 430 1120 410 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 410 3 0 {name=l70 sig_type=std_logic lab=BRANCH3}
N 1080 460 1060 460 {lab=VBN}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l71 sig_type=std_logic lab=VBN}
N 1120 490 1120 510 {lab=VSS}
C {devices/lab_pin.sym} 1120 510 1 0 {name=l72 sig_type=std_logic lab=VSS}
N 1120 460 1140 460 {lab=VSS}
C {devices/lab_pin.sym} 1140 460 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 630 0 0 {name=M12
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 600 1120 580 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 580 3 0 {name=l74 sig_type=std_logic lab=BRANCH3}
N 1080 630 1060 630 {lab=VBN}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l75 sig_type=std_logic lab=VBN}
N 1120 660 1120 680 {lab=VSS}
C {devices/lab_pin.sym} 1120 680 1 0 {name=l76 sig_type=std_logic lab=VSS}
N 1120 630 1140 630 {lab=VSS}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=M13
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 770 1120 750 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 750 3 0 {name=l78 sig_type=std_logic lab=BRANCH3}
N 1080 800 1060 800 {lab=VBN}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l79 sig_type=std_logic lab=VBN}
N 1120 830 1120 850 {lab=VSS}
C {devices/lab_pin.sym} 1120 850 1 0 {name=l80 sig_type=std_logic lab=VSS}
N 1120 800 1140 800 {lab=VSS}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 970 0 0 {name=M14
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 940 1120 920 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 920 3 0 {name=l82 sig_type=std_logic lab=BRANCH3}
N 1080 970 1060 970 {lab=VBN}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l83 sig_type=std_logic lab=VBN}
N 1120 1000 1120 1020 {lab=VSS}
C {devices/lab_pin.sym} 1120 1020 1 0 {name=l84 sig_type=std_logic lab=VSS}
N 1120 970 1140 970 {lab=VSS}
C {devices/lab_pin.sym} 1140 970 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1140 0 0 {name=M15
W=2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 1110 1120 1090 {lab=BRANCH3}
C {devices/lab_pin.sym} 1120 1090 3 0 {name=l86 sig_type=std_logic lab=BRANCH3}
N 1080 1140 1060 1140 {lab=VBN}
C {devices/lab_pin.sym} 1060 1140 0 0 {name=l87 sig_type=std_logic lab=VBN}
N 1120 1170 1120 1190 {lab=VSS}
C {devices/lab_pin.sym} 1120 1190 1 0 {name=l88 sig_type=std_logic lab=VSS}
N 1120 1140 1140 1140 {lab=VSS}
C {devices/lab_pin.sym} 1140 1140 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {trim unit, 24 um2} 1160 1160 0 0 0.2 0.2 {}
