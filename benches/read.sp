* vilkey read: rows 0 to 7 in turn at trim code 8

.param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include $ROOT/benches/stimulus.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
option klu
* Gear, since the trapezoidal rule rings on the rail currents
option method = gear
tran $&read_step $&read_stop
wrdata read.txt all
rusage all
.endc
.end
