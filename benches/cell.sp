Bit cell row: eight cells on one VGN line, read from discharged nodes, hold tests, disable

* supplies, the row's VDD through its own ammeter
vvdd vdd 0 {vdd}
vcells vdd vdd_cells 0
vvddh vddh 0 {vddh}

* row enabled from 4 us to 40 us, a 1.8 V edge through 1 kOhm
vrow row_source 0 pwl(0 0 4u 0 4.01u {vddh} 40u {vddh} 40.01u 0)
rrow row_source row_en 1k

* bias: 20 nA into the reference at trim code 8, the PMOS bias loop and the row bias mirror
iref 0 iref 20n
rref iref 0 1g
cref iref 0 1p
vtrim trim_source 0 {vddh}
rtrim trim_source trim3 1k
xreference iref 0 0 0 trim3 vbn 0 vilkey_reference
xpbias vbn feed vbp vdd vddh 0 vilkey_pbias
vssr vssr 0 0
xrowbias row_en feed vgn en enb vddh vssr 0 vilkey_rowbias

* the row
xcell0 vbp vgn en enb col0 vdd_cells 0 vilkey_cell
xcell1 vbp vgn en enb col1 vdd_cells 0 vilkey_cell
xcell2 vbp vgn en enb col2 vdd_cells 0 vilkey_cell
xcell3 vbp vgn en enb col3 vdd_cells 0 vilkey_cell
xcell4 vbp vgn en enb col4 vdd_cells 0 vilkey_cell
xcell5 vbp vgn en enb col5 vdd_cells 0 vilkey_cell
xcell6 vbp vgn en enb col6 vdd_cells 0 vilkey_cell
xcell7 vbp vgn en enb col7 vdd_cells 0 vilkey_cell

* Each column carries its wire, seven idle drivers, its clamp and sink and its level shifter. The idle
* drivers are m=7 copies of kit devices sharing one mismatch draw, which is fine for a load.
xwire0 col0 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch0 col0 0 idle_down0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down0 idle_down0 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header0 idle_up0 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep0 idle_up0 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up0 idle_mid0 vdd idle_up0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper0 col0 vdd idle_mid0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift0 col0 dout0 rst vdd vddh 0 vilkey_shifter
xload0 dout0 0 0 vddh vddh load0 sky130_fd_sc_hd__inv_1
xwire1 col1 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch1 col1 0 idle_down1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down1 idle_down1 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header1 idle_up1 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep1 idle_up1 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up1 idle_mid1 vdd idle_up1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper1 col1 vdd idle_mid1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift1 col1 dout1 rst vdd vddh 0 vilkey_shifter
xload1 dout1 0 0 vddh vddh load1 sky130_fd_sc_hd__inv_1
xwire2 col2 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch2 col2 0 idle_down2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down2 idle_down2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header2 idle_up2 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep2 idle_up2 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up2 idle_mid2 vdd idle_up2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper2 col2 vdd idle_mid2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift2 col2 dout2 rst vdd vddh 0 vilkey_shifter
xload2 dout2 0 0 vddh vddh load2 sky130_fd_sc_hd__inv_1
xwire3 col3 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch3 col3 0 idle_down3 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down3 idle_down3 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header3 idle_up3 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep3 idle_up3 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up3 idle_mid3 vdd idle_up3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper3 col3 vdd idle_mid3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift3 col3 dout3 rst vdd vddh 0 vilkey_shifter
xload3 dout3 0 0 vddh vddh load3 sky130_fd_sc_hd__inv_1
xwire4 col4 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch4 col4 0 idle_down4 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down4 idle_down4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header4 idle_up4 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep4 idle_up4 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up4 idle_mid4 vdd idle_up4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper4 col4 vdd idle_mid4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift4 col4 dout4 rst vdd vddh 0 vilkey_shifter
xload4 dout4 0 0 vddh vddh load4 sky130_fd_sc_hd__inv_1
xwire5 col5 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch5 col5 0 idle_down5 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down5 idle_down5 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header5 idle_up5 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep5 idle_up5 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up5 idle_mid5 vdd idle_up5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper5 col5 vdd idle_mid5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift5 col5 dout5 rst vdd vddh 0 vilkey_shifter
xload5 dout5 0 0 vddh vddh load5 sky130_fd_sc_hd__inv_1
xwire6 col6 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch6 col6 0 idle_down6 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down6 idle_down6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header6 idle_up6 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep6 idle_up6 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up6 idle_mid6 vdd idle_up6 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper6 col6 vdd idle_mid6 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift6 col6 dout6 rst vdd vddh 0 vilkey_shifter
xload6 dout6 0 0 vddh vddh load6 sky130_fd_sc_hd__inv_1
xwire7 col7 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xidle_switch7 col7 0 idle_down7 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_down7 idle_down7 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_header7 idle_up7 vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_keep7 idle_up7 vddh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_up7 idle_mid7 vdd idle_up7 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xidle_upper7 col7 vdd idle_mid7 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
xshift7 col7 dout7 rst vdd vddh 0 vilkey_shifter
xload7 dout7 0 0 vddh vddh load7 sky130_fd_sc_hd__inv_1
xhold row_en 0 0 0 0 0 0 0 col0 col1 col2 col3 col4 col5 col6 col7 vdd vddh rst 0 vilkey_colhold

