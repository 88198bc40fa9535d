v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MIP
W=1.26
L=0.75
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
C {lab_pin.sym} 220 170 2 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 2 1 {name=p2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 180 200 0 0 {name=p3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 200 2 1 {name=p4 sig_type=std_logic lab=VDD}
T {L 0.75 keeps fs leakage below the pull-down} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MIN
W=1.68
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
C {lab_pin.sym} 480 170 2 1 {name=p5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 480 230 2 1 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=p7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 200 2 1 {name=p8 sig_type=std_logic lab=VSS}
T {holds INB low against MIP at fs, 0 C} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPD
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
C {lab_pin.sym} 740 170 2 1 {name=p9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 230 2 1 {name=p10 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 200 0 0 {name=p11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 200 2 1 {name=p12 sig_type=std_logic lab=VDDH}
T {limit diode, same unit as MP3 and MP4} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=MNB1
W=0.42
L=20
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
C {lab_pin.sym} 1000 170 2 1 {name=p13 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 230 2 1 {name=p14 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 960 200 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 200 2 1 {name=p16 sig_type=std_logic lab=VSS}
T {bias stack, 4.5 nA at ff_hot} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MNB2
W=0.42
L=20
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
C {lab_pin.sym} 1260 170 2 1 {name=p17 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1260 230 2 1 {name=p18 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1220 200 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 200 2 1 {name=p20 sig_type=std_logic lab=VSS}
T {bias stack} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MNB3
W=0.42
L=20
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
C {lab_pin.sym} 1520 170 2 1 {name=p21 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1520 230 2 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 200 2 1 {name=p24 sig_type=std_logic lab=VSS}
T {bias stack} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MP3A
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
C {lab_pin.sym} 220 390 2 1 {name=p25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 450 2 1 {name=p26 sig_type=std_logic lab=SX}
C {lab_pin.sym} 180 420 0 0 {name=p27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 220 420 2 1 {name=p28 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MP3B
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
C {lab_pin.sym} 480 390 2 1 {name=p29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 450 2 1 {name=p30 sig_type=std_logic lab=SX}
C {lab_pin.sym} 440 420 0 0 {name=p31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 480 420 2 1 {name=p32 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 400 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=MP3C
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
C {lab_pin.sym} 740 390 2 1 {name=p33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 450 2 1 {name=p34 sig_type=std_logic lab=SX}
C {lab_pin.sym} 700 420 0 0 {name=p35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 420 2 1 {name=p36 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 660 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MP3D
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
C {lab_pin.sym} 1000 390 2 1 {name=p37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 450 2 1 {name=p38 sig_type=std_logic lab=SX}
C {lab_pin.sym} 960 420 0 0 {name=p39 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 420 2 1 {name=p40 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 920 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=MP4A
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
C {lab_pin.sym} 1260 390 2 1 {name=p41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1260 450 2 1 {name=p42 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1220 420 0 0 {name=p43 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1260 420 2 1 {name=p44 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 1180 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=MP4B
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
C {lab_pin.sym} 1520 390 2 1 {name=p45 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1520 450 2 1 {name=p46 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1480 420 0 0 {name=p47 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1520 420 2 1 {name=p48 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 1440 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP4C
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
C {lab_pin.sym} 220 610 2 1 {name=p49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 670 2 1 {name=p50 sig_type=std_logic lab=SY}
C {lab_pin.sym} 180 640 0 0 {name=p51 sig_type=std_logic lab=VB}
C {lab_pin.sym} 220 640 2 1 {name=p52 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=MP4D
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
C {lab_pin.sym} 480 610 2 1 {name=p53 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 670 2 1 {name=p54 sig_type=std_logic lab=SY}
C {lab_pin.sym} 440 640 0 0 {name=p55 sig_type=std_logic lab=VB}
C {lab_pin.sym} 480 640 2 1 {name=p56 sig_type=std_logic lab=VDDH}
T {limit unit, four give 4x bias} 400 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MP1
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
C {lab_pin.sym} 740 610 2 1 {name=p57 sig_type=std_logic lab=SX}
C {lab_pin.sym} 740 670 2 1 {name=p58 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 640 0 0 {name=p59 sig_type=std_logic lab=Y}
C {lab_pin.sym} 740 640 2 1 {name=p60 sig_type=std_logic lab=VDDH}
T {latch, L 0.5 against ff_hot leakage} 660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=MP2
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
C {lab_pin.sym} 1000 610 2 1 {name=p61 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1000 670 2 1 {name=p62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 960 640 0 0 {name=p63 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 640 2 1 {name=p64 sig_type=std_logic lab=VDDH}
T {latch, L 0.5 against ff_hot leakage} 920 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 640 0 0 {name=MN1
W=1.5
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
C {lab_pin.sym} 1260 610 2 1 {name=p65 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 670 2 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=p67 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 640 2 1 {name=p68 sig_type=std_logic lab=VSS}
T {input pair, 4 nA at 0.36 V, 0 C} 1180 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 640 0 0 {name=MN2
W=1.5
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
C {lab_pin.sym} 1520 610 2 1 {name=p69 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 670 2 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 640 0 0 {name=p71 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1520 640 2 1 {name=p72 sig_type=std_logic lab=VSS}
T {input pair, 4 nA at 0.36 V, 0 C} 1440 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MDX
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
C {lab_pin.sym} 220 830 2 1 {name=p73 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 890 2 1 {name=p74 sig_type=std_logic lab=DX}
C {lab_pin.sym} 180 860 0 0 {name=p75 sig_type=std_logic lab=DX}
C {lab_pin.sym} 220 860 2 1 {name=p76 sig_type=std_logic lab=VDDH}
T {boost diode} 140 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 860 0 0 {name=MMX
W=1.68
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
C {lab_pin.sym} 480 830 2 1 {name=p77 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 890 2 1 {name=p78 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 860 0 0 {name=p79 sig_type=std_logic lab=DX}
C {lab_pin.sym} 480 860 2 1 {name=p80 sig_type=std_logic lab=VDDH}
T {boost mirror, 4x} 400 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 860 0 0 {name=MSX
W=0.42
L=0.25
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
C {lab_pin.sym} 740 830 2 1 {name=p81 sig_type=std_logic lab=DX}
C {lab_pin.sym} 740 890 2 1 {name=p82 sig_type=std_logic lab=EX}
C {lab_pin.sym} 700 860 0 0 {name=p83 sig_type=std_logic lab=XB}
C {lab_pin.sym} 740 860 2 1 {name=p84 sig_type=std_logic lab=VSS}
T {boost cut-off switch} 660 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 860 0 0 {name=MKX
W=1.0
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
C {lab_pin.sym} 1000 830 2 1 {name=p85 sig_type=std_logic lab=EX}
C {lab_pin.sym} 1000 890 2 1 {name=p86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 860 0 0 {name=p87 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1000 860 2 1 {name=p88 sig_type=std_logic lab=VSS}
T {boost input} 920 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 860 0 0 {name=MDY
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
C {lab_pin.sym} 1260 830 2 1 {name=p89 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1260 890 2 1 {name=p90 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1220 860 0 0 {name=p91 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1260 860 2 1 {name=p92 sig_type=std_logic lab=VDDH}
T {boost diode} 1180 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 860 0 0 {name=MMY
W=1.68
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
C {lab_pin.sym} 1520 830 2 1 {name=p93 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1520 890 2 1 {name=p94 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 860 0 0 {name=p95 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1520 860 2 1 {name=p96 sig_type=std_logic lab=VDDH}
T {boost mirror, 4x} 1440 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MSY
W=0.42
L=0.25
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
C {lab_pin.sym} 220 1050 2 1 {name=p97 sig_type=std_logic lab=DY}
C {lab_pin.sym} 220 1110 2 1 {name=p98 sig_type=std_logic lab=EY}
C {lab_pin.sym} 180 1080 0 0 {name=p99 sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 1080 2 1 {name=p100 sig_type=std_logic lab=VSS}
T {boost cut-off switch} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1080 0 0 {name=MKY
W=1.0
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
C {lab_pin.sym} 480 1050 2 1 {name=p101 sig_type=std_logic lab=EY}
C {lab_pin.sym} 480 1110 2 1 {name=p102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1080 0 0 {name=p103 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 1080 2 1 {name=p104 sig_type=std_logic lab=VSS}
T {boost input} 400 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1080 0 0 {name=MXP
W=0.42
L=0.35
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
C {lab_pin.sym} 740 1050 2 1 {name=p105 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 1110 2 1 {name=p106 sig_type=std_logic lab=XB}
C {lab_pin.sym} 700 1080 0 0 {name=p107 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 1080 2 1 {name=p108 sig_type=std_logic lab=VDDH}
T {high trip point} 660 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1080 0 0 {name=MXN
W=0.42
L=1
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
C {lab_pin.sym} 1000 1050 2 1 {name=p109 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1000 1110 2 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1080 0 0 {name=p111 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 1080 2 1 {name=p112 sig_type=std_logic lab=VSS}
T {long, for a high trip point} 920 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1080 0 0 {name=MB1P
W=0.42
L=0.35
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
C {lab_pin.sym} 1260 1050 2 1 {name=p113 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1260 1110 2 1 {name=p114 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1220 1080 0 0 {name=p115 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 1080 2 1 {name=p116 sig_type=std_logic lab=VDDH}
T {high trip point} 1180 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1080 0 0 {name=MB1N
W=0.42
L=1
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
C {lab_pin.sym} 1520 1050 2 1 {name=p117 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1520 1110 2 1 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1080 0 0 {name=p119 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 1080 2 1 {name=p120 sig_type=std_logic lab=VSS}
T {long, for a high trip point} 1440 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MB2P
W=0.84
L=0.35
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
C {lab_pin.sym} 220 1270 2 1 {name=p121 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 1330 2 1 {name=p122 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 1300 0 0 {name=p123 sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 1300 2 1 {name=p124 sig_type=std_logic lab=VDDH}
T {drives inv_1, L 0.35 for leakage} 140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MB2N
W=0.42
L=0.25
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
C {lab_pin.sym} 480 1270 2 1 {name=p125 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 1330 2 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1300 0 0 {name=p127 sig_type=std_logic lab=YB}
C {lab_pin.sym} 480 1300 2 1 {name=p128 sig_type=std_logic lab=VSS}
T {drives inv_1} 400 1345 0 0 0.2 0.2 {}
C {ipin.sym} 40 200 0 0 {name=p100 lab=IN}
C {opin.sym} 40 260 0 0 {name=p101 lab=OUT}
C {iopin.sym} 40 320 0 0 {name=p102 lab=VDD}
C {iopin.sym} 40 380 0 0 {name=p103 lab=VDDH}
C {iopin.sym} 40 440 0 0 {name=p104 lab=VSS}
