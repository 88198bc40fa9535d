* vilkey row bias mirror: leg currents, control line timing and VDDH current

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* 20 nA bench current, trim code 8
iref 0 iref 20n
rref iref 0 1g
cref iref 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3_drive 0 {vddh}
rtrim3 trim3_drive trim3 1k

* row disabled, enabled at 4 us for 12 us, 10 ns edges
vrow row_drive 0 pwl(0 0 4u 0 4.01u {vddh} 16u {vddh} 16.01u 0)
rrow row_drive row_en 1k

xref iref trim0 trim1 trim2 trim3 vbn 0 vilkey_reference
xrow row_en vbn leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 en enb equalize vddh vssr 0 vilkey_rowbias

* cell Mp1 stand-ins, each behind an ammeter
* 114 squares keep the leg above 0.1 V of Vds at ss_cold
xmp0 mp0 mp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1 mp1 mp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 mp2 mp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3 mp3 mp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp4 mp4 mp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp5 mp5 mp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp6 mp6 mp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp7 mp7 mp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vleg0 mp0 leg0 0
vleg1 mp1 leg1 0
vleg2 mp2 leg2 0
vleg3 mp3 leg3 0
vleg4 mp4 leg4 0
vleg5 mp5 leg5 0
vleg6 mp6 leg6 0
vleg7 mp7 leg7 0

* control line loads: eight cells' gates and 20 fF of wire each
.subckt gates line
xg0 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg4 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg5 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg6 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg7 0 line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire line 0 20f
.ends
xload_en en gates
xload_enb enb gates
xload_equalize equalize gates

.save v(row_en) v(en) v(enb) v(equalize) v(vbn) i(vvddh) i(vvssr)
.save i(vleg0) i(vleg1) i(vleg2) i(vleg3) i(vleg4) i(vleg5) i(vleg6) i(vleg7)
.save v(leg0) v(leg1) v(leg2) v(leg3) v(leg4) v(leg5) v(leg6) v(leg7)
.save v(xrow.tail0) v(xrow.tail1) v(xrow.tail2) v(xrow.tail3) v(xrow.tail4) v(xrow.tail5) v(xrow.tail6) v(xrow.tail7)

.control
tran 10n 18u
let half = 0.5 * vecmax(v(row_en))

* control line timing
meas tran rise_at when v(row_en)=$&half rise=1
meas tran fall_at when v(row_en)=$&half fall=1
meas tran en_at when v(en)=$&half rise=1
meas tran enb_at when v(enb)=$&half fall=1
meas tran release_at when v(equalize)=$&half fall=1
meas tran en_off_at when v(en)=$&half fall=1
meas tran return_at when v(equalize)=$&half rise=1 from=16u
let en_rise_ns = 1e9 * (en_at - rise_at)
let enb_fall_ns = 1e9 * (enb_at - rise_at)
let eq_release_us = 1e6 * (release_at - rise_at)
let en_fall_ns = 1e9 * (en_off_at - fall_at)
let eq_return_ns = 1e9 * (return_at - fall_at)

* VDDH and VSSR current, disabled and settled enabled
meas tran vddh_off avg i(vvddh) from=2u to=3.9u
meas tran vddh_on avg i(vvddh) from=12u to=15.9u
meas tran vssr_off avg i(vvssr) from=2u to=3.9u
meas tran vssr_on avg i(vvssr) from=12u to=15.9u
let vddh_disabled_pa = -1e12 * vddh_off
let vddh_enabled_pa = -1e12 * vddh_on
let vssr_disabled_pa = 1e12 * vssr_off
let row_na = 1e9 * vssr_on

* VBN step at the enable edge
meas tran vbn_before avg v(vbn) from=3u to=3.9u
meas tran vbn_peak max v(vbn) from=4u to=8u
meas tran vbn_settled avg v(vbn) from=12u to=15.9u
let vbn_kick_mv = 1e3 * (vbn_peak - vbn_before)
let vbn_residue_mv = 1e3 * (vbn_settled - vbn_before)

* legs
meas tran leg0_a avg i(vleg0) from=12u to=15.9u
meas tran leg1_a avg i(vleg1) from=12u to=15.9u
meas tran leg2_a avg i(vleg2) from=12u to=15.9u
meas tran leg3_a avg i(vleg3) from=12u to=15.9u
meas tran leg4_a avg i(vleg4) from=12u to=15.9u
meas tran leg5_a avg i(vleg5) from=12u to=15.9u
meas tran leg6_a avg i(vleg6) from=12u to=15.9u
meas tran leg7_a avg i(vleg7) from=12u to=15.9u
meas tran tail0_v avg v(xrow.tail0) from=12u to=15.9u
meas tran tail7_v avg v(xrow.tail7) from=12u to=15.9u
meas tran leg0_v avg v(leg0) from=12u to=15.9u
let legs = 1e9 * vector(8)
let legs[0] = 1e9 * leg0_a
let legs[1] = 1e9 * leg1_a
let legs[2] = 1e9 * leg2_a
let legs[3] = 1e9 * leg3_a
let legs[4] = 1e9 * leg4_a
let legs[5] = 1e9 * leg5_a
let legs[6] = 1e9 * leg6_a
let legs[7] = 1e9 * leg7_a
let leg_min_na = vecmin(legs)
let leg_max_na = vecmax(legs)
let leg_mean_na = mean(legs)
let leg_spread_pct = 100 * (leg_max_na - leg_min_na) / leg_mean_na
let leg_vgs_v = vbn_settled
let leg_vds_v = tail0_v
let leg7_vds_v = tail7_v
let switch_vds_mv = 1e3 * (leg0_v - tail0_v)

echo "en_rise_ns = $&en_rise_ns"
echo "enb_fall_ns = $&enb_fall_ns"
echo "eq_release_us = $&eq_release_us"
echo "en_fall_ns = $&en_fall_ns"
echo "eq_return_ns = $&eq_return_ns"
echo "vddh_disabled_pa = $&vddh_disabled_pa"
echo "vddh_enabled_pa = $&vddh_enabled_pa"
echo "vssr_disabled_pa = $&vssr_disabled_pa"
echo "row_na = $&row_na"
echo "leg_min_na = $&leg_min_na"
echo "leg_max_na = $&leg_max_na"
echo "leg_spread_pct = $&leg_spread_pct"
echo "leg_vgs_v = $&leg_vgs_v"
echo "leg_vds_v = $&leg_vds_v"
echo "leg7_vds_v = $&leg7_vds_v"
echo "switch_vds_mv = $&switch_vds_mv"
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbn_residue_mv = $&vbn_residue_mv"
.endc
.end
