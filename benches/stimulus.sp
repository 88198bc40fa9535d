* vilkey bench stimulus: supplies, IREF, TRIM, ROW_EN and the output loads
* Needs .param trim0 to trim3 (0 or 1) from the deck that includes it.

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* 20 nA bench current
iref 0 iref dc 20n pwl(0 20n 1 20n)
rref iref 0 1g
cref iref 0 1p

* static trim code
vtrim0 trim0_drive 0 dc {trim0 * vddh}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 dc {trim1 * vddh}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 dc {trim2 * vddh}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 dc {trim3 * vddh}
rtrim3 trim3_drive trim3 1k

* each row 2 us low then 20 us high, 10 ns edges
ven0 row_en0_drive 0 pwl(0 0 2u 0 2.01u {vddh} 22u {vddh} 22.01u 0)
ren0 row_en0_drive row_en0 1k
ven1 row_en1_drive 0 pwl(0 0 24u 0 24.01u {vddh} 44u {vddh} 44.01u 0)
ren1 row_en1_drive row_en1 1k
ven2 row_en2_drive 0 pwl(0 0 46u 0 46.01u {vddh} 66u {vddh} 66.01u 0)
ren2 row_en2_drive row_en2 1k
ven3 row_en3_drive 0 pwl(0 0 68u 0 68.01u {vddh} 88u {vddh} 88.01u 0)
ren3 row_en3_drive row_en3 1k
ven4 row_en4_drive 0 pwl(0 0 90u 0 90.01u {vddh} 110u {vddh} 110.01u 0)
ren4 row_en4_drive row_en4 1k
ven5 row_en5_drive 0 pwl(0 0 112u 0 112.01u {vddh} 132u {vddh} 132.01u 0)
ren5 row_en5_drive row_en5 1k
ven6 row_en6_drive 0 pwl(0 0 134u 0 134.01u {vddh} 154u {vddh} 154.01u 0)
ren6 row_en6_drive row_en6 1k
ven7 row_en7_drive 0 pwl(0 0 156u 0 156.01u {vddh} 176u {vddh} 176.01u 0)
ren7 row_en7_drive row_en7 1k

* macro with an inverter load on each output
xdut vdd vddh 0 vssr iref trim0 trim1 trim2 trim3
+ row_en0 row_en1 row_en2 row_en3 row_en4 row_en5 row_en6 row_en7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vilkey
xload0 dout0 0 0 vddh vddh load0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vddh vddh load1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vddh vddh load2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vddh vddh load3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vddh vddh load4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vddh vddh load5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vddh vddh load6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vddh vddh load7 sky130_fd_sc_hd__inv_1

