* vilkey_shifter block bench: column drive, delay, levels and static current

* supplies, the load and the column driver on their own sources
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vdriver vdriver 0 {vdd}
vload vload 0 {vddh}

* column line: a small LVT inverter behind a 0.4 V step, 20 fF of MIM wire load
vstep step 0 pulse({vdd} 0 5u 10n 10n 20u 40u)
rstep step drive 1k
xdrivep in drive vdriver vdriver sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xdriven in drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=1 m=1
xwire in 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 mf=1 m=1

xdut in out vdd vddh 0 vilkey_shifter
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

.control
save v(in) v(out) v(xdut.vb) i(vvddh) i(vvdd)
tran 20n 45u

* delays, IN at half of VDD to OUT at half of VDDH
let half_vdd = vdd_level/2
let half_vddh = vddh_level/2
meas tran in_rise when v(in)=$&half_vdd rise=1
meas tran out_rise when v(out)=$&half_vddh rise=1
meas tran in_fall when v(in)=$&half_vdd fall=1
meas tran out_fall when v(out)=$&half_vddh fall=1
let delay_rise = (out_rise - in_rise)*1e6
let delay_fall = (out_fall - in_fall)*1e6
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"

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

* headroom of the bias diode and stack, IN high and settled
meas tran vb find v(xdut.vb) at=24u
let diode_vsg = vddh_level - vb
let stack_vgs = vdd_level
echo "bias_diode_vsg_v = $&diode_vsg"
echo "bias_stack_vgs_v = $&stack_vgs"
echo "bias_stack_vds_v = $&vb"
.endc

.end
