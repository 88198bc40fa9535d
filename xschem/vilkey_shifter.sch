v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPB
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
C {lab_pin.sym} 220 170 2 1 {name=p1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 230 2 1 {name=p2 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 200 0 0 {name=p3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 220 200 2 1 {name=p4 sig_type=std_logic lab=VDDH}
T {bias diode, the keepers' unit} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MNB1
W=0.42
L=16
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
C {lab_pin.sym} 480 170 2 1 {name=p5 sig_type=std_logic lab=VB}
C {lab_pin.sym} 480 230 2 1 {name=p6 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 440 200 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 200 2 1 {name=p8 sig_type=std_logic lab=VSS}
T {bias stack on VDD, tracks the detectors} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNB2
W=0.42
L=16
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
C {lab_pin.sym} 740 170 2 1 {name=p9 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 740 230 2 1 {name=p10 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 700 200 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 200 2 1 {name=p12 sig_type=std_logic lab=VSS}
T {bias stack} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=MNB3
W=0.42
L=16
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
C {lab_pin.sym} 1000 170 2 1 {name=p13 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1000 230 2 1 {name=p14 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 960 200 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 200 2 1 {name=p16 sig_type=std_logic lab=VSS}
T {bias stack} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MNB4
W=0.42
L=16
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
C {lab_pin.sym} 1260 170 2 1 {name=p17 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1260 230 2 1 {name=p18 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 1220 200 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 200 2 1 {name=p20 sig_type=std_logic lab=VSS}
T {bias stack} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=MNB5
W=0.42
L=16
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
C {lab_pin.sym} 220 390 2 1 {name=p21 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 220 450 2 1 {name=p22 sig_type=std_logic lab=NB5}
C {lab_pin.sym} 180 420 0 0 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 420 2 1 {name=p24 sig_type=std_logic lab=VSS}
T {bias stack} 140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 420 0 0 {name=MNB6
W=0.42
L=16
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
C {lab_pin.sym} 480 390 2 1 {name=p25 sig_type=std_logic lab=NB5}
C {lab_pin.sym} 480 450 2 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 420 0 0 {name=p27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 420 2 1 {name=p28 sig_type=std_logic lab=VSS}
T {bias stack, six for 2.7 nA at ff_hot} 400 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=MIP
W=2
L=1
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
C {lab_pin.sym} 740 390 2 1 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 450 2 1 {name=p30 sig_type=std_logic lab=INB}
C {lab_pin.sym} 700 420 0 0 {name=p31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 740 420 2 1 {name=p32 sig_type=std_logic lab=IN}
T {well on IN speeds the fall at ss_cold, L 1 for 3.3 nA off at ff_hot} 660 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 420 0 0 {name=MIN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 390 2 1 {name=p33 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1000 450 2 1 {name=p34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 420 0 0 {name=p35 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1000 420 2 1 {name=p36 sig_type=std_logic lab=VSS}
T {small, light on the column} 920 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=MNAU1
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
C {lab_pin.sym} 1260 390 2 1 {name=p37 sig_type=std_logic lab=TU}
C {lab_pin.sym} 1260 450 2 1 {name=p38 sig_type=std_logic lab=KU}
C {lab_pin.sym} 1220 420 0 0 {name=p39 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 420 2 1 {name=p40 sig_type=std_logic lab=VSS}
T {arms TU while X is low} 1180 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MNFU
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 610 2 1 {name=p41 sig_type=std_logic lab=KU}
C {lab_pin.sym} 220 670 2 1 {name=p42 sig_type=std_logic lab=KS}
C {lab_pin.sym} 180 640 0 0 {name=p43 sig_type=std_logic lab=INB}
C {lab_pin.sym} 220 640 2 1 {name=p44 sig_type=std_logic lab=INB}
T {falling-edge detector, well on INB} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 640 0 0 {name=MNAU2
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
C {lab_pin.sym} 480 610 2 1 {name=p45 sig_type=std_logic lab=KS}
C {lab_pin.sym} 480 670 2 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 640 0 0 {name=p47 sig_type=std_logic lab=Y}
C {lab_pin.sym} 480 640 2 1 {name=p48 sig_type=std_logic lab=VSS}
T {keeps MNFU's source diode off while idle} 400 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MPKU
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
C {lab_pin.sym} 740 610 2 1 {name=p49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 670 2 1 {name=p50 sig_type=std_logic lab=TU}
C {lab_pin.sym} 700 640 0 0 {name=p51 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 640 2 1 {name=p52 sig_type=std_logic lab=VDDH}
T {TU keeper, one bias unit} 660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=MPRU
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
C {lab_pin.sym} 1000 610 2 1 {name=p53 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 670 2 1 {name=p54 sig_type=std_logic lab=TU}
C {lab_pin.sym} 960 640 0 0 {name=p55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1000 640 2 1 {name=p56 sig_type=std_logic lab=VDDH}
T {resets TU once X is high} 920 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 640 0 0 {name=MPW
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 610 2 1 {name=p57 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1260 670 2 1 {name=p58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 640 0 0 {name=p59 sig_type=std_logic lab=TU}
C {lab_pin.sym} 1260 640 2 1 {name=p60 sig_type=std_logic lab=VDDH}
T {up-write, L 0.25 for leakage at ff_hot} 1180 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 860 0 0 {name=MNRD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 830 2 1 {name=p61 sig_type=std_logic lab=TD}
C {lab_pin.sym} 220 890 2 1 {name=p62 sig_type=std_logic lab=KD}
C {lab_pin.sym} 180 860 0 0 {name=p63 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 860 2 1 {name=p64 sig_type=std_logic lab=VSS}
T {rising-edge detector, light on the column} 140 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 860 0 0 {name=MNAD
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
C {lab_pin.sym} 480 830 2 1 {name=p65 sig_type=std_logic lab=KD}
C {lab_pin.sym} 480 890 2 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 860 0 0 {name=p67 sig_type=std_logic lab=Z}
C {lab_pin.sym} 480 860 2 1 {name=p68 sig_type=std_logic lab=VSS}
T {arms TD while X is high} 400 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 860 0 0 {name=MPKD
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
C {lab_pin.sym} 740 830 2 1 {name=p69 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 890 2 1 {name=p70 sig_type=std_logic lab=TD}
C {lab_pin.sym} 700 860 0 0 {name=p71 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 860 2 1 {name=p72 sig_type=std_logic lab=VDDH}
T {TD keeper, one bias unit} 660 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 860 0 0 {name=MPRD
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
C {lab_pin.sym} 1000 830 2 1 {name=p73 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 890 2 1 {name=p74 sig_type=std_logic lab=TD}
C {lab_pin.sym} 960 860 0 0 {name=p75 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1000 860 2 1 {name=p76 sig_type=std_logic lab=VDDH}
T {resets TD once X is low} 920 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 860 0 0 {name=MPH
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
C {lab_pin.sym} 1260 830 2 1 {name=p77 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1260 890 2 1 {name=p78 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1220 860 0 0 {name=p79 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1260 860 2 1 {name=p80 sig_type=std_logic lab=VDDH}
T {raises HD as TD drops} 1180 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1080 0 0 {name=MNH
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
C {lab_pin.sym} 220 1050 2 1 {name=p81 sig_type=std_logic lab=HD}
C {lab_pin.sym} 220 1110 2 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1080 0 0 {name=p83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1080 2 1 {name=p84 sig_type=std_logic lab=VSS}
T {slow HD release, about 1 us at ss_cold} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1080 0 0 {name=MNW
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
C {lab_pin.sym} 480 1050 2 1 {name=p85 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 1110 2 1 {name=p86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1080 0 0 {name=p87 sig_type=std_logic lab=HD}
C {lab_pin.sym} 480 1080 2 1 {name=p88 sig_type=std_logic lab=VSS}
T {down-write} 400 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1080 0 0 {name=MPK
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
C {lab_pin.sym} 740 1050 2 1 {name=p89 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 1110 2 1 {name=p90 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 1080 0 0 {name=p91 sig_type=std_logic lab=Y}
C {lab_pin.sym} 740 1080 2 1 {name=p92 sig_type=std_logic lab=VDDH}
T {holds X high} 660 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1080 0 0 {name=MPKC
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
C {lab_pin.sym} 1000 1050 2 1 {name=p93 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1000 1110 2 1 {name=p94 sig_type=std_logic lab=X}
C {lab_pin.sym} 960 1080 0 0 {name=p95 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1000 1080 2 1 {name=p96 sig_type=std_logic lab=VDDH}
T {opens the high hold during the down-write} 920 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1080 0 0 {name=MNK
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
C {lab_pin.sym} 1260 1050 2 1 {name=p97 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 1110 2 1 {name=p98 sig_type=std_logic lab=XK}
C {lab_pin.sym} 1220 1080 0 0 {name=p99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 1080 2 1 {name=p100 sig_type=std_logic lab=VSS}
T {holds X low} 1180 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MNKL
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
C {lab_pin.sym} 220 1270 2 1 {name=p101 sig_type=std_logic lab=XK}
C {lab_pin.sym} 220 1330 2 1 {name=p102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=p103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1300 2 1 {name=p104 sig_type=std_logic lab=VSS}
T {limits the low hold so MPW wins} 140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MYP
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
C {lab_pin.sym} 480 1270 2 1 {name=p105 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 1330 2 1 {name=p106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 1300 0 0 {name=p107 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 1300 2 1 {name=p108 sig_type=std_logic lab=VDDH}
T {Y, minimum load on X} 400 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MYN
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
C {lab_pin.sym} 740 1270 2 1 {name=p109 sig_type=std_logic lab=Y}
C {lab_pin.sym} 740 1330 2 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=p111 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 1300 2 1 {name=p112 sig_type=std_logic lab=VSS}
T {Y} 660 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MZP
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
C {lab_pin.sym} 1000 1270 2 1 {name=p113 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 1330 2 1 {name=p114 sig_type=std_logic lab=Z}
C {lab_pin.sym} 960 1300 0 0 {name=p115 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1000 1300 2 1 {name=p116 sig_type=std_logic lab=VDDH}
T {Z for the down-write} 920 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MZN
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
C {lab_pin.sym} 1260 1270 2 1 {name=p117 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1260 1330 2 1 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=p119 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 1300 2 1 {name=p120 sig_type=std_logic lab=VSS}
T {Z} 1180 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=MDP
W=0.42
L=16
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
C {lab_pin.sym} 220 1490 2 1 {name=p121 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 1550 2 1 {name=p122 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 1520 0 0 {name=p123 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 1520 2 1 {name=p124 sig_type=std_logic lab=VDDH}
T {slow rise of D, about 50 ns at ff_hot} 140 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1520 0 0 {name=MDN
W=0.42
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
C {lab_pin.sym} 480 1490 2 1 {name=p125 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 1550 2 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1520 0 0 {name=p127 sig_type=std_logic lab=Y}
C {lab_pin.sym} 480 1520 2 1 {name=p128 sig_type=std_logic lab=VSS}
T {slow fall of D} 400 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1520 0 0 {name=MOP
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
C {lab_pin.sym} 740 1490 2 1 {name=p129 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 1550 2 1 {name=p130 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 1520 0 0 {name=p131 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 1520 2 1 {name=p132 sig_type=std_logic lab=VDDH}
T {drives inv_1} 660 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1520 0 0 {name=MON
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
C {lab_pin.sym} 1000 1490 2 1 {name=p133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 1550 2 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1520 0 0 {name=p135 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 1520 2 1 {name=p136 sig_type=std_logic lab=VSS}
T {drives inv_1} 920 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1520 0 0 {name=CD
W=4
L=4
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1240 1490 3 0 {name=p137 sig_type=std_logic lab=D}
C {lab_pin.sym} 1240 1550 1 0 {name=p138 sig_type=std_logic lab=VSS}
T {34 fF for the slow stage} 1180 1565 0 0 0.2 0.2 {}
T {X holds the state. MPW writes it high once the 0.4 V inverter sees IN fall, MNW writes it low once MNRD sees IN rise.} -220 -160 0 0 0.2 0.2 {}
T {Each write is armed only in the state it changes and is reset when Y or Z flips, so only the bias stack draws current while static.} -220 -135 0 0 0.2 0.2 {}
T {The inverter trips at about 0.75 VDD at ff_hot, so the slow stage keeps OUT from moving before IN crosses VDD/2 there.} -220 -110 0 0 0.2 0.2 {}
C {ipin.sym} 40 200 0 0 {name=p1000 lab=IN}
C {opin.sym} 40 260 0 0 {name=p1001 lab=OUT}
C {iopin.sym} 40 320 0 0 {name=p1002 lab=VDD}
C {iopin.sym} 40 380 0 0 {name=p1003 lab=VDDH}
C {iopin.sym} 40 440 0 0 {name=p1004 lab=VSS}