* hold tests after the read
* The states are sampled at 24 us. From 24.2 us a current ramping at 4 nA/us pulls the high node of cell 0
* down and pushes the low node of cell 1 up, so every run holds both states against the ramp.
ehold0 hold0 0 xcell0.a 0 1
ehold1 hold1 0 xcell1.a 0 1
shold0 hold0 state0 sample 0 sample_switch
shold1 hold1 state1 sample 0 sample_switch
cstate0 state0 0 1p
cstate1 state1 0 1p
vsample sample 0 pwl(0 1 24u 1 24.01u 0)
.model sample_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
bramp ramp 0 v = time > 24.2u && time < 39.2u ? 4m*(time - 24.2u) : 0
bpull_a0 xcell0.a 0 i = v(ramp)*(v(state0) > {vdd}/2 ? 1 : 0)
bpull_b0 xcell0.b 0 i = v(ramp)*(v(state0) > {vdd}/2 ? 0 : 1)
bpush_a1 0 xcell1.a i = v(ramp)*(v(state1) > {vdd}/2 ? 0 : 1)
bpush_b1 0 xcell1.b i = v(ramp)*(v(state1) > {vdd}/2 ? 1 : 0)

* Under the trapezoidal rule the row's I(VDD) alternated by about 1.5 uA and the discharged nodes by 0.8 mV on
* every 200 ns step (ff_hot and ss_cold, extracted cell); gear does not ring.
.options method=gear
.csparam vdd_level={vdd}

.control
save i(vcells) i(vssr) vgn vbp xcell0.a xcell0.b col0 xcell1.a xcell1.b col1 xcell2.a xcell2.b col2 xcell3.a xcell3.b col3 xcell4.a xcell4.b col4 xcell5.a xcell5.b col5 xcell6.a xcell6.b col6 xcell7.a xcell7.b col7
* a .spiceinit may set cell_max_step to show that the solver's step does not pick the bits
if $?cell_max_step
  tran 10n 44u 0 $cell_max_step
else
  tran 10n 44u 0 200n
end

* supply, row current and bias lines, on the solver's own points
meas tran cells_read avg i(vcells) from=4u to=24u
meas tran cells_disabled avg i(vcells) from=1u to=4u
meas tran row_current avg i(vssr) from=23u to=24u
meas tran vgn_end find v(vgn) at=24u
meas tran vbp_end find v(vbp) at=24u

* Times come from flags on a 10 ns grid: the first point after the last one outside the band.
* A flag never fails the way a missed crossing does, and a cell that never settles reads 20 us.
linearize v(xcell0.a) v(xcell0.b) v(col0) v(xcell1.a) v(xcell1.b) v(col1) v(xcell2.a) v(xcell2.b) v(col2) v(xcell3.a) v(xcell3.b) v(col3) v(xcell4.a) v(xcell4.b) v(col4) v(xcell5.a) v(xcell5.b) v(col5) v(xcell6.a) v(xcell6.b) v(col6) v(xcell7.a) v(xcell7.b) v(col7)
let step = time[1] - time[0]
let hi = 0.9*vdd_level
let lo = 0.1*vdd_level
let read = (time gt 4u) and (time lt 24u)

