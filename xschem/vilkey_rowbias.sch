v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=ROW_EN}
C {devices/ipin.sym} -300 -670 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} -300 -640 0 0 {name=p3 lab=LEG0}
C {devices/iopin.sym} -300 -610 0 0 {name=p4 lab=LEG1}
C {devices/iopin.sym} -300 -580 0 0 {name=p5 lab=LEG2}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=LEG3}
C {devices/iopin.sym} -300 -520 0 0 {name=p7 lab=LEG4}
C {devices/iopin.sym} -300 -490 0 0 {name=p8 lab=LEG5}
C {devices/iopin.sym} -300 -460 0 0 {name=p9 lab=LEG6}
C {devices/iopin.sym} -300 -430 0 0 {name=p10 lab=LEG7}
C {devices/opin.sym} -300 -400 0 0 {name=p11 lab=EN}
C {devices/opin.sym} -300 -370 0 0 {name=p12 lab=ENB}
C {devices/opin.sym} -300 -340 0 0 {name=p13 lab=EQ}
C {devices/iopin.sym} -300 -310 0 0 {name=p14 lab=VDDH}
C {devices/iopin.sym} -300 -280 0 0 {name=p15 lab=VSSR}
C {devices/iopin.sym} -300 -250 0 0 {name=p16 lab=VSS}
T {row legs} -320 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M20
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
N 20 -530 20 -550 {lab=LEG0}
C {devices/lab_pin.sym} 20 -550 3 0 {name=l17 sig_type=std_logic lab=LEG0}
N -20 -500 -40 -500 {lab=EN}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l18 sig_type=std_logic lab=EN}
N 20 -470 20 -450 {lab=TAIL0}
C {devices/lab_pin.sym} 20 -450 1 0 {name=l19 sig_type=std_logic lab=TAIL0}
N 20 -500 40 -500 {lab=VSS}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -330 0 0 {name=M0
W=9.4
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
N 20 -360 20 -380 {lab=TAIL0}
C {devices/lab_pin.sym} 20 -380 3 0 {name=l21 sig_type=std_logic lab=TAIL0}
N -20 -330 -40 -330 {lab=VBN}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 20 -300 20 -280 {lab=VSSR}
C {devices/lab_pin.sym} 20 -280 1 0 {name=l23 sig_type=std_logic lab=VSSR}
N 20 -330 40 -330 {lab=VSSR}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l24 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M21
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
N 220 -530 220 -550 {lab=LEG1}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l25 sig_type=std_logic lab=LEG1}
N 180 -500 160 -500 {lab=EN}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l26 sig_type=std_logic lab=EN}
N 220 -470 220 -450 {lab=TAIL1}
C {devices/lab_pin.sym} 220 -450 1 0 {name=l27 sig_type=std_logic lab=TAIL1}
N 220 -500 240 -500 {lab=VSS}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -330 0 0 {name=M1
W=9.4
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
N 220 -360 220 -380 {lab=TAIL1}
C {devices/lab_pin.sym} 220 -380 3 0 {name=l29 sig_type=std_logic lab=TAIL1}
N 180 -330 160 -330 {lab=VBN}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l30 sig_type=std_logic lab=VBN}
N 220 -300 220 -280 {lab=VSSR}
C {devices/lab_pin.sym} 220 -280 1 0 {name=l31 sig_type=std_logic lab=VSSR}
N 220 -330 240 -330 {lab=VSSR}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l32 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M22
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
N 420 -530 420 -550 {lab=LEG2}
C {devices/lab_pin.sym} 420 -550 3 0 {name=l33 sig_type=std_logic lab=LEG2}
N 380 -500 360 -500 {lab=EN}
C {devices/lab_pin.sym} 360 -500 0 0 {name=l34 sig_type=std_logic lab=EN}
N 420 -470 420 -450 {lab=TAIL2}
C {devices/lab_pin.sym} 420 -450 1 0 {name=l35 sig_type=std_logic lab=TAIL2}
N 420 -500 440 -500 {lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -330 0 0 {name=M2
W=9.4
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
N 420 -360 420 -380 {lab=TAIL2}
C {devices/lab_pin.sym} 420 -380 3 0 {name=l37 sig_type=std_logic lab=TAIL2}
N 380 -330 360 -330 {lab=VBN}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l38 sig_type=std_logic lab=VBN}
N 420 -300 420 -280 {lab=VSSR}
C {devices/lab_pin.sym} 420 -280 1 0 {name=l39 sig_type=std_logic lab=VSSR}
N 420 -330 440 -330 {lab=VSSR}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l40 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M23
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
N 620 -530 620 -550 {lab=LEG3}
C {devices/lab_pin.sym} 620 -550 3 0 {name=l41 sig_type=std_logic lab=LEG3}
N 580 -500 560 -500 {lab=EN}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l42 sig_type=std_logic lab=EN}
N 620 -470 620 -450 {lab=TAIL3}
C {devices/lab_pin.sym} 620 -450 1 0 {name=l43 sig_type=std_logic lab=TAIL3}
N 620 -500 640 -500 {lab=VSS}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -330 0 0 {name=M3
W=9.4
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
N 620 -360 620 -380 {lab=TAIL3}
C {devices/lab_pin.sym} 620 -380 3 0 {name=l45 sig_type=std_logic lab=TAIL3}
N 580 -330 560 -330 {lab=VBN}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l46 sig_type=std_logic lab=VBN}
N 620 -300 620 -280 {lab=VSSR}
C {devices/lab_pin.sym} 620 -280 1 0 {name=l47 sig_type=std_logic lab=VSSR}
N 620 -330 640 -330 {lab=VSSR}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l48 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M24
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
N 820 -530 820 -550 {lab=LEG4}
C {devices/lab_pin.sym} 820 -550 3 0 {name=l49 sig_type=std_logic lab=LEG4}
N 780 -500 760 -500 {lab=EN}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l50 sig_type=std_logic lab=EN}
N 820 -470 820 -450 {lab=TAIL4}
C {devices/lab_pin.sym} 820 -450 1 0 {name=l51 sig_type=std_logic lab=TAIL4}
N 820 -500 840 -500 {lab=VSS}
C {devices/lab_pin.sym} 840 -500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 860 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -330 0 0 {name=M4
W=9.4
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
N 820 -360 820 -380 {lab=TAIL4}
C {devices/lab_pin.sym} 820 -380 3 0 {name=l53 sig_type=std_logic lab=TAIL4}
N 780 -330 760 -330 {lab=VBN}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l54 sig_type=std_logic lab=VBN}
N 820 -300 820 -280 {lab=VSSR}
C {devices/lab_pin.sym} 820 -280 1 0 {name=l55 sig_type=std_logic lab=VSSR}
N 820 -330 840 -330 {lab=VSSR}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l56 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M25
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
N 1020 -530 1020 -550 {lab=LEG5}
C {devices/lab_pin.sym} 1020 -550 3 0 {name=l57 sig_type=std_logic lab=LEG5}
N 980 -500 960 -500 {lab=EN}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l58 sig_type=std_logic lab=EN}
N 1020 -470 1020 -450 {lab=TAIL5}
C {devices/lab_pin.sym} 1020 -450 1 0 {name=l59 sig_type=std_logic lab=TAIL5}
N 1020 -500 1040 -500 {lab=VSS}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 1060 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -330 0 0 {name=M5
W=9.4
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
N 1020 -360 1020 -380 {lab=TAIL5}
C {devices/lab_pin.sym} 1020 -380 3 0 {name=l61 sig_type=std_logic lab=TAIL5}
N 980 -330 960 -330 {lab=VBN}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l62 sig_type=std_logic lab=VBN}
N 1020 -300 1020 -280 {lab=VSSR}
C {devices/lab_pin.sym} 1020 -280 1 0 {name=l63 sig_type=std_logic lab=VSSR}
N 1020 -330 1040 -330 {lab=VSSR}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l64 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M26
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
N 1220 -530 1220 -550 {lab=LEG6}
C {devices/lab_pin.sym} 1220 -550 3 0 {name=l65 sig_type=std_logic lab=LEG6}
N 1180 -500 1160 -500 {lab=EN}
C {devices/lab_pin.sym} 1160 -500 0 0 {name=l66 sig_type=std_logic lab=EN}
N 1220 -470 1220 -450 {lab=TAIL6}
C {devices/lab_pin.sym} 1220 -450 1 0 {name=l67 sig_type=std_logic lab=TAIL6}
N 1220 -500 1240 -500 {lab=VSS}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 1260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -330 0 0 {name=M6
W=9.4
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
N 1220 -360 1220 -380 {lab=TAIL6}
C {devices/lab_pin.sym} 1220 -380 3 0 {name=l69 sig_type=std_logic lab=TAIL6}
N 1180 -330 1160 -330 {lab=VBN}
C {devices/lab_pin.sym} 1160 -330 0 0 {name=l70 sig_type=std_logic lab=VBN}
N 1220 -300 1220 -280 {lab=VSSR}
C {devices/lab_pin.sym} 1220 -280 1 0 {name=l71 sig_type=std_logic lab=VSSR}
N 1220 -330 1240 -330 {lab=VSSR}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l72 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M27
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
N 1420 -530 1420 -550 {lab=LEG7}
C {devices/lab_pin.sym} 1420 -550 3 0 {name=l73 sig_type=std_logic lab=LEG7}
N 1380 -500 1360 -500 {lab=EN}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l74 sig_type=std_logic lab=EN}
N 1420 -470 1420 -450 {lab=TAIL7}
C {devices/lab_pin.sym} 1420 -450 1 0 {name=l75 sig_type=std_logic lab=TAIL7}
N 1420 -500 1440 -500 {lab=VSS}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {switch, L = 0.5 for low leakage} 1460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -330 0 0 {name=M7
W=9.4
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
N 1420 -360 1420 -380 {lab=TAIL7}
C {devices/lab_pin.sym} 1420 -380 3 0 {name=l77 sig_type=std_logic lab=TAIL7}
N 1380 -330 1360 -330 {lab=VBN}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l78 sig_type=std_logic lab=VBN}
N 1420 -300 1420 -280 {lab=VSSR}
C {devices/lab_pin.sym} 1420 -280 1 0 {name=l79 sig_type=std_logic lab=VSSR}
N 1420 -330 1440 -330 {lab=VSSR}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l80 sig_type=std_logic lab=VSSR}
T {18.8 um2, about 4% a leg and 1.3% for the row sum} 1460 -310 0 0 0.2 0.2 {}
T {enable buffers} -320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M40
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 30 20 50 {lab=ENB}
C {devices/lab_pin.sym} 20 50 1 0 {name=l81 sig_type=std_logic lab=ENB}
N -20 0 -40 0 {lab=ROW_EN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l82 sig_type=std_logic lab=ROW_EN}
N 20 -30 20 -50 {lab=VDDH}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l83 sig_type=std_logic lab=VDDH}
N 20 0 40 0 {lab=VDDH}
C {devices/lab_pin.sym} 40 0 0 1 {name=l84 sig_type=std_logic lab=VDDH}
T {L = 0.5 against leakage at ff_hot} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=M41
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
N 20 140 20 120 {lab=ENB}
C {devices/lab_pin.sym} 20 120 3 0 {name=l85 sig_type=std_logic lab=ENB}
N -20 170 -40 170 {lab=ROW_EN}
C {devices/lab_pin.sym} -40 170 0 0 {name=l86 sig_type=std_logic lab=ROW_EN}
N 20 200 20 220 {lab=VSS}
C {devices/lab_pin.sym} 20 220 1 0 {name=l87 sig_type=std_logic lab=VSS}
N 20 170 40 170 {lab=VSS}
C {devices/lab_pin.sym} 40 170 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {L = 0.5 against leakage at ff_hot} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M42
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 30 320 50 {lab=EN}
C {devices/lab_pin.sym} 320 50 1 0 {name=l89 sig_type=std_logic lab=EN}
N 280 0 260 0 {lab=ENB}
C {devices/lab_pin.sym} 260 0 0 0 {name=l90 sig_type=std_logic lab=ENB}
N 320 -30 320 -50 {lab=VDDH}
C {devices/lab_pin.sym} 320 -50 3 0 {name=l91 sig_type=std_logic lab=VDDH}
N 320 0 340 0 {lab=VDDH}
C {devices/lab_pin.sym} 340 0 0 1 {name=l92 sig_type=std_logic lab=VDDH}
T {L = 0.5 against leakage at ff_hot} 360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 170 0 0 {name=M43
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
N 320 140 320 120 {lab=EN}
C {devices/lab_pin.sym} 320 120 3 0 {name=l93 sig_type=std_logic lab=EN}
N 280 170 260 170 {lab=ENB}
C {devices/lab_pin.sym} 260 170 0 0 {name=l94 sig_type=std_logic lab=ENB}
N 320 200 320 220 {lab=VSS}
C {devices/lab_pin.sym} 320 220 1 0 {name=l95 sig_type=std_logic lab=VSS}
N 320 170 340 170 {lab=VSS}
C {devices/lab_pin.sym} 340 170 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {L = 0.5 against leakage at ff_hot} 360 190 0 0 0.2 0.2 {}
T {equalize release delay} -320 330 0 0 0.2 0.2 {}
T {DELAY is discharged by a copy of one leg current, so the delay follows the trimmed bias rather than the 1.8 V devices.} -320 355 0 0 0.2 0.2 {}
T {M46 sits above its switch so that its drain does not step up at enable and kick VBN through its overlap.} -320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M44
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
model=pfet_01v8
spiceprefix=X
}
N 20 480 20 500 {lab=DELAY}
C {devices/lab_pin.sym} 20 500 1 0 {name=l97 sig_type=std_logic lab=DELAY}
N -20 450 -40 450 {lab=EN}
C {devices/lab_pin.sym} -40 450 0 0 {name=l98 sig_type=std_logic lab=EN}
N 20 420 20 400 {lab=VDDH}
C {devices/lab_pin.sym} 20 400 3 0 {name=l99 sig_type=std_logic lab=VDDH}
N 20 450 40 450 {lab=VDDH}
C {devices/lab_pin.sym} 40 450 0 1 {name=l100 sig_type=std_logic lab=VDDH}
T {precharge while disabled} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 790 0 0 {name=M45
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
N 20 760 20 740 {lab=SINK}
C {devices/lab_pin.sym} 20 740 3 0 {name=l101 sig_type=std_logic lab=SINK}
N -20 790 -40 790 {lab=EN}
C {devices/lab_pin.sym} -40 790 0 0 {name=l102 sig_type=std_logic lab=EN}
N 20 820 20 840 {lab=VSS}
C {devices/lab_pin.sym} 20 840 1 0 {name=l103 sig_type=std_logic lab=VSS}
N 20 790 40 790 {lab=VSS}
C {devices/lab_pin.sym} 40 790 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {sink switch, no VDDH current while disabled} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=M46
W=9.4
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
N 20 590 20 570 {lab=DELAY}
C {devices/lab_pin.sym} 20 570 3 0 {name=l105 sig_type=std_logic lab=DELAY}
N -20 620 -40 620 {lab=VBN}
C {devices/lab_pin.sym} -40 620 0 0 {name=l106 sig_type=std_logic lab=VBN}
N 20 650 20 670 {lab=SINK}
C {devices/lab_pin.sym} 20 670 1 0 {name=l107 sig_type=std_logic lab=SINK}
N 20 620 40 620 {lab=VSS}
C {devices/lab_pin.sym} 40 620 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one leg copy, about 10 nA} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 620 0 0 {name=C1
model=cap_mim_m3_1
W=2
L=2
MF=1}
N 300 590 300 570 {lab=DELAY}
C {devices/lab_pin.sym} 300 570 3 0 {name=l109 sig_type=std_logic lab=DELAY}
N 300 650 300 670 {lab=VSS}
C {devices/lab_pin.sym} 300 670 1 0 {name=l110 sig_type=std_logic lab=VSS}
T {sets the release time with the input of M47 and M48} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M47
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 480 620 500 {lab=RELEASE}
C {devices/lab_pin.sym} 620 500 1 0 {name=l111 sig_type=std_logic lab=RELEASE}
N 580 450 560 450 {lab=DELAY}
C {devices/lab_pin.sym} 560 450 0 0 {name=l112 sig_type=std_logic lab=DELAY}
N 620 420 620 400 {lab=VDDH}
C {devices/lab_pin.sym} 620 400 3 0 {name=l113 sig_type=std_logic lab=VDDH}
N 620 450 640 450 {lab=VDDH}
C {devices/lab_pin.sym} 640 450 0 1 {name=l114 sig_type=std_logic lab=VDDH}
T {long L limits crowbar on the slow ramp} 660 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=M48
W=0.42
L=2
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
N 620 590 620 570 {lab=RELEASE}
C {devices/lab_pin.sym} 620 570 3 0 {name=l115 sig_type=std_logic lab=RELEASE}
N 580 620 560 620 {lab=DELAY}
C {devices/lab_pin.sym} 560 620 0 0 {name=l116 sig_type=std_logic lab=DELAY}
N 620 650 620 670 {lab=VSS}
C {devices/lab_pin.sym} 620 670 1 0 {name=l117 sig_type=std_logic lab=VSS}
N 620 620 640 620 {lab=VSS}
C {devices/lab_pin.sym} 640 620 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {long L limits crowbar on the slow ramp} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M49
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 480 920 500 {lab=EQ}
C {devices/lab_pin.sym} 920 500 1 0 {name=l119 sig_type=std_logic lab=EQ}
N 880 450 860 450 {lab=RELEASE}
C {devices/lab_pin.sym} 860 450 0 0 {name=l120 sig_type=std_logic lab=RELEASE}
N 920 420 920 400 {lab=VDDH}
C {devices/lab_pin.sym} 920 400 3 0 {name=l121 sig_type=std_logic lab=VDDH}
N 920 450 940 450 {lab=VDDH}
C {devices/lab_pin.sym} 940 450 0 1 {name=l122 sig_type=std_logic lab=VDDH}
T {L = 0.5 against leakage at ff_hot} 960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=M50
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
N 920 590 920 570 {lab=EQ}
C {devices/lab_pin.sym} 920 570 3 0 {name=l123 sig_type=std_logic lab=EQ}
N 880 620 860 620 {lab=RELEASE}
C {devices/lab_pin.sym} 860 620 0 0 {name=l124 sig_type=std_logic lab=RELEASE}
N 920 650 920 670 {lab=VSS}
C {devices/lab_pin.sym} 920 670 1 0 {name=l125 sig_type=std_logic lab=VSS}
N 920 620 940 620 {lab=VSS}
C {devices/lab_pin.sym} 940 620 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {L = 0.5 against leakage at ff_hot} 960 640 0 0 0.2 0.2 {}
