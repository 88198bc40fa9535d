* vilkey_pbias block bench: loop stability, start-up, feed and the VBP line

* supplies, held on here and ramped by the start-up runs
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvddh vddh 0 dc {vddh} pwl(0 {vddh} 1 {vddh})
vhalf half 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})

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

xref iref trim0 trim1 trim2 trim3 vbn 0 vilkey_reference
xdut vbn feed vbp vdd vddh 0 vilkey_pbias

* one row: switch, a stand-in for the row diode (W 16, L 2) and its 0.5 pF line
vrow row_drive 0 dc 0 pwl(0 0 1 0)
rrow row_drive row_gate 1k
xswitch feed row_gate switch_out 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vswitch switch_out vgn 0
xdiode vgn vgn diode_source diode_source sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vdiode diode_source 0 0
xrowline vgn 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* VBP line of the array: one enabled row of 16 PMOS gates, seven disabled rows, 170 fF of wire
.subckt rowgates vbp source drain body
x0 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x1 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x2 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x3 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x4 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x5 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x6 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x7 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x8 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x9 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x10 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x11 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x12 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x13 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x14 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x15 drain vbp source body sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
vsource source_drive 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsource source_drive row_source 1k
xenabled vbp row_source half half rowgates
xdisabled0 vbp 0 0 0 rowgates
xdisabled1 vbp 0 0 0 rowgates
xdisabled2 vbp 0 0 0 rowgates
xdisabled3 vbp 0 0 0 rowgates
xdisabled4 vbp 0 0 0 rowgates
xdisabled5 vbp 0 0 0 rowgates
xdisabled6 vbp 0 0 0 rowgates
xwire vbp 0 sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1

* loop probe, an AC drive on VBP that is open at DC
vprobe probe 0 dc 0 ac 1
cprobe probe vbp 1k

