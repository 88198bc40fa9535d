* vilkey supply currents with no row enabled, IREF at 20 nA and at 0 A

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* bench current: on at power-up, off after the idle window
iref 0 iref pwl(0 0 10n 20n 300u 20n 300.01u 0)
rref iref 0 1g
cref iref 0 1p

* trim code 8
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {vddh}
rtrim3 trim3_drive trim3 1k

* every row disabled
ven0 row_en0_drive 0 0
ren0 row_en0_drive row_en0 1k
ven1 row_en1_drive 0 0
ren1 row_en1_drive row_en1 1k
ven2 row_en2_drive 0 0
ren2 row_en2_drive row_en2 1k
ven3 row_en3_drive 0 0
ren3 row_en3_drive row_en3 1k
ven4 row_en4_drive 0 0
ren4 row_en4_drive row_en4 1k
ven5 row_en5_drive 0 0
ren5 row_en5_drive row_en5 1k
ven6 row_en6_drive 0 0
ren6 row_en6_drive row_en6 1k
ven7 row_en7_drive 0 0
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

.save i(vvdd) i(vvddh)

.include $ROOT/spice/vilkey.spice
.include $ROOT/spice/vilkey_array.spice

.control
option numdgt = 7
option klu
* Gear, since the trapezoidal rule rings on the rail currents
option method = gear
* Once VBN has decayed, the idle trim branches float within a millivolt of 0 V and hold the step
* down. A 10 uV voltage tolerance gave the same figures at tt for 29 s of CPU against 117 s.
option vntol = 10u
* The operating point has IREF at 0 A, so the bias starts up as after power-up.
tran 50u 30m 0 50u

* A run that stops short must print no figure, since meas clips its window to the data.
let end = time[length(time) - 1]
if end < 29.999e-3
  echo "currents: the transient stopped at $&end s, before its last window"
else
  * idle after the power-up wait
  meas tran vdd_idle avg i(vvdd) from=200u to=300u
  meas tran vddh_idle avg i(vvddh) from=200u to=300u

  * IREF off: VBN takes about 15 ms to empty at ss_cold, and VBP then floats on leakage, so the
  * window starts 20 ms after the step and its two halves are compared.
  meas tran vdd_off avg i(vvdd) from=20m to=30m
  meas tran vddh_off avg i(vvddh) from=20m to=30m
  meas tran vdd_off_early avg i(vvdd) from=20m to=25m
  meas tran vdd_off_late avg i(vvdd) from=25m to=30m

  let vdd_idle_na = -1e9 * vdd_idle
  let vddh_idle_na = -1e9 * vddh_idle
  let vdd_iref_off_na = -1e9 * vdd_off
  let vddh_iref_off_na = -1e9 * vddh_off
  let vdd_iref_off_creep_pct = 100 * abs(vdd_off_late - vdd_off_early) / abs(vdd_off)
  echo "vdd_idle_na = $&vdd_idle_na"
  echo "vddh_idle_na = $&vddh_idle_na"
  echo "vdd_iref_off_na = $&vdd_iref_off_na"
  echo "vddh_iref_off_na = $&vddh_iref_off_na"
  echo "vdd_iref_off_creep_pct = $&vdd_iref_off_creep_pct"
end
rusage all
.endc
.end