* settling, and each column against its own cell
let settled0 = ((v(xcell0.a) gt hi) and (v(xcell0.b) lt lo)) or ((v(xcell0.a) lt lo) and (v(xcell0.b) gt hi))
let column_ok0 = ((v(xcell0.a) gt hi) and (v(col0) gt hi)) or ((v(xcell0.a) lt lo) and (v(col0) lt lo))
let settle0 = vecmax(time*read*(1 - settled0)) + step - 4u
let column0 = vecmax(time*read*(1 - column_ok0)) + step - 4u
let settled1 = ((v(xcell1.a) gt hi) and (v(xcell1.b) lt lo)) or ((v(xcell1.a) lt lo) and (v(xcell1.b) gt hi))
let column_ok1 = ((v(xcell1.a) gt hi) and (v(col1) gt hi)) or ((v(xcell1.a) lt lo) and (v(col1) lt lo))
let settle1 = vecmax(time*read*(1 - settled1)) + step - 4u
let column1 = vecmax(time*read*(1 - column_ok1)) + step - 4u
let settled2 = ((v(xcell2.a) gt hi) and (v(xcell2.b) lt lo)) or ((v(xcell2.a) lt lo) and (v(xcell2.b) gt hi))
let column_ok2 = ((v(xcell2.a) gt hi) and (v(col2) gt hi)) or ((v(xcell2.a) lt lo) and (v(col2) lt lo))
let settle2 = vecmax(time*read*(1 - settled2)) + step - 4u
let column2 = vecmax(time*read*(1 - column_ok2)) + step - 4u
let settled3 = ((v(xcell3.a) gt hi) and (v(xcell3.b) lt lo)) or ((v(xcell3.a) lt lo) and (v(xcell3.b) gt hi))
let column_ok3 = ((v(xcell3.a) gt hi) and (v(col3) gt hi)) or ((v(xcell3.a) lt lo) and (v(col3) lt lo))
let settle3 = vecmax(time*read*(1 - settled3)) + step - 4u
let column3 = vecmax(time*read*(1 - column_ok3)) + step - 4u
let settled4 = ((v(xcell4.a) gt hi) and (v(xcell4.b) lt lo)) or ((v(xcell4.a) lt lo) and (v(xcell4.b) gt hi))
let column_ok4 = ((v(xcell4.a) gt hi) and (v(col4) gt hi)) or ((v(xcell4.a) lt lo) and (v(col4) lt lo))
let settle4 = vecmax(time*read*(1 - settled4)) + step - 4u
let column4 = vecmax(time*read*(1 - column_ok4)) + step - 4u
let settled5 = ((v(xcell5.a) gt hi) and (v(xcell5.b) lt lo)) or ((v(xcell5.a) lt lo) and (v(xcell5.b) gt hi))
let column_ok5 = ((v(xcell5.a) gt hi) and (v(col5) gt hi)) or ((v(xcell5.a) lt lo) and (v(col5) lt lo))
let settle5 = vecmax(time*read*(1 - settled5)) + step - 4u
let column5 = vecmax(time*read*(1 - column_ok5)) + step - 4u
let settled6 = ((v(xcell6.a) gt hi) and (v(xcell6.b) lt lo)) or ((v(xcell6.a) lt lo) and (v(xcell6.b) gt hi))
let column_ok6 = ((v(xcell6.a) gt hi) and (v(col6) gt hi)) or ((v(xcell6.a) lt lo) and (v(col6) lt lo))
let settle6 = vecmax(time*read*(1 - settled6)) + step - 4u
let column6 = vecmax(time*read*(1 - column_ok6)) + step - 4u
let settled7 = ((v(xcell7.a) gt hi) and (v(xcell7.b) lt lo)) or ((v(xcell7.a) lt lo) and (v(xcell7.b) gt hi))
let column_ok7 = ((v(xcell7.a) gt hi) and (v(col7) gt hi)) or ((v(xcell7.a) lt lo) and (v(col7) lt lo))
let settle7 = vecmax(time*read*(1 - settled7)) + step - 4u
let column7 = vecmax(time*read*(1 - column_ok7)) + step - 4u
let settle_us = settle0
let column_us = column0
let column_lag_us = column0 - settle0
if settle1 > settle_us
  let settle_us = settle1
end
if column1 > column_us
  let column_us = column1
end
if column1 - settle1 > column_lag_us
  let column_lag_us = column1 - settle1
end
if settle2 > settle_us
  let settle_us = settle2
end
if column2 > column_us
  let column_us = column2
end
if column2 - settle2 > column_lag_us
  let column_lag_us = column2 - settle2
end
if settle3 > settle_us
  let settle_us = settle3
end
if column3 > column_us
  let column_us = column3
end
if column3 - settle3 > column_lag_us
  let column_lag_us = column3 - settle3
end
if settle4 > settle_us
  let settle_us = settle4
end
if column4 > column_us
  let column_us = column4
end
if column4 - settle4 > column_lag_us
  let column_lag_us = column4 - settle4
end
if settle5 > settle_us
  let settle_us = settle5
end
if column5 > column_us
  let column_us = column5
end
if column5 - settle5 > column_lag_us
  let column_lag_us = column5 - settle5
end
if settle6 > settle_us
  let settle_us = settle6
end
if column6 > column_us
  let column_us = column6
end
if column6 - settle6 > column_lag_us
  let column_lag_us = column6 - settle6
end
if settle7 > settle_us
  let settle_us = settle7
end
if column7 > column_us
  let column_us = column7
end
if column7 - settle7 > column_lag_us
  let column_lag_us = column7 - settle7
end