* start-up hold: VBP tied to 0 V or to VDDH until the supplies are up
vforce force 0 dc 0
shold vbp force hold 0 holdswitch
vhold hold 0 dc 0 pwl(0 0 1 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

.control
option klu
* Gear, since the trapezoidal rule at this step took the feed's dump charge as 6.6 fC at tt, against
* 8.3 to 8.7 fC at a 2 ns step under either rule
option method = gear
let vdd_on = vdd_level
let vddh_on = vddh_level
let half_on = vdd_level / 2
let vbp_settled = 0
let settle_worst = 0
let start = 0

* loop gain, broken at the amplifier's output
* The metal joint RJ between the amplifier (AMPOUT) and the VBP line is given an AC value only, so the
* operating point stays closed. A run with the joint at 1 Ohm gives the amplifier's output current into a
* held line, and a run with it open gives the open-circuit return and the line's own admittance.
save v(vbp) v(xdut.ampout) i(vprobe)
alter @r.xdut.rj[ac] = 1
ac dec 20 1 100meg
let held_current = (v(vbp) - v(xdut.ampout)) / v(vbp)
alter @r.xdut.rj[ac] = 1e15
ac dec 20 1 100meg
let open_return = v(xdut.ampout) / v(vbp)
let line_admittance = -i(vprobe) / v(vbp)
let held = ac1.held_current
let loop = -open_return * held / (held + (1 - open_return) * line_admittance)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin = 180 + unity_phase
let dc_gain = loop_db[0]
let unity_khz = unity_hz / 1e3
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_khz = $&unity_khz"
echo "loop_gain_db = $&dc_gain"
alter @r.xdut.rj[ac] = 1
alter cprobe = 1e-18

* feed into a row and the enable kick on VBP, from the operating point with every row disabled
* The row is enabled at 2 us, and the enabled row's PMOS sources step to VDD at 30 us.
alter @vrow[pwl] = [ 0 0 2u 0 2.01u $&vddh_on 1 $&vddh_on ]
alter @vsource[pwl] = [ 0 0 30u 0 30.01u $&vdd_on 1 $&vdd_on ]
save v(vbp) v(xdut.m) v(vgn) v(xdut.vgr) i(vswitch) i(vdiode) i(vvdd) i(vvddh) v(xdut.sink) v(xdut.pgate) v(xdut.tail) v(feed)
tran 10n 60u 0 0.1u

* feed current and the charge that the idle FEED node dumps into the row line at enable
meas tran diode_a avg i(vdiode) from=25u to=29u
meas tran feed_idle find v(feed) at=1.9u
let feed_na = diode_a * 1e9
meas tran dump_c integ i(vswitch) from=2u to=2.2u
let dump_fc = 1e15 * (dump_c - diode_a * 0.2u)
let dump_step_mv = 1e3 * dump_fc * 1e-15 / 0.5p
echo "feed_na = $&feed_na"
echo "feed_dump_fc = $&dump_fc"
echo "feed_dump_step_mv = $&dump_step_mv"
echo "feed_idle_v = $&feed_idle"

* settled bias, supply currents and headroom
meas tran vbp_v avg v(vbp) from=25u to=29u
meas tran mid_v avg v(xdut.m) from=25u to=29u
meas tran vdd_a avg i(vvdd) from=25u to=29u
meas tran vddh_a avg i(vvddh) from=25u to=29u
meas tran sink_vds avg v(xdut.sink) from=25u to=29u
meas tran diode_node avg v(xdut.pgate) from=25u to=29u
meas tran tail_node avg v(xdut.tail) from=25u to=29u
meas tran feed_node avg v(feed) from=25u to=29u
meas tran row_gate_v avg v(vgn) from=25u to=29u
meas tran replica_gate_v avg v(xdut.vgr) from=25u to=29u
let mid_error_mv = 1e3 * (mid_v - half_on)
let vdd_na = -vdd_a * 1e9
let vddh_na = -vddh_a * 1e9
let cascode_vds = diode_node - sink_vds
let feed_vsd = vddh_on - feed_node
let tail_vsd = vddh_on - tail_node
let replica_gate_error_mv = 1e3 * (replica_gate_v - row_gate_v)
echo "vbp_v = $&vbp_v"
echo "mid_error_mv = $&mid_error_mv"
echo "vdd_na = $&vdd_na"
echo "vddh_na = $&vddh_na"
echo "sink_vds_v = $&sink_vds"
echo "cascode_vds_v = $&cascode_vds"
echo "feed_vsd_v = $&feed_vsd"
echo "tail_vsd_v = $&tail_vsd"
echo "vgn_v = $&row_gate_v"
echo "replica_gate_error_mv = $&replica_gate_error_mv"

* VBP moved by the row enable through the feed mirror
meas tran enable_high max v(vbp) from=2u to=29u
meas tran enable_low min v(vbp) from=2u to=29u
let enable_kick_mv = 1e3 * (enable_high - vbp_v)
if vbp_v - enable_low > enable_high - vbp_v
  let enable_kick_mv = 1e3 * (vbp_v - enable_low)
end
echo "vbp_enable_kick_mv = $&enable_kick_mv"

* kick on VBP from the enabled row's sources
meas tran kick_high max v(vbp) from=30u to=60u
meas tran kick_low min v(vbp) from=30u to=60u
let kick_up = kick_high - vbp_v
let kick_down = vbp_v - kick_low
let vbp_kick_mv = 1e3 * kick_up
if kick_down > kick_up
  let vbp_kick_mv = 1e3 * kick_down
end
meas tran kick_end avg v(vbp) from=58u to=60u
let kick_residue_mv = 1e3 * abs(kick_end - vbp_v)
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "vbp_kick_residue_mv = $&kick_residue_mv"
let const.vbp_settled = vbp_v

* start-up: supplies, IREF and TRIM switched on with 1 us edges, every row disabled, VBP held at 0 V or at
* VDDH until the supplies are up
alter @vvdd[pwl] = [ 0 0 1u $&vdd_on ]
alter @vvddh[pwl] = [ 0 0 1u $&vddh_on ]
alter @vhalf[pwl] = [ 0 0 1u $&half_on ]
alter @vtrim3[pwl] = [ 0 0 1u $&vddh_on ]
alter @iref[pwl] = [ 0 0 10n 20n ]
alter @vrow[pwl] = [ 0 0 1 0 ]
alter @vsource[pwl] = [ 0 0 1 0 ]
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
save v(vbp)
while start < 2
  if start = 0
    alter vforce dc = 0
  else
    alter vforce dc = $&vddh_on
  end
  tran 0.1u 300u 0 0.5u

  * The final value must be flat over the last 50 us and agree with the operating point, or the run counts
  * as unsettled and reports its full length.
  meas tran end_v avg v(vbp) from=290u to=300u
  meas tran tail_max max v(vbp) from=250u to=300u
  meas tran tail_min min v(vbp) from=250u to=300u
  let settle = 300u
  if (tail_max - tail_min < 0.5m) & (abs(end_v - vbp_settled) < 1m)
    let error = abs(v(vbp) - end_v)
    let k = length(error) - 1
    while k > 0
      if error[k] > 2m
        break
      end
      let k = k - 1
    end
    let settle = time[k + 1]
  end
  let settle_us = settle * 1e6
  if start = 0
    echo "settle_low_us = $&settle_us"
  else
    echo "settle_high_us = $&settle_us"
  end
  if settle_us > settle_worst
    let const.settle_worst = settle_us
  end
  let const.start = start + 1
end
let settle_us = settle_worst
echo "settle_us = $&settle_us"
.endc
.end
