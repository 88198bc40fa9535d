* vilkey power-up: IREF switched on with VBN and VBP at rest, row 0 read after the specified wait

.param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include $ROOT/benches/stimulus.sp
.save v(xdut.vbn)

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
option klu
option method = gear
let high = @vvddh[dc]
let wait = powerup_wait
let wait_edge = wait + 10n
let wait_end = wait + 20u
let wait_end_edge = wait + 20.01u
let stop = wait + 22.5u

* IREF starts at 0 A, so the operating point holds VBN at 0 V and the bias loop without current
alter @iref[pwl] = [ 0 0 10n 20n 1 20n ]
alter @ven0[pwl] = [ 0 0 $&wait 0 $&wait_edge $&high $&wait_end $&high $&wait_end_edge 0 ]
alter @ven1[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1 0 ]
alter @ven3[pwl] = [ 0 0 1 0 ]
alter @ven4[pwl] = [ 0 0 1 0 ]
alter @ven5[pwl] = [ 0 0 1 0 ]
alter @ven6[pwl] = [ 0 0 1 0 ]
alter @ven7[pwl] = [ 0 0 1 0 ]
tran $&read_step $&stop
wrdata powerup.txt all

* the same row with the bias settled before the read
alter @iref[pwl] = [ 0 20n 1 20n ]
alter @ven0[pwl] = [ 0 0 2u 0 2.01u $&high 22u $&high 22.01u 0 ]
tran $&read_step 24.5u
wrdata settled.txt all
.endc
.end
