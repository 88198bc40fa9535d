v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MIP
W=1
L=2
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
C {lab_pin.sym} 220 200 2 1 {name=p4 sig_type=std_logic lab=IN}
T {L 2 holds the leak with IN high to 2.8 nA at fs, 70 C, and the well on IN speeds INB's rise at ss_cold} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MIN
W=2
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
C {lab_pin.sym} 480 200 2 1 {name=p8 sig_type=std_logic lab=IN}
T {W 2 pulls INB down against the fast PMOS at fs, and its own p-well on IN lowers the trip there} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNL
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 170 2 1 {name=p9 sig_type=std_logic lab=XL}
C {lab_pin.sym} 740 230 2 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 200 0 0 {name=p11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 740 200 2 1 {name=p12 sig_type=std_logic lab=VSS}
T {input pair, 1.7 us at fs, 0 C, 0.36 V, 1.98 V} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=MNR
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 170 2 1 {name=p13 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1000 230 2 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 200 0 0 {name=p15 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1000 200 2 1 {name=p16 sig_type=std_logic lab=VSS}
T {input pair} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=MDL
W=0.42
L=1.5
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
C {lab_pin.sym} 220 390 2 1 {name=p17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 450 2 1 {name=p18 sig_type=std_logic lab=DL}
C {lab_pin.sym} 180 420 0 0 {name=p19 sig_type=std_logic lab=DL}
C {lab_pin.sym} 220 420 2 1 {name=p20 sig_type=std_logic lab=VDDH}
T {diode, carries MNL's write current, L 1.5 as its mirror} 140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 420 0 0 {name=MDR
W=0.42
L=1.5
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
C {lab_pin.sym} 480 390 2 1 {name=p21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 450 2 1 {name=p22 sig_type=std_logic lab=DR}
C {lab_pin.sym} 440 420 0 0 {name=p23 sig_type=std_logic lab=DR}
C {lab_pin.sym} 480 420 2 1 {name=p24 sig_type=std_logic lab=VDDH}
T {diode, carries MNR's write current, L 1.5 as its mirror} 400 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=MSL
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
C {lab_pin.sym} 740 390 2 1 {name=p25 sig_type=std_logic lab=DL}
C {lab_pin.sym} 740 450 2 1 {name=p26 sig_type=std_logic lab=XL}
C {lab_pin.sym} 700 420 0 0 {name=p27 sig_type=std_logic lab=XR}
C {lab_pin.sym} 740 420 2 1 {name=p28 sig_type=std_logic lab=VDDH}
T {cuts MDL's branch once XR is high} 660 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MSR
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
C {lab_pin.sym} 1000 390 2 1 {name=p29 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1000 450 2 1 {name=p30 sig_type=std_logic lab=XR}
C {lab_pin.sym} 960 420 0 0 {name=p31 sig_type=std_logic lab=XL}
C {lab_pin.sym} 1000 420 2 1 {name=p32 sig_type=std_logic lab=VDDH}
T {cuts MDR's branch once XL is high} 920 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 640 0 0 {name=MMR
W=0.84
L=1.5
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
C {lab_pin.sym} 220 610 2 1 {name=p33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 670 2 1 {name=p34 sig_type=std_logic lab=XR}
C {lab_pin.sym} 180 640 0 0 {name=p35 sig_type=std_logic lab=DL}
C {lab_pin.sym} 220 640 2 1 {name=p36 sig_type=std_logic lab=VDDH}
T {pulls XR up with twice MNL's current, L 1.5 against its leakage at fs, 70 C} 140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 640 0 0 {name=MML
W=0.84
L=1.5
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
C {lab_pin.sym} 480 610 2 1 {name=p37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 670 2 1 {name=p38 sig_type=std_logic lab=XL}
C {lab_pin.sym} 440 640 0 0 {name=p39 sig_type=std_logic lab=DR}
C {lab_pin.sym} 480 640 2 1 {name=p40 sig_type=std_logic lab=VDDH}
T {pulls XL up with twice MNR's current, L 1.5 against its leakage at fs, 70 C} 400 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MOP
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
C {lab_pin.sym} 740 610 2 1 {name=p41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 740 670 2 1 {name=p42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 640 0 0 {name=p43 sig_type=std_logic lab=XL}
C {lab_pin.sym} 740 640 2 1 {name=p44 sig_type=std_logic lab=VDDH}
T {weak, trips low while XL still rises} 660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 640 0 0 {name=MON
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
C {lab_pin.sym} 1000 610 2 1 {name=p45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 670 2 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 640 0 0 {name=p47 sig_type=std_logic lab=XL}
C {lab_pin.sym} 1000 640 2 1 {name=p48 sig_type=std_logic lab=VSS}
T {output to DOUT} 920 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=MRS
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
C {lab_pin.sym} 1260 390 2 1 {name=p49 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1260 450 2 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 420 0 0 {name=p51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1260 420 2 1 {name=p52 sig_type=std_logic lab=VSS}
T {resets the latch to OUT low in the gap between rows} 1180 465 0 0 0.2 0.2 {}
T {XL and XR form the latch. The input NMOS that turns on draws its current through its side's diode, and the mirror copies twice that current into the other node, which no NMOS holds.} -220 -160 0 0 0.2 0.2 {}
T {Once that node is high its switch cuts the diode branch, so only leakage flows while static, and a monotone IN can write the latch only one way.} -220 -135 0 0 0.2 0.2 {}
T {XL stalls below VDDH/2 at ss_cold while its switch closes, so the output inverter is sized to trip low.} -220 -110 0 0 0.2 0.2 {}
T {RST (1.8 V) is high while no row is enabled, so DOUT falls within nanoseconds of ROW_EN at every corner, not after the input path's falling delay.} -220 -85 0 0 0.2 0.2 {}
C {ipin.sym} 40 200 0 0 {name=p1000 lab=IN}
C {opin.sym} 40 260 0 0 {name=p1001 lab=OUT}
C {ipin.sym} 40 500 0 0 {name=p1005 lab=RST}
C {iopin.sym} 40 320 0 0 {name=p1002 lab=VDD}
C {iopin.sym} 40 380 0 0 {name=p1003 lab=VDDH}
C {iopin.sym} 40 440 0 0 {name=p1004 lab=VSS}
