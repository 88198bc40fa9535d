v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MS0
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
C {lab_pin.sym} 220 170 2 1 {name=p1 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 220 230 2 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=p3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 200 2 1 {name=p4 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=MS1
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
C {lab_pin.sym} 580 170 2 1 {name=p5 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 580 230 2 1 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=p7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 200 2 1 {name=p8 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=MS2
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
C {lab_pin.sym} 940 170 2 1 {name=p9 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 940 230 2 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=p11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 940 200 2 1 {name=p12 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 0 0 {name=MS3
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
C {lab_pin.sym} 1300 170 2 1 {name=p13 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1300 230 2 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=p15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1300 200 2 1 {name=p16 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 200 0 0 {name=MS4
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
C {lab_pin.sym} 1660 170 2 1 {name=p17 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1660 230 2 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=p19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 200 2 1 {name=p20 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MS5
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
C {lab_pin.sym} 2020 170 2 1 {name=p21 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 2020 230 2 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=p23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 200 2 1 {name=p24 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=MS6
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
C {lab_pin.sym} 220 390 2 1 {name=p25 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 220 450 2 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 420 0 0 {name=p27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 420 2 1 {name=p28 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 420 0 0 {name=MS7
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
C {lab_pin.sym} 580 390 2 1 {name=p29 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 580 450 2 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 420 0 0 {name=p31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 420 2 1 {name=p32 sig_type=std_logic lab=VSS}
T {row leg unit, eight make the 80 nA sink} 500 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 420 0 0 {name=MC
W=1.68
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
C {lab_pin.sym} 940 390 2 1 {name=p33 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 940 450 2 1 {name=p34 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 900 420 0 0 {name=p35 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 940 420 2 1 {name=p36 sig_type=std_logic lab=VSS}
T {cascode, holds the sink drain near VGR} 860 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 420 0 0 {name=MB
W=10
L=0.5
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
C {lab_pin.sym} 1300 390 2 1 {name=p37 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1300 450 2 1 {name=p38 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1260 420 0 0 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 420 2 1 {name=p40 sig_type=std_logic lab=VSS}
T {start-up path, W 10 for ss_cold} 1220 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 420 0 0 {name=MPD0
W=2
L=8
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
C {lab_pin.sym} 1660 390 2 1 {name=p41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 450 2 1 {name=p42 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1620 420 0 0 {name=p43 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1660 420 2 1 {name=p44 sig_type=std_logic lab=VDDH}
T {feed diode unit, L 8 for matching} 1580 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=MPD1
W=2
L=8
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
C {lab_pin.sym} 2020 390 2 1 {name=p45 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2020 450 2 1 {name=p46 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1980 420 0 0 {name=p47 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 2020 420 2 1 {name=p48 sig_type=std_logic lab=VDDH}
T {feed diode unit, L 8 for matching} 1940 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPD2
W=2
L=8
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
C {lab_pin.sym} 220 610 2 1 {name=p49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 670 2 1 {name=p50 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 180 640 0 0 {name=p51 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 640 2 1 {name=p52 sig_type=std_logic lab=VDDH}
T {feed diode unit, L 8 for matching} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=MPD3
W=2
L=8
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
C {lab_pin.sym} 580 610 2 1 {name=p53 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 670 2 1 {name=p54 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 540 640 0 0 {name=p55 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 580 640 2 1 {name=p56 sig_type=std_logic lab=VDDH}
T {feed diode unit, L 8 for matching} 500 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MPF0
W=2
L=8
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
C {lab_pin.sym} 940 610 2 1 {name=p57 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 940 670 2 1 {name=p58 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 900 640 0 0 {name=p59 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 940 640 2 1 {name=p60 sig_type=std_logic lab=VDDH}
T {FEED unit, 20 nA} 860 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=MPF1
W=2
L=8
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
C {lab_pin.sym} 1300 610 2 1 {name=p61 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1300 670 2 1 {name=p62 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1260 640 0 0 {name=p63 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1300 640 2 1 {name=p64 sig_type=std_logic lab=VDDH}
T {FEED unit, 20 nA} 1220 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 640 0 0 {name=MPF2
W=2
L=8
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
C {lab_pin.sym} 1660 610 2 1 {name=p65 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 670 2 1 {name=p66 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1620 640 0 0 {name=p67 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1660 640 2 1 {name=p68 sig_type=std_logic lab=VDDH}
T {FEED unit, 20 nA} 1580 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPF3
W=2
L=8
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
C {lab_pin.sym} 2020 610 2 1 {name=p69 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2020 670 2 1 {name=p70 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1980 640 0 0 {name=p71 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 2020 640 2 1 {name=p72 sig_type=std_logic lab=VDDH}
T {FEED unit, 20 nA} 1940 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MPQ
W=2
L=8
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
C {lab_pin.sym} 220 830 2 1 {name=p73 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 890 2 1 {name=p74 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 180 860 0 0 {name=p75 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 860 2 1 {name=p76 sig_type=std_logic lab=VDDH}
T {quarter copy, one unit} 140 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 860 0 0 {name=MPT0
W=2
L=8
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
C {lab_pin.sym} 580 830 2 1 {name=p77 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 890 2 1 {name=p78 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 860 0 0 {name=p79 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 580 860 2 1 {name=p80 sig_type=std_logic lab=VDDH}
T {tail unit, four give 80 nA for slew} 500 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 860 0 0 {name=MPT1
W=2
L=8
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
C {lab_pin.sym} 940 830 2 1 {name=p81 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 940 890 2 1 {name=p82 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 860 0 0 {name=p83 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 940 860 2 1 {name=p84 sig_type=std_logic lab=VDDH}
T {tail unit, four give 80 nA for slew} 860 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 860 0 0 {name=MPT2
W=2
L=8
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
C {lab_pin.sym} 1300 830 2 1 {name=p85 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1300 890 2 1 {name=p86 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 860 0 0 {name=p87 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1300 860 2 1 {name=p88 sig_type=std_logic lab=VDDH}
T {tail unit, four give 80 nA for slew} 1220 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 860 0 0 {name=MPT3
W=2
L=8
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
C {lab_pin.sym} 1660 830 2 1 {name=p89 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 890 2 1 {name=p90 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 860 0 0 {name=p91 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1660 860 2 1 {name=p92 sig_type=std_logic lab=VDDH}
T {tail unit, four give 80 nA for slew} 1580 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 860 0 0 {name=MT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 830 2 1 {name=p93 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 2020 890 2 1 {name=p94 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 1980 860 0 0 {name=p95 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 2020 860 2 1 {name=p96 sig_type=std_logic lab=VSS}
T {cascode bias on the replica diode} 1940 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1080 0 0 {name=MR
W=8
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
C {lab_pin.sym} 220 1050 2 1 {name=p97 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 1110 2 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1080 0 0 {name=p99 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 1080 2 1 {name=p100 sig_type=std_logic lab=VSS}
T {replica row diode, 20 nA into W 8, so each replica NMOS of W 2 carries a cell half's 5 nA} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1080 0 0 {name=MRP0
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 1050 2 1 {name=p101 sig_type=std_logic lab=VHR}
C {lab_pin.sym} 580 1110 2 1 {name=p102 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 1080 0 0 {name=p103 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 1080 2 1 {name=p104 sig_type=std_logic lab=M}
T {cell PMOS half} 500 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1080 0 0 {name=MRP1
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 1050 2 1 {name=p105 sig_type=std_logic lab=VHR}
C {lab_pin.sym} 940 1110 2 1 {name=p106 sig_type=std_logic lab=M}
C {lab_pin.sym} 900 1080 0 0 {name=p107 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 1080 2 1 {name=p108 sig_type=std_logic lab=M}
T {cell PMOS half} 860 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1080 0 0 {name=MRP2
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 1050 2 1 {name=p109 sig_type=std_logic lab=VHR}
C {lab_pin.sym} 1300 1110 2 1 {name=p110 sig_type=std_logic lab=M}
C {lab_pin.sym} 1260 1080 0 0 {name=p111 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 1080 2 1 {name=p112 sig_type=std_logic lab=M}
T {cell PMOS half} 1220 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1080 0 0 {name=MRP3
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1660 1050 2 1 {name=p113 sig_type=std_logic lab=VHR}
C {lab_pin.sym} 1660 1110 2 1 {name=p114 sig_type=std_logic lab=M}
C {lab_pin.sym} 1620 1080 0 0 {name=p115 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1660 1080 2 1 {name=p116 sig_type=std_logic lab=M}
T {cell PMOS half} 1580 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1080 0 0 {name=MRN0
W=2
L=2
nf=4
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
C {lab_pin.sym} 2020 1050 2 1 {name=p117 sig_type=std_logic lab=M}
C {lab_pin.sym} 2020 1110 2 1 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1080 0 0 {name=p119 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 2020 1080 2 1 {name=p120 sig_type=std_logic lab=M}
T {cell NMOS half, W 2 at the cell's 5 nA, for less mismatch} 1940 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MRN1
W=2
L=2
nf=4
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
C {lab_pin.sym} 220 1270 2 1 {name=p121 sig_type=std_logic lab=M}
C {lab_pin.sym} 220 1330 2 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=p123 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 1300 2 1 {name=p124 sig_type=std_logic lab=M}
T {cell NMOS half, W 2 at the cell's 5 nA, for less mismatch} 140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1300 0 0 {name=MRN2
W=2
L=2
nf=4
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
C {lab_pin.sym} 580 1270 2 1 {name=p125 sig_type=std_logic lab=M}
C {lab_pin.sym} 580 1330 2 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1300 0 0 {name=p127 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 580 1300 2 1 {name=p128 sig_type=std_logic lab=M}
T {cell NMOS half, W 2 at the cell's 5 nA, for less mismatch} 500 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1300 0 0 {name=MRN3
W=2
L=2
nf=4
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
C {lab_pin.sym} 940 1270 2 1 {name=p129 sig_type=std_logic lab=M}
C {lab_pin.sym} 940 1330 2 1 {name=p130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1300 0 0 {name=p131 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 940 1300 2 1 {name=p132 sig_type=std_logic lab=M}
T {cell NMOS half, W 2 at the cell's 5 nA, for less mismatch} 860 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1300 0 0 {name=MH1
W=4
L=1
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
C {lab_pin.sym} 1300 1270 2 1 {name=p133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1330 2 1 {name=p134 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1260 1300 0 0 {name=p135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1300 2 1 {name=p136 sig_type=std_logic lab=HALF}
T {divider, 0.6 nA at tt} 1220 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1300 0 0 {name=MH0
W=4
L=1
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
C {lab_pin.sym} 1660 1270 2 1 {name=p137 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1660 1330 2 1 {name=p138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=p139 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1660 1300 2 1 {name=p140 sig_type=std_logic lab=VSS}
T {divider, 0.6 nA at tt} 1580 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MA0
W=2
L=4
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
C {lab_pin.sym} 2020 1270 2 1 {name=p141 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 1330 2 1 {name=p142 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1980 1300 0 0 {name=p143 sig_type=std_logic lab=M}
C {lab_pin.sym} 2020 1300 2 1 {name=p144 sig_type=std_logic lab=TAIL}
T {input pair, L 4 for offset} 1940 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=MA1
W=2
L=4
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
C {lab_pin.sym} 220 1490 2 1 {name=p145 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 1550 2 1 {name=p146 sig_type=std_logic lab=AMPOUT}
C {lab_pin.sym} 180 1520 0 0 {name=p147 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 220 1520 2 1 {name=p148 sig_type=std_logic lab=TAIL}
T {input pair, L 4 for offset} 140 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1520 0 0 {name=MM0
W=2
L=8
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
C {lab_pin.sym} 580 1490 2 1 {name=p149 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 580 1550 2 1 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1520 0 0 {name=p151 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 580 1520 2 1 {name=p152 sig_type=std_logic lab=VSS}
T {mirror load, L 8 for gain} 500 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1520 0 0 {name=MM1
W=2
L=8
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
C {lab_pin.sym} 940 1490 2 1 {name=p153 sig_type=std_logic lab=AMPOUT}
C {lab_pin.sym} 940 1550 2 1 {name=p154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1520 0 0 {name=p155 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 940 1520 2 1 {name=p156 sig_type=std_logic lab=VSS}
T {mirror load, L 8 for gain} 860 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1520 0 0 {name=MK1
W=1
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
C {lab_pin.sym} 1300 1490 2 1 {name=p157 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1300 1550 2 1 {name=p158 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1260 1520 0 0 {name=p159 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1300 1520 2 1 {name=p160 sig_type=std_logic lab=VSS}
T {clamp, keeps idle FEED copies saturated} 1220 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1520 0 0 {name=MK0
W=1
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
C {lab_pin.sym} 1660 1490 2 1 {name=p161 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1660 1550 2 1 {name=p162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1520 0 0 {name=p163 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1660 1520 2 1 {name=p164 sig_type=std_logic lab=VSS}
T {clamp, keeps idle FEED copies saturated} 1580 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 2000 1520 0 0 {name=RJ
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 2000 1490 3 0 {name=p165 sig_type=std_logic lab=AMPOUT}
C {lab_pin.sym} 2000 1550 1 0 {name=p166 sig_type=std_logic lab=VBP}
T {metal joint, loop-break point of the bench} 1940 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1740 0 0 {name=CB
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 200 1710 3 0 {name=p167 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 1770 1 0 {name=p168 sig_type=std_logic lab=VSS}
T {dominant pole, 0.8 pF} 140 1785 0 0 0.2 0.2 {}
T {The sink drain SINK sits near VGR, because MC and MT run at one density, so the feed does not follow VDDH.} -220 -160 0 0 0.2 0.2 {}
T {CASCODE comes from the feed itself, so MB pulls PGATE down at power-up until CASCODE is up.} -220 -135 0 0 0.2 0.2 {}
T {RJ is one square of metal1. The bench gives it an AC value only, to break the loop at the amplifier's output.} -220 -110 0 0 0.2 0.2 {}
C {ipin.sym} 40 200 0 0 {name=p1000 lab=VBN}
C {opin.sym} 40 260 0 0 {name=p1001 lab=FEED}
C {opin.sym} 40 320 0 0 {name=p1002 lab=VBP}
C {iopin.sym} 40 380 0 0 {name=p1003 lab=VDD}
C {iopin.sym} 40 440 0 0 {name=p1004 lab=VDDH}
C {iopin.sym} 40 500 0 0 {name=p1005 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5560 3600 0 0 {name=MRH0
W=6
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5580 3570 5580 3550 {lab=VDD}
C {devices/lab_pin.sym} 5580 3550 3 0 {name=l901 sig_type=std_logic lab=VDD}
N 5540 3600 5520 3600 {lab=VSS}
C {devices/lab_pin.sym} 5520 3600 0 0 {name=l902 sig_type=std_logic lab=VSS}
N 5580 3630 5580 3650 {lab=VHR}
C {devices/lab_pin.sym} 5580 3650 1 0 {name=l903 sig_type=std_logic lab=VHR}
N 5580 3600 5600 3600 {lab=VDD}
C {devices/lab_pin.sym} 5600 3600 0 1 {name=l904 sig_type=std_logic lab=VDD}
T {copy of the cell's header, one for every two halves} 5620 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5920 3600 0 0 {name=MRH1
W=6
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5940 3570 5940 3550 {lab=VDD}
C {devices/lab_pin.sym} 5940 3550 3 0 {name=l905 sig_type=std_logic lab=VDD}
N 5900 3600 5880 3600 {lab=VSS}
C {devices/lab_pin.sym} 5880 3600 0 0 {name=l906 sig_type=std_logic lab=VSS}
N 5940 3630 5940 3650 {lab=VHR}
C {devices/lab_pin.sym} 5940 3650 1 0 {name=l907 sig_type=std_logic lab=VHR}
N 5940 3600 5960 3600 {lab=VDD}
C {devices/lab_pin.sym} 5960 3600 0 1 {name=l908 sig_type=std_logic lab=VDD}
T {copy of the cell's header, one for every two halves} 5980 3620 0 0 0.2 0.2 {}
