* vilkey row bias mirror: drivers, row line and row current with eight cells of load

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* feed stand-in on its own supply: an 80 nA sink mirrored from 1.8 V, as the PMOS bias block makes it
vfeedsup feedsup 0 {vddh}
ifeed fpd 0 80n
xfd fpd fpd feedsup feedsup sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo feedout fpd feedsup feedsup sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfeed feedout feed 0
cfeed feed 0 30f

* row disabled, enabled at 4 us for 20 us, 10 ns edges
vrow row_drive 0 pwl(0 0 4u 0 4.01u {vddh} 24u {vddh} 24.01u 0)
rrow row_drive row_en 1k

xrow row_en feed vgn en enb vddh vssr 0 vilkey_rowbias

* loads: eight cells' gates on each line and 29 fF of wire
.subckt rowload vgn en enb vdd
xa0 mid vgn 0 mid sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 mid vgn 0 mid sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmid mid 0 0.2
xh0 hdr enb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0 0 enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 0 enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0 col enb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 col en 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
chdr hdr 0 5f
ccol col 0 5f
.ends
xl0 vgn en enb vdd rowload
xl1 vgn en enb vdd rowload
xl2 vgn en enb vdd rowload
xl3 vgn en enb vdd rowload
xl4 vgn en enb vdd rowload
xl5 vgn en enb vdd rowload
xl6 vgn en enb vdd rowload
xl7 vgn en enb vdd rowload
cvgn vgn 0 29f
cen en 0 29f
cenb enb 0 29f

.save v(row_en) v(en) v(enb) v(vgn) v(feed) i(vvddh) i(vvssr) i(vfeed)

.control
* Gear, as in the macro's benches
option method = gear
tran 10n 26u
let half = 0.5 * vecmax(v(row_en))

* control line timing
meas tran rise_at when v(row_en)=$&half rise=1
meas tran fall_at when v(row_en)=$&half fall=1
meas tran en_at when v(en)=$&half rise=1
meas tran enb_at when v(enb)=$&half fall=1
meas tran en_off_at when v(en)=$&half fall=1
let en_rise_ns = 1e9 * (en_at - rise_at)
let enb_fall_ns = 1e9 * (enb_at - rise_at)
let en_fall_ns = 1e9 * (en_off_at - fall_at)

* row line: settled value, and the last time it was more than 2% away from it after enable
meas tran vgn_final avg v(vgn) from=20u to=23.9u
let window = (time gt rise_at) and (time lt 23.9u)
let away = abs(v(vgn) - vgn_final) gt 0.02 * vgn_final
let vgn_settle_us = 1e6 * (vecmax(time * window * away) - rise_at)
meas tran vgn_peak max v(vgn) from=4u to=23.9u
let vgn_overshoot_pct = 100 * (vgn_peak / vgn_final - 1)

* disabled row: its line and the time to empty it
meas tran vgn_off max v(vgn) from=2u to=3.9u
let empty = (time gt fall_at) and (v(vgn) gt 0.01)
let vgn_empty_ns = 1e9 * (vecmax(time * empty) - fall_at)

* VDDH and VSSR current, disabled and settled enabled
meas tran vddh_off avg i(vvddh) from=2u to=3.9u
meas tran vddh_on avg i(vvddh) from=20u to=23.9u
meas tran vssr_off avg i(vvssr) from=2u to=3.9u
meas tran vssr_on avg i(vvssr) from=20u to=23.9u
meas tran feed_v avg v(feed) from=20u to=23.9u
meas tran feed_on avg i(vfeed) from=20u to=23.9u
let vddh_disabled_pa = -1e12 * vddh_off
let vddh_enabled_pa = -1e12 * vddh_on
let vssr_disabled_pa = 1e12 * vssr_off
let row_na = 1e9 * vssr_on
let row_error_pct = 100 * (vssr_on / feed_on - 1)
let vgn_v = vgn_final
let vgn_disabled_mv = 1e3 * vgn_off
let switch_mv = 1e3 * (feed_v - vgn_final)

echo "en_rise_ns = $&en_rise_ns"
echo "enb_fall_ns = $&enb_fall_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "vgn_v = $&vgn_v"
echo "vgn_settle_us = $&vgn_settle_us"
echo "vgn_overshoot_pct = $&vgn_overshoot_pct"
echo "vgn_disabled_mv = $&vgn_disabled_mv"
echo "vgn_empty_ns = $&vgn_empty_ns"
echo "switch_mv = $&switch_mv"
echo "vddh_disabled_pa = $&vddh_disabled_pa"
echo "vddh_enabled_pa = $&vddh_enabled_pa"
echo "vssr_disabled_pa = $&vssr_disabled_pa"
echo "row_na = $&row_na"
echo "row_error_pct = $&row_error_pct"
.endc
.end
