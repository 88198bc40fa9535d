* vilkey read at maximum steps of 200 ns and 50 ns: the word must not follow the solver

.param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include $ROOT/benches/stimulus.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
option klu
tran 200n $&read_stop
wrdata coarse.txt all
destroy all
tran 50n $&read_stop 0 50n
wrdata fine.txt all
.endc
.end
