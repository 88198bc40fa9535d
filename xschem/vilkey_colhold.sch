v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 2 1 {name=p1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 230 2 1 {name=p2 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 200 0 0 {name=p3 sig_type=std_logic lab=ROW_EN0}
C {lab_pin.sym} 220 200 2 1 {name=p4 sig_type=std_logic lab=VDDH}
T {chain of eight raises IDLE in ns} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 170 2 1 {name=p5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 480 230 2 1 {name=p6 sig_type=std_logic lab=S2}
C {lab_pin.sym} 440 200 0 0 {name=p7 sig_type=std_logic lab=ROW_EN1}
C {lab_pin.sym} 480 200 2 1 {name=p8 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 2 1 {name=p9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 740 230 2 1 {name=p10 sig_type=std_logic lab=S3}
C {lab_pin.sym} 700 200 0 0 {name=p11 sig_type=std_logic lab=ROW_EN2}
C {lab_pin.sym} 740 200 2 1 {name=p12 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 170 2 1 {name=p13 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1000 230 2 1 {name=p14 sig_type=std_logic lab=S4}
C {lab_pin.sym} 960 200 0 0 {name=p15 sig_type=std_logic lab=ROW_EN3}
C {lab_pin.sym} 1000 200 2 1 {name=p16 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 170 2 1 {name=p17 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1260 230 2 1 {name=p18 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1220 200 0 0 {name=p19 sig_type=std_logic lab=ROW_EN4}
C {lab_pin.sym} 1260 200 2 1 {name=p20 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 2 1 {name=p21 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1520 230 2 1 {name=p22 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1480 200 0 0 {name=p23 sig_type=std_logic lab=ROW_EN5}
C {lab_pin.sym} 1520 200 2 1 {name=p24 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MP6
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 170 2 1 {name=p25 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1780 230 2 1 {name=p26 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1740 200 0 0 {name=p27 sig_type=std_logic lab=ROW_EN6}
C {lab_pin.sym} 1780 200 2 1 {name=p28 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MP7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 170 2 1 {name=p29 sig_type=std_logic lab=S7}
C {lab_pin.sym} 2040 230 2 1 {name=p30 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2000 200 0 0 {name=p31 sig_type=std_logic lab=ROW_EN7}
C {lab_pin.sym} 2040 200 2 1 {name=p32 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN0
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
C {lab_pin.sym} 220 430 2 1 {name=p33 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 220 490 2 1 {name=p34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 460 0 0 {name=p35 sig_type=std_logic lab=ROW_EN0}
C {lab_pin.sym} 220 460 2 1 {name=p36 sig_type=std_logic lab=VSS}
T {long, for low leakage from VDDH} 140 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=MN1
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
C {lab_pin.sym} 480 430 2 1 {name=p37 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 480 490 2 1 {name=p38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 460 0 0 {name=p39 sig_type=std_logic lab=ROW_EN1}
C {lab_pin.sym} 480 460 2 1 {name=p40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MN2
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
C {lab_pin.sym} 740 430 2 1 {name=p41 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 740 490 2 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 460 0 0 {name=p43 sig_type=std_logic lab=ROW_EN2}
C {lab_pin.sym} 740 460 2 1 {name=p44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=MN3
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
C {lab_pin.sym} 1000 430 2 1 {name=p45 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1000 490 2 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 460 0 0 {name=p47 sig_type=std_logic lab=ROW_EN3}
C {lab_pin.sym} 1000 460 2 1 {name=p48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MN4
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
C {lab_pin.sym} 1260 430 2 1 {name=p49 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1260 490 2 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 460 0 0 {name=p51 sig_type=std_logic lab=ROW_EN4}
C {lab_pin.sym} 1260 460 2 1 {name=p52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MN5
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
C {lab_pin.sym} 1520 430 2 1 {name=p53 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1520 490 2 1 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=p55 sig_type=std_logic lab=ROW_EN5}
C {lab_pin.sym} 1520 460 2 1 {name=p56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 460 0 0 {name=MN6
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
C {lab_pin.sym} 1780 430 2 1 {name=p57 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1780 490 2 1 {name=p58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 460 0 0 {name=p59 sig_type=std_logic lab=ROW_EN6}
C {lab_pin.sym} 1780 460 2 1 {name=p60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 460 0 0 {name=MN7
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
C {lab_pin.sym} 2040 430 2 1 {name=p61 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2040 490 2 1 {name=p62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 460 0 0 {name=p63 sig_type=std_logic lab=ROW_EN7}
C {lab_pin.sym} 2040 460 2 1 {name=p64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MC0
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
C {lab_pin.sym} 220 690 2 1 {name=p65 sig_type=std_logic lab=COL0}
C {lab_pin.sym} 220 750 2 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 720 0 0 {name=p67 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 220 720 2 1 {name=p68 sig_type=std_logic lab=VSS}
T {1.8 V gate empties a column in ns} 140 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 0 {name=MC1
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
C {lab_pin.sym} 480 690 2 1 {name=p69 sig_type=std_logic lab=COL1}
C {lab_pin.sym} 480 750 2 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 720 0 0 {name=p71 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 480 720 2 1 {name=p72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MC2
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
C {lab_pin.sym} 740 690 2 1 {name=p73 sig_type=std_logic lab=COL2}
C {lab_pin.sym} 740 750 2 1 {name=p74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 720 0 0 {name=p75 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 740 720 2 1 {name=p76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MC3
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
C {lab_pin.sym} 1000 690 2 1 {name=p77 sig_type=std_logic lab=COL3}
C {lab_pin.sym} 1000 750 2 1 {name=p78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 720 0 0 {name=p79 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1000 720 2 1 {name=p80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MC4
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
C {lab_pin.sym} 1260 690 2 1 {name=p81 sig_type=std_logic lab=COL4}
C {lab_pin.sym} 1260 750 2 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=p83 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1260 720 2 1 {name=p84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MC5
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
C {lab_pin.sym} 1520 690 2 1 {name=p85 sig_type=std_logic lab=COL5}
C {lab_pin.sym} 1520 750 2 1 {name=p86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=p87 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1520 720 2 1 {name=p88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 720 0 0 {name=MC6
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
C {lab_pin.sym} 1780 690 2 1 {name=p89 sig_type=std_logic lab=COL6}
C {lab_pin.sym} 1780 750 2 1 {name=p90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 720 0 0 {name=p91 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1780 720 2 1 {name=p92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 720 0 0 {name=MC7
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
C {lab_pin.sym} 2040 690 2 1 {name=p93 sig_type=std_logic lab=COL7}
C {lab_pin.sym} 2040 750 2 1 {name=p94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 720 0 0 {name=p95 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2040 720 2 1 {name=p96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=MRE
W=3
L=0.35
nf=1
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
C {lab_pin.sym} 220 950 2 1 {name=p97 sig_type=std_logic lab=RU}
C {lab_pin.sym} 220 1010 2 1 {name=p98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 980 2 1 {name=p100 sig_type=std_logic lab=VDD}
T {as MUE, on} 140 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 980 0 0 {name=MR1
W=3
L=0.35
nf=1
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
C {lab_pin.sym} 480 950 2 1 {name=p101 sig_type=std_logic lab=RM}
C {lab_pin.sym} 480 1010 2 1 {name=p102 sig_type=std_logic lab=RU}
C {lab_pin.sym} 440 980 0 0 {name=p103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 980 2 1 {name=p104 sig_type=std_logic lab=VDD}
T {as MU1, gate at VDD} 400 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 980 0 0 {name=MR2
W=3
L=0.35
nf=1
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
C {lab_pin.sym} 740 950 2 1 {name=p105 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 740 1010 2 1 {name=p106 sig_type=std_logic lab=RM}
C {lab_pin.sym} 700 980 0 0 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 980 2 1 {name=p108 sig_type=std_logic lab=VDD}
T {as MU2, gate at VDD} 660 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 980 0 0 {name=MRD
W=6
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
C {lab_pin.sym} 1000 950 2 1 {name=p109 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1000 1010 2 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 980 0 0 {name=p111 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1000 980 2 1 {name=p112 sig_type=std_logic lab=VSS}
T {wide diode, so the replica sees most of VDD} 920 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1240 0 0 {name=MS0
W=12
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
C {lab_pin.sym} 220 1210 2 1 {name=p113 sig_type=std_logic lab=COL0}
C {lab_pin.sym} 220 1270 2 1 {name=p114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1240 0 0 {name=p115 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 220 1240 2 1 {name=p116 sig_type=std_logic lab=VSS}
T {twice the diode} 140 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1240 0 0 {name=MS1
W=12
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
C {lab_pin.sym} 480 1210 2 1 {name=p117 sig_type=std_logic lab=COL1}
C {lab_pin.sym} 480 1270 2 1 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1240 0 0 {name=p119 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 480 1240 2 1 {name=p120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1240 0 0 {name=MS2
W=12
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
C {lab_pin.sym} 740 1210 2 1 {name=p121 sig_type=std_logic lab=COL2}
C {lab_pin.sym} 740 1270 2 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1240 0 0 {name=p123 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 740 1240 2 1 {name=p124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1240 0 0 {name=MS3
W=12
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
C {lab_pin.sym} 1000 1210 2 1 {name=p125 sig_type=std_logic lab=COL3}
C {lab_pin.sym} 1000 1270 2 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1240 0 0 {name=p127 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1000 1240 2 1 {name=p128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1240 0 0 {name=MS4
W=12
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
C {lab_pin.sym} 1260 1210 2 1 {name=p129 sig_type=std_logic lab=COL4}
C {lab_pin.sym} 1260 1270 2 1 {name=p130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1240 0 0 {name=p131 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1260 1240 2 1 {name=p132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1240 0 0 {name=MS5
W=12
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
C {lab_pin.sym} 1520 1210 2 1 {name=p133 sig_type=std_logic lab=COL5}
C {lab_pin.sym} 1520 1270 2 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1240 0 0 {name=p135 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1520 1240 2 1 {name=p136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1240 0 0 {name=MS6
W=12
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
C {lab_pin.sym} 1780 1210 2 1 {name=p137 sig_type=std_logic lab=COL6}
C {lab_pin.sym} 1780 1270 2 1 {name=p138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 1240 0 0 {name=p139 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 1780 1240 2 1 {name=p140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1240 0 0 {name=MS7
W=12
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
C {lab_pin.sym} 2040 1210 2 1 {name=p141 sig_type=std_logic lab=COL7}
C {lab_pin.sym} 2040 1270 2 1 {name=p142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 1240 0 0 {name=p143 sig_type=std_logic lab=LEAK}
C {lab_pin.sym} 2040 1240 2 1 {name=p144 sig_type=std_logic lab=VSS}
T {IDLE is the NOR of the eight ROW_EN pins. While no row is enabled it holds every column at VSS, so DOUT returns to 0 in each gap and the next row starts from a low column.} -220 -200 0 0 0.2 0.2 {}
T {At the fast PMOS corners the off pull-up of an enabled cell that reads 0 leaks about as much as its pull-down sinks (112 nA each at fs, 70 C, 0.36 V).} -220 -175 0 0 0.2 0.2 {}
T {MRE, MR1 and MR2 copy that pull-up with its gates at VDD, and each column sinks twice their leakage, which is negligible at the other corners.} -220 -150 0 0 0.2 0.2 {}
C {ipin.sym} 40 200 0 0 {name=q0 lab=ROW_EN0}
C {ipin.sym} 40 240 0 0 {name=q1 lab=ROW_EN1}
C {ipin.sym} 40 280 0 0 {name=q2 lab=ROW_EN2}
C {ipin.sym} 40 320 0 0 {name=q3 lab=ROW_EN3}
C {ipin.sym} 40 360 0 0 {name=q4 lab=ROW_EN4}
C {ipin.sym} 40 400 0 0 {name=q5 lab=ROW_EN5}
C {ipin.sym} 40 440 0 0 {name=q6 lab=ROW_EN6}
C {ipin.sym} 40 480 0 0 {name=q7 lab=ROW_EN7}
C {iopin.sym} 40 520 0 0 {name=q8 lab=COL0}
C {iopin.sym} 40 560 0 0 {name=q9 lab=COL1}
C {iopin.sym} 40 600 0 0 {name=q10 lab=COL2}
C {iopin.sym} 40 640 0 0 {name=q11 lab=COL3}
C {iopin.sym} 40 680 0 0 {name=q12 lab=COL4}
C {iopin.sym} 40 720 0 0 {name=q13 lab=COL5}
C {iopin.sym} 40 760 0 0 {name=q14 lab=COL6}
C {iopin.sym} 40 800 0 0 {name=q15 lab=COL7}
C {opin.sym} 40 960 0 0 {name=q19 lab=IDLE}
C {iopin.sym} 40 840 0 0 {name=q16 lab=VDD}
C {iopin.sym} 40 880 0 0 {name=q17 lab=VDDH}
C {iopin.sym} 40 920 0 0 {name=q18 lab=VSS}
