* vilkey read with the population's options and step, and again with the trapezoidal rule at 50 ns: the word must not follow the solver

.param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include $ROOT/benches/stimulus.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
option klu
option method = gear
tran $&read_step $&read_stop
wrdata coarse.txt all
rusage all
destroy all

* reference
option method = trap
tran $&reference_step $&read_stop 0 $&reference_step
wrdata fine.txt all
rusage all
.endc
.end
