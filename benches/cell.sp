Bit cell: one cell with its own row leg, read for 20 us, hold test, disable

vvdd vdd 0 {vdd}

* reference diode and one row leg
iref 0 vbn 20n
rref vbn 0 1G
cref vbn 0 1p
* 19 um2 diode, two legs' worth of gate
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=19 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* the row leg as drawn in the row bias mirror
xleg legs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=9.4 nf=1 ad=2.73 as=2.73 pd=19.38 ps=19.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xswitch leg ens legs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* row control
ven ens 0 pwl(0 0 1u 0 1.01u {vddh} 34u {vddh} 34.01u 0)
venb enbs 0 pwl(0 {vddh} 1u {vddh} 1.01u 0 34u 0 34.01u {vddh})
veq eqs 0 pwl(0 {vddh} 3u {vddh} 3.01u 0 34u 0 34.01u {vddh})
ren ens en 1k
renb enbs enb 1k
req eqs eq 1k

xdut vbn leg en enb eq col vdd 0 vilkey_cell
* seven disabled outputs and the column wire
xload col 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1

* hold test
* A is sampled at 21.5 us, then a current ramping at 2 nA/us pushes it towards the other rail.
ebuf abuf 0 xdut.a 0 1
shold abuf ahold hctl 0 holdswitch
chold ahold 0 1p
vhctl hctl 0 pwl(0 1 21.5u 1 21.6u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
bhold 0 xdut.a i = (time > 22u && time < 32u ? 2e-3*(time-22u) : 0) * (v(ahold) < {vdd}/2 ? 1 : -1)

* flags
bbit bit 0 v = v(xdut.a) > {vdd}/2 ? 1 : 0
bmargin margin 0 v = max(min(v(xdut.a), {vdd}-v(xdut.a)), min(v(xdut.b), {vdd}-v(xdut.b)))
bloose loose 0 v = ((v(xdut.a) > 0.1*{vdd} && v(xdut.a) < 0.9*{vdd}) || (v(xdut.b) > 0.1*{vdd} && v(xdut.b) < 0.9*{vdd})) ? 1 : 0
bband band 0 v = (time > 22u && time < 32u) * (v(ahold) < {vdd}/2 ? (v(xdut.a) < 0.1*{vdd}) : (v(xdut.a) > 0.9*{vdd}))
bhigh high 0 v = (v(xdut.a) > 0.1*{vdd} || v(xdut.b) > 0.1*{vdd}) ? 1 : 0

.control
save vdd leg legs vbn bit margin loose band high i(vvdd)
tran 10n 40u

* Integrals never fail, so each time figure is the time spent outside its band.
meas tran bit_now find v(bit) at=21u
meas tran margin_now find v(margin) at=21u
meas tran unsettled integ v(loose) from=1u to=21u
meas tran inband integ v(band) from=22u to=32u
meas tran charged integ v(high) from=34u to=40u
meas tran isupply avg i(vvdd) from=1u to=21u
meas tran vdd_now find v(vdd) at=20u
meas tran vleg find v(leg) at=20u
meas tran vlegs find v(legs) at=20u
meas tran vbias find v(vbn) at=20u

let bit = bit_now
let settle_us = unsettled*1e6
let margin_mv = margin_now*1e3
let hold_na = inband*2e6
let discharge_us = charged*1e6
let supply_na = -isupply*1e9
let mp1_vsg_mv = (vdd_now-vleg)*1e3
let leg_vgs_mv = vbias*1e3
let leg_vds_mv = vlegs*1e3
let switch_vds_mv = (vleg-vlegs)*1e3
print bit settle_us margin_mv hold_na discharge_us supply_na
print mp1_vsg_mv leg_vgs_mv leg_vds_mv switch_vds_mv
.endc
.end