* saved nodes
.save v(vdd) v(vddh) i(vvdd) i(vvssr) v(row_en0) v(row_en1) v(row_en2) v(row_en3) v(row_en4) v(row_en5)
.save v(row_en6) v(row_en7) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.xarray.xt0_0.xc0_0.a) v(xdut.xarray.xt0_0.xc0_0.b) v(xdut.xarray.xt0_0.xc0_1.a) v(xdut.xarray.xt0_0.xc0_1.b) v(xdut.xarray.xt0_0.xc0_2.a) v(xdut.xarray.xt0_0.xc0_2.b) v(xdut.xarray.xt0_0.xc0_3.a) v(xdut.xarray.xt0_0.xc0_3.b)
.save v(xdut.xarray.xt0_1.xc0_0.a) v(xdut.xarray.xt0_1.xc0_0.b) v(xdut.xarray.xt0_1.xc0_1.a) v(xdut.xarray.xt0_1.xc0_1.b) v(xdut.xarray.xt0_1.xc0_2.a) v(xdut.xarray.xt0_1.xc0_2.b) v(xdut.xarray.xt0_1.xc0_3.a) v(xdut.xarray.xt0_1.xc0_3.b)
.save v(xdut.xarray.xt0_0.xc1_0.a) v(xdut.xarray.xt0_0.xc1_0.b) v(xdut.xarray.xt0_0.xc1_1.a) v(xdut.xarray.xt0_0.xc1_1.b) v(xdut.xarray.xt0_0.xc1_2.a) v(xdut.xarray.xt0_0.xc1_2.b) v(xdut.xarray.xt0_0.xc1_3.a) v(xdut.xarray.xt0_0.xc1_3.b)
.save v(xdut.xarray.xt0_1.xc1_0.a) v(xdut.xarray.xt0_1.xc1_0.b) v(xdut.xarray.xt0_1.xc1_1.a) v(xdut.xarray.xt0_1.xc1_1.b) v(xdut.xarray.xt0_1.xc1_2.a) v(xdut.xarray.xt0_1.xc1_2.b) v(xdut.xarray.xt0_1.xc1_3.a) v(xdut.xarray.xt0_1.xc1_3.b)
.save v(xdut.xarray.xt0_0.xc2_0.a) v(xdut.xarray.xt0_0.xc2_0.b) v(xdut.xarray.xt0_0.xc2_1.a) v(xdut.xarray.xt0_0.xc2_1.b) v(xdut.xarray.xt0_0.xc2_2.a) v(xdut.xarray.xt0_0.xc2_2.b) v(xdut.xarray.xt0_0.xc2_3.a) v(xdut.xarray.xt0_0.xc2_3.b)
.save v(xdut.xarray.xt0_1.xc2_0.a) v(xdut.xarray.xt0_1.xc2_0.b) v(xdut.xarray.xt0_1.xc2_1.a) v(xdut.xarray.xt0_1.xc2_1.b) v(xdut.xarray.xt0_1.xc2_2.a) v(xdut.xarray.xt0_1.xc2_2.b) v(xdut.xarray.xt0_1.xc2_3.a) v(xdut.xarray.xt0_1.xc2_3.b)
.save v(xdut.xarray.xt0_0.xc3_0.a) v(xdut.xarray.xt0_0.xc3_0.b) v(xdut.xarray.xt0_0.xc3_1.a) v(xdut.xarray.xt0_0.xc3_1.b) v(xdut.xarray.xt0_0.xc3_2.a) v(xdut.xarray.xt0_0.xc3_2.b) v(xdut.xarray.xt0_0.xc3_3.a) v(xdut.xarray.xt0_0.xc3_3.b)
.save v(xdut.xarray.xt0_1.xc3_0.a) v(xdut.xarray.xt0_1.xc3_0.b) v(xdut.xarray.xt0_1.xc3_1.a) v(xdut.xarray.xt0_1.xc3_1.b) v(xdut.xarray.xt0_1.xc3_2.a) v(xdut.xarray.xt0_1.xc3_2.b) v(xdut.xarray.xt0_1.xc3_3.a) v(xdut.xarray.xt0_1.xc3_3.b)
.save v(xdut.xarray.xt1_0.xc0_0.a) v(xdut.xarray.xt1_0.xc0_0.b) v(xdut.xarray.xt1_0.xc0_1.a) v(xdut.xarray.xt1_0.xc0_1.b) v(xdut.xarray.xt1_0.xc0_2.a) v(xdut.xarray.xt1_0.xc0_2.b) v(xdut.xarray.xt1_0.xc0_3.a) v(xdut.xarray.xt1_0.xc0_3.b)
.save v(xdut.xarray.xt1_1.xc0_0.a) v(xdut.xarray.xt1_1.xc0_0.b) v(xdut.xarray.xt1_1.xc0_1.a) v(xdut.xarray.xt1_1.xc0_1.b) v(xdut.xarray.xt1_1.xc0_2.a) v(xdut.xarray.xt1_1.xc0_2.b) v(xdut.xarray.xt1_1.xc0_3.a) v(xdut.xarray.xt1_1.xc0_3.b)
.save v(xdut.xarray.xt1_0.xc1_0.a) v(xdut.xarray.xt1_0.xc1_0.b) v(xdut.xarray.xt1_0.xc1_1.a) v(xdut.xarray.xt1_0.xc1_1.b) v(xdut.xarray.xt1_0.xc1_2.a) v(xdut.xarray.xt1_0.xc1_2.b) v(xdut.xarray.xt1_0.xc1_3.a) v(xdut.xarray.xt1_0.xc1_3.b)
.save v(xdut.xarray.xt1_1.xc1_0.a) v(xdut.xarray.xt1_1.xc1_0.b) v(xdut.xarray.xt1_1.xc1_1.a) v(xdut.xarray.xt1_1.xc1_1.b) v(xdut.xarray.xt1_1.xc1_2.a) v(xdut.xarray.xt1_1.xc1_2.b) v(xdut.xarray.xt1_1.xc1_3.a) v(xdut.xarray.xt1_1.xc1_3.b)
.save v(xdut.xarray.xt1_0.xc2_0.a) v(xdut.xarray.xt1_0.xc2_0.b) v(xdut.xarray.xt1_0.xc2_1.a) v(xdut.xarray.xt1_0.xc2_1.b) v(xdut.xarray.xt1_0.xc2_2.a) v(xdut.xarray.xt1_0.xc2_2.b) v(xdut.xarray.xt1_0.xc2_3.a) v(xdut.xarray.xt1_0.xc2_3.b)
.save v(xdut.xarray.xt1_1.xc2_0.a) v(xdut.xarray.xt1_1.xc2_0.b) v(xdut.xarray.xt1_1.xc2_1.a) v(xdut.xarray.xt1_1.xc2_1.b) v(xdut.xarray.xt1_1.xc2_2.a) v(xdut.xarray.xt1_1.xc2_2.b) v(xdut.xarray.xt1_1.xc2_3.a) v(xdut.xarray.xt1_1.xc2_3.b)
.save v(xdut.xarray.xt1_0.xc3_0.a) v(xdut.xarray.xt1_0.xc3_0.b) v(xdut.xarray.xt1_0.xc3_1.a) v(xdut.xarray.xt1_0.xc3_1.b) v(xdut.xarray.xt1_0.xc3_2.a) v(xdut.xarray.xt1_0.xc3_2.b) v(xdut.xarray.xt1_0.xc3_3.a) v(xdut.xarray.xt1_0.xc3_3.b)
.save v(xdut.xarray.xt1_1.xc3_0.a) v(xdut.xarray.xt1_1.xc3_0.b) v(xdut.xarray.xt1_1.xc3_1.a) v(xdut.xarray.xt1_1.xc3_1.b) v(xdut.xarray.xt1_1.xc3_2.a) v(xdut.xarray.xt1_1.xc3_2.b) v(xdut.xarray.xt1_1.xc3_3.a) v(xdut.xarray.xt1_1.xc3_3.b)

.include $ROOT/benches/step_guard.sp
.include $ROOT/spice/vilkey.spice
.include $ROOT/spice/vilkey_array.spice
.include $ROOT/spice/vilkey_tile.spice
