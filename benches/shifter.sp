vilkey_shifter block bench

* supplies, with the column drivers and the load on their own sources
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

* column: the enabled cell, seven idle cells and 21 fF of wire
* The enabled driver's gate steps through 1 kOhm: IN rises at 5 us and falls at 25 us.
vstep step 0 pulse({vdd} 0 5u 10n 10n 20u 40u)
rstep step data 1k
vidle idle 0 {vdd}
xcell0 in data vddh 0 vcol 0 column_driver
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

* edge probes
* Each copy is held at its starting rail until just before its window and jumps to the far rail
* just before the window ends, so every measure finds a crossing. A crossing at either jump
* marks a missing edge, and its figure is made to fail below.
bdata_f pdata_f 0 v = time < 4.5u ? {vdd} : (time > 24.9u ? 0 : v(data))
bdata_r pdata_r 0 v = time < 24.5u ? 0 : (time > 44.9u ? {vdd} : v(data))
bin_r pin_r 0 v = time < 4.5u ? 0 : (time > 24.9u ? {vdd} : v(in))
bin_f pin_f 0 v = time < 24.5u ? {vdd} : (time > 44.9u ? 0 : v(in))
bout_r pout_r 0 v = time < 4.5u ? 0 : (time > 24.9u ? {vddh} : v(out))
bout_f pout_f 0 v = time < 24.5u ? {vddh} : (time > 44.9u ? 0 : v(out))

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

* The shifter's regenerative nodes ring under the trapezoidal rule at ff_hot.
.options method=gear

.control
save v(in) v(out) v(data) v(pdata_f) v(pdata_r) v(pin_r) v(pin_f) v(pout_r) v(pout_f) i(vvddh) i(vvdd)
* 2 ns steps resolve the edges at ff_hot, where the delays are tens of nanoseconds
tran 2n 45u 0 2n

let half_vdd = vdd_level/2
let half_vddh = vddh_level/2
let in_low = 0.1*vdd_level
let in_high = 0.9*vdd_level

* rising edge, window 5 to 25 us
meas tran data_fall when v(pdata_f)=$&half_vdd fall=1 td=4u
meas tran in_rise when v(pin_r)=$&half_vdd rise=1 td=4u
meas tran in_top when v(pin_r)=$&in_high rise=1 td=4u
meas tran out_rise when v(pout_r)=$&half_vddh rise=1 td=4u

* falling edge, window 25 to 45 us
meas tran data_rise when v(pdata_r)=$&half_vdd rise=1 td=24u
meas tran in_fall when v(pin_f)=$&half_vdd fall=1 td=24u
meas tran in_bottom when v(pin_f)=$&in_low fall=1 td=24u
meas tran out_fall when v(pout_f)=$&half_vddh fall=1 td=24u

* delays, IN at half of VDD to OUT at half of VDDH, and the column alone to 10% of its rail
let miss_rise = (in_rise lt 4.9e-6) + (in_rise gt 24.8e-6) + (out_rise lt 4.9e-6) + (out_rise gt 24.8e-6)
let miss_fall = (in_fall lt 24.9e-6) + (in_fall gt 44.8e-6) + (out_fall lt 24.9e-6) + (out_fall gt 44.8e-6)
let miss_top = (data_fall gt 24.8e-6) + (in_top lt 4.9e-6) + (in_top gt 24.8e-6)
let miss_bottom = (data_rise gt 44.8e-6) + (in_bottom lt 24.9e-6) + (in_bottom gt 44.8e-6)
let delay_rise = (out_rise - in_rise)*1e6 + 1000*miss_rise
let delay_fall = (out_fall - in_fall)*1e6 + 1000*miss_fall
let column_rise = (in_top - data_fall)*1e6 + 1000*miss_top
let column_fall = (in_bottom - data_rise)*1e6 + 1000*miss_bottom
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"
echo "column_rise_us = $&column_rise"
echo "column_fall_us = $&column_fall"

* levels and static currents, 15 us after each edge
meas tran out_high find v(out) at=24u
meas tran out_low find v(out) at=44u
meas tran vddh_high avg i(vvddh) from=20u to=24u
meas tran vddh_low avg i(vvddh) from=40u to=44u
meas tran vdd_high avg i(vvdd) from=20u to=24u
meas tran vdd_low avg i(vvdd) from=40u to=44u
let vddh_high_na = -vddh_high*1e9
let vddh_low_na = -vddh_low*1e9
let vdd_high_na = -vdd_high*1e9
let vdd_low_na = -vdd_low*1e9
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "vddh_static_high_na = $&vddh_high_na"
echo "vddh_static_low_na = $&vddh_low_na"
echo "vdd_input_high_na = $&vdd_high_na"
echo "vdd_input_low_na = $&vdd_low_na"
.endc

.end
