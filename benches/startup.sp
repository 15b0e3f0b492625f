SAVIR start-up bench
.include include/dut.sp
.include include/sink_loads.sp

* 0 to vdd supply ramp of 10 us through its source resistance
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

.control
tran 50n 200u
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
set wr_vecnames
set wr_singlescale
wrdata startup.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
