SAVIR mismatch bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD released with a 1 ns edge at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k

.control
tran 50n 100u
let isnk0 = i(vm0)
set wr_vecnames
set wr_singlescale
wrdata mismatch.dat isnk0
.endc
.end
