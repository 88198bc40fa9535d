Tile bench: the 4 x 4 tile on the reference, the PMOS bias and its row bias mirrors, each row read from discharged nodes

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvssr vssr 0 0

* 20 nA bench current
iref 0 iref dc 20n pwl(0 20n 1 20n)
rref iref 0 1g
cref iref 0 1p

* trim code 8
vtrim0 trim0_drive 0 dc 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 dc 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 dc 0
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 dc {vddh} pwl(0 {vddh} 1 {vddh})
rtrim3 trim3_drive trim3 1k

* bias, wired as in the macro
xref iref trim0 trim1 trim2 trim3 vbn 0 vilkey_reference
xpbias vbn feed vbp vdd vddh 0 vilkey_pbias
cfeed feed 0 31.7f
cvbp vbp 0 57.6f

* each row 2 us low and then 20 us high, 1.8 V edges through 1 kOhm
ven0 row_source0 0 pwl(0 0 2u 0 2.01u {vddh} 22u {vddh} 22.01u 0)
ren0 row_source0 row_en0 1k
ven1 row_source1 0 pwl(0 0 24u 0 24.01u {vddh} 44u {vddh} 44.01u 0)
ren1 row_source1 row_en1 1k
ven2 row_source2 0 pwl(0 0 46u 0 46.01u {vddh} 66u {vddh} 66.01u 0)
ren2 row_source2 row_en2 1k
ven3 row_source3 0 pwl(0 0 68u 0 68.01u {vddh} 88u {vddh} 88.01u 0)
ren3 row_source3 row_en3 1k

* the row bias mirrors
xrow0 row_en0 feed vgn0 en0 enb0 vddh vssr 0 vilkey_rowbias
xrow1 row_en1 feed vgn1 en1 enb1 vddh vssr 0 vilkey_rowbias
xrow2 row_en2 feed vgn2 en2 enb2 vddh vssr 0 vilkey_rowbias
xrow3 row_en3 feed vgn3 en3 enb3 vddh vssr 0 vilkey_rowbias

* the tile
xtile vbp vgn0 vgn1 vgn2 vgn3 en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ col0 col1 col2 col3 vdd 0 vilkey_tile

* Each column carries the wire out of the tile and the level shifter's input, about 10 fF.
ccol0 col0 0 10f
ccol1 col1 0 10f
ccol2 col2 0 10f
ccol3 col3 0 10f

.csparam vdd_level={vdd}

* The trapezoidal rule rings on the feed current of the enabled row.
.options method=gear

.control
save v(xtile.xc0_0.a) v(xtile.xc0_0.b) v(xtile.xc0_1.a) v(xtile.xc0_1.b) v(xtile.xc0_2.a) v(xtile.xc0_2.b) v(xtile.xc0_3.a) v(xtile.xc0_3.b)
save v(xtile.xc1_0.a) v(xtile.xc1_0.b) v(xtile.xc1_1.a) v(xtile.xc1_1.b) v(xtile.xc1_2.a) v(xtile.xc1_2.b) v(xtile.xc1_3.a) v(xtile.xc1_3.b)
save v(xtile.xc2_0.a) v(xtile.xc2_0.b) v(xtile.xc2_1.a) v(xtile.xc2_1.b) v(xtile.xc2_2.a) v(xtile.xc2_2.b) v(xtile.xc2_3.a) v(xtile.xc2_3.b)
save v(xtile.xc3_0.a) v(xtile.xc3_0.b) v(xtile.xc3_1.a) v(xtile.xc3_1.b) v(xtile.xc3_2.a) v(xtile.xc3_2.b) v(xtile.xc3_3.a) v(xtile.xc3_3.b)
save v(vbp)
tran 200n 89u
meas tran vbp_v find v(vbp) at=1u

