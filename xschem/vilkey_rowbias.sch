v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=ROW_EN}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=FEED}
C {devices/opin.sym} -300 -640 0 0 {name=p3 lab=VGN}
C {devices/opin.sym} -300 -610 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -300 -580 0 0 {name=p5 lab=ENB}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=VDDH}
C {devices/iopin.sym} -300 -520 0 0 {name=p7 lab=VSSR}
C {devices/iopin.sym} -300 -490 0 0 {name=p8 lab=VSS}
T {enable drivers} -320 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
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
N 20 -430 20 -450 {lab=VDDH}
C {devices/lab_pin.sym} 20 -450 3 0 {name=l1 sig_type=std_logic lab=VDDH}
N -20 -400 -40 -400 {lab=ROW_EN}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l2 sig_type=std_logic lab=ROW_EN}
N 20 -370 20 -350 {lab=ENB}
C {devices/lab_pin.sym} 20 -350 1 0 {name=l3 sig_type=std_logic lab=ENB}
N 20 -400 40 -400 {lab=VDDH}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l4 sig_type=std_logic lab=VDDH}
T {drives eight cells' headers and resets in under 50 ns} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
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
N 20 -280 20 -300 {lab=ENB}
C {devices/lab_pin.sym} 20 -300 3 0 {name=l5 sig_type=std_logic lab=ENB}
N -20 -250 -40 -250 {lab=ROW_EN}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l6 sig_type=std_logic lab=ROW_EN}
N 20 -220 20 -200 {lab=VSS}
C {devices/lab_pin.sym} 20 -200 1 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 -250 40 -250 {lab=VSS}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {L 0.5 against leakage at ff_hot} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M3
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
N 420 -430 420 -450 {lab=VDDH}
C {devices/lab_pin.sym} 420 -450 3 0 {name=l9 sig_type=std_logic lab=VDDH}
N 380 -400 360 -400 {lab=ENB}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l10 sig_type=std_logic lab=ENB}
N 420 -370 420 -350 {lab=EN}
C {devices/lab_pin.sym} 420 -350 1 0 {name=l11 sig_type=std_logic lab=EN}
N 420 -400 440 -400 {lab=VDDH}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l12 sig_type=std_logic lab=VDDH}
T {drives eight tristate gates and the feed switch} 460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M4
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
N 420 -280 420 -300 {lab=EN}
C {devices/lab_pin.sym} 420 -300 3 0 {name=l13 sig_type=std_logic lab=EN}
N 380 -250 360 -250 {lab=ENB}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 420 -220 420 -200 {lab=VSS}
C {devices/lab_pin.sym} 420 -200 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 420 -250 440 -250 {lab=VSS}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {L 0.5 against leakage at ff_hot} 460 -230 0 0 0.2 0.2 {}
T {row mirror input} -320 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5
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
N 20 -30 20 -50 {lab=FEED}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l17 sig_type=std_logic lab=FEED}
N -20 0 -40 0 {lab=EN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=EN}
N 20 30 20 50 {lab=VGN}
C {devices/lab_pin.sym} 20 50 1 0 {name=l19 sig_type=std_logic lab=VGN}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {feed switch, 1.4 V of overdrive at 0.3 V, so under 1 mV at 80 nA} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M6
W=16
L=2
nf=2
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
N 420 -30 420 -50 {lab=VGN}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l21 sig_type=std_logic lab=VGN}
N 380 0 360 0 {lab=VGN}
C {devices/lab_pin.sym} 360 0 0 0 {name=l22 sig_type=std_logic lab=VGN}
N 420 30 420 50 {lab=VSSR}
C {devices/lab_pin.sym} 420 50 1 0 {name=l23 sig_type=std_logic lab=VSSR}
N 420 0 440 0 {lab=VSSR}
C {devices/lab_pin.sym} 440 0 0 1 {name=l24 sig_type=std_logic lab=VSSR}
T {row diode, 16 cell NMOS units at 5 nA each, so a cell near 5 nA at balance} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7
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
N 820 -30 820 -50 {lab=VGN}
C {devices/lab_pin.sym} 820 -50 3 0 {name=l25 sig_type=std_logic lab=VGN}
N 780 0 760 0 {lab=ENB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 sig_type=std_logic lab=ENB}
N 820 30 820 50 {lab=VSS}
C {devices/lab_pin.sym} 820 50 1 0 {name=l27 sig_type=std_logic lab=VSS}
N 820 0 840 0 {lab=VSS}
C {devices/lab_pin.sym} 840 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds a disabled row's VGN at 0 V and empties it in nanoseconds} 860 20 0 0 0.2 0.2 {}
