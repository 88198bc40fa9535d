vilkey_shifter slow input ramps

* supplies, with the idle column drivers and the load on their own sources
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vcolumn vcol 0 {vdd}
vload vload 0 {vddh}

* tristate column driver of one cell, as drawn in vilkey_cell
.subckt column_driver col data en enb vdd vss
xdn dn data vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1 m=1
xde col en dn vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xue up enb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xu1 um data up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xu2 col data um vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xku up enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
.ends

* ramps through 1 kOhm onto a column of eight idle cells and 21 fF of wire
* The times must match RAMPS in shifter_ramp_post.py, which checks them on v(ramp).
vdrive ramp 0 pwl(0 0 5u 0 15u {vdd} 35u {vdd} 45u 0 65u 0 165u {vdd} 185u {vdd} 285u 0)
rdrive ramp in 1k
vidle idle 0 {vdd}
xcell0 in idle 0 vddh vcol 0 column_driver
xcell1 in idle 0 vddh vcol 0 column_driver
xcell2 in idle 0 vddh vcol 0 column_driver
xcell3 in idle 0 vddh vcol 0 column_driver
xcell4 in idle 0 vddh vcol 0 column_driver
xcell5 in idle 0 vddh vcol 0 column_driver
xcell6 in idle 0 vddh vcol 0 column_driver
xcell7 in idle 0 vddh vcol 0 column_driver
xwire in 0 sky130_fd_pr__cap_mim_m3_1 W=3.09 L=3.09 MF=1 m=1

* clamp and sink at the column's foot, on the drivers' supplies, with its row enabled
vrow row_drive 0 {vddh}
rrow row_drive row 1k
xhold row 0 0 0 0 0 0 0 in 0 0 0 0 0 0 0 vcol vload rst 0 vilkey_colhold

xdut in out rst vdd vddh 0 vilkey_shifter
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1

.options method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
save v(ramp) v(in) v(out) v(vdd) v(vddh)
tran 50n 305u 0 50n
wrdata ramp.txt v(ramp) v(in) v(out) v(vdd) v(vddh)
.endc

.end