* A and B of each row 20 us after its enable edge
meas tran a0_0 find v(xtile.xc0_0.a) at=22u
meas tran b0_0 find v(xtile.xc0_0.b) at=22u
meas tran a0_1 find v(xtile.xc0_1.a) at=22u
meas tran b0_1 find v(xtile.xc0_1.b) at=22u
meas tran a0_2 find v(xtile.xc0_2.a) at=22u
meas tran b0_2 find v(xtile.xc0_2.b) at=22u
meas tran a0_3 find v(xtile.xc0_3.a) at=22u
meas tran b0_3 find v(xtile.xc0_3.b) at=22u
meas tran a1_0 find v(xtile.xc1_0.a) at=44u
meas tran b1_0 find v(xtile.xc1_0.b) at=44u
meas tran a1_1 find v(xtile.xc1_1.a) at=44u
meas tran b1_1 find v(xtile.xc1_1.b) at=44u
meas tran a1_2 find v(xtile.xc1_2.a) at=44u
meas tran b1_2 find v(xtile.xc1_2.b) at=44u
meas tran a1_3 find v(xtile.xc1_3.a) at=44u
meas tran b1_3 find v(xtile.xc1_3.b) at=44u
meas tran a2_0 find v(xtile.xc2_0.a) at=66u
meas tran b2_0 find v(xtile.xc2_0.b) at=66u
meas tran a2_1 find v(xtile.xc2_1.a) at=66u
meas tran b2_1 find v(xtile.xc2_1.b) at=66u
meas tran a2_2 find v(xtile.xc2_2.a) at=66u
meas tran b2_2 find v(xtile.xc2_2.b) at=66u
meas tran a2_3 find v(xtile.xc2_3.a) at=66u
meas tran b2_3 find v(xtile.xc2_3.b) at=66u
meas tran a3_0 find v(xtile.xc3_0.a) at=88u
meas tran b3_0 find v(xtile.xc3_0.b) at=88u
meas tran a3_1 find v(xtile.xc3_1.a) at=88u
meas tran b3_1 find v(xtile.xc3_1.b) at=88u
meas tran a3_2 find v(xtile.xc3_2.a) at=88u
meas tran b3_2 find v(xtile.xc3_2.b) at=88u
meas tran a3_3 find v(xtile.xc3_3.a) at=88u
meas tran b3_3 find v(xtile.xc3_3.b) at=88u

* settled: A and B at opposite rails, each within 10% of VDD
let hi = 0.9*vdd_level
let lo = 0.1*vdd_level
let settled = 0
let settled = settled + (((a0_0 gt hi) and (b0_0 lt lo)) or ((a0_0 lt lo) and (b0_0 gt hi)))
let settled = settled + (((a0_1 gt hi) and (b0_1 lt lo)) or ((a0_1 lt lo) and (b0_1 gt hi)))
let settled = settled + (((a0_2 gt hi) and (b0_2 lt lo)) or ((a0_2 lt lo) and (b0_2 gt hi)))
let settled = settled + (((a0_3 gt hi) and (b0_3 lt lo)) or ((a0_3 lt lo) and (b0_3 gt hi)))
let settled = settled + (((a1_0 gt hi) and (b1_0 lt lo)) or ((a1_0 lt lo) and (b1_0 gt hi)))
let settled = settled + (((a1_1 gt hi) and (b1_1 lt lo)) or ((a1_1 lt lo) and (b1_1 gt hi)))
let settled = settled + (((a1_2 gt hi) and (b1_2 lt lo)) or ((a1_2 lt lo) and (b1_2 gt hi)))
let settled = settled + (((a1_3 gt hi) and (b1_3 lt lo)) or ((a1_3 lt lo) and (b1_3 gt hi)))
let settled = settled + (((a2_0 gt hi) and (b2_0 lt lo)) or ((a2_0 lt lo) and (b2_0 gt hi)))
let settled = settled + (((a2_1 gt hi) and (b2_1 lt lo)) or ((a2_1 lt lo) and (b2_1 gt hi)))
let settled = settled + (((a2_2 gt hi) and (b2_2 lt lo)) or ((a2_2 lt lo) and (b2_2 gt hi)))
let settled = settled + (((a2_3 gt hi) and (b2_3 lt lo)) or ((a2_3 lt lo) and (b2_3 gt hi)))
let settled = settled + (((a3_0 gt hi) and (b3_0 lt lo)) or ((a3_0 lt lo) and (b3_0 gt hi)))
let settled = settled + (((a3_1 gt hi) and (b3_1 lt lo)) or ((a3_1 lt lo) and (b3_1 gt hi)))
let settled = settled + (((a3_2 gt hi) and (b3_2 lt lo)) or ((a3_2 lt lo) and (b3_2 gt hi)))
let settled = settled + (((a3_3 gt hi) and (b3_3 lt lo)) or ((a3_3 lt lo) and (b3_3 gt hi)))
let settled_pct = settled/16*100
print settled_pct
.endc

.end