* states and the worst distance from a rail at the end of the read
let ones = 0
let margin = 0
meas tran a0 find v(xcell0.a) at=24u
meas tran b0 find v(xcell0.b) at=24u
let bit0 = a0 gt vdd_level/2
let ones = ones + bit0
let off_a = vdd_level/2 - abs(a0 - vdd_level/2)
let off_b = vdd_level/2 - abs(b0 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a1 find v(xcell1.a) at=24u
meas tran b1 find v(xcell1.b) at=24u
let bit1 = a1 gt vdd_level/2
let ones = ones + bit1
let off_a = vdd_level/2 - abs(a1 - vdd_level/2)
let off_b = vdd_level/2 - abs(b1 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a2 find v(xcell2.a) at=24u
meas tran b2 find v(xcell2.b) at=24u
let bit2 = a2 gt vdd_level/2
let ones = ones + bit2
let off_a = vdd_level/2 - abs(a2 - vdd_level/2)
let off_b = vdd_level/2 - abs(b2 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a3 find v(xcell3.a) at=24u
meas tran b3 find v(xcell3.b) at=24u
let bit3 = a3 gt vdd_level/2
let ones = ones + bit3
let off_a = vdd_level/2 - abs(a3 - vdd_level/2)
let off_b = vdd_level/2 - abs(b3 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a4 find v(xcell4.a) at=24u
meas tran b4 find v(xcell4.b) at=24u
let bit4 = a4 gt vdd_level/2
let ones = ones + bit4
let off_a = vdd_level/2 - abs(a4 - vdd_level/2)
let off_b = vdd_level/2 - abs(b4 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a5 find v(xcell5.a) at=24u
meas tran b5 find v(xcell5.b) at=24u
let bit5 = a5 gt vdd_level/2
let ones = ones + bit5
let off_a = vdd_level/2 - abs(a5 - vdd_level/2)
let off_b = vdd_level/2 - abs(b5 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a6 find v(xcell6.a) at=24u
meas tran b6 find v(xcell6.b) at=24u
let bit6 = a6 gt vdd_level/2
let ones = ones + bit6
let off_a = vdd_level/2 - abs(a6 - vdd_level/2)
let off_b = vdd_level/2 - abs(b6 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end
meas tran a7 find v(xcell7.a) at=24u
meas tran b7 find v(xcell7.b) at=24u
let bit7 = a7 gt vdd_level/2
let ones = ones + bit7
let off_a = vdd_level/2 - abs(a7 - vdd_level/2)
let off_b = vdd_level/2 - abs(b7 - vdd_level/2)
if off_a > margin
  let margin = off_a
end
if off_b > margin
  let margin = off_b
end

* holding currents: the ramp at the first point where the node under test leaves its band
let ramp_on = (time gt 24.2u) and (time lt 39.2u)
let high_out = ramp_on*(bit0*(v(xcell0.a) lt hi) + (1 - bit0)*(v(xcell0.b) lt hi))
let low_out = ramp_on*(bit1*(v(xcell1.b) gt lo) + (1 - bit1)*(v(xcell1.a) gt lo))
let hold_high_na = 4e-3*(vecmin(time*high_out + 39.2u*(1 - high_out)) - 24.2u)*1e9
let hold_low_na = 4e-3*(vecmin(time*low_out + 39.2u*(1 - low_out)) - 24.2u)*1e9
let hold_na = hold_high_na
if hold_low_na < hold_na
  let hold_na = hold_low_na
end

* discharge after the disable edge at 40 us
let charged = (time gt 40u)*((v(xcell0.a) gt lo) or (v(xcell0.b) gt lo) or (v(xcell1.a) gt lo) or (v(xcell1.b) gt lo) or (v(xcell2.a) gt lo) or (v(xcell2.b) gt lo) or (v(xcell3.a) gt lo) or (v(xcell3.b) gt lo) or (v(xcell4.a) gt lo) or (v(xcell4.b) gt lo) or (v(xcell5.a) gt lo) or (v(xcell5.b) gt lo) or (v(xcell6.a) gt lo) or (v(xcell6.b) gt lo) or (v(xcell7.a) gt lo) or (v(xcell7.b) gt lo))
let discharge_us = (vecmax(time*charged) + step - 40u)*1e6

let settle_us = settle_us*1e6
let column_us = column_us*1e6
let column_lag_us = column_lag_us*1e6
let margin_mv = margin*1e3
let margin_pct = margin/vdd_level*100
let ones_pct = ones/8*100
let supply_na = tran1.cells_read*1e9
let supply_disabled_na = tran1.cells_disabled*1e9
let disabled_cell_pa = supply_disabled_na/8*1e3
let row_na = tran1.row_current*1e9
let vgn_v = tran1.vgn_end
let vbp_v = tran1.vbp_end
print ones ones_pct settle_us margin_mv margin_pct column_us column_lag_us
print hold_na hold_high_na hold_low_na discharge_us
print supply_na supply_disabled_na disabled_cell_pa row_na vgn_v vbp_v
print bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
.endc

.end
