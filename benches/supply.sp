SAVIR supply bench
* The supply is swept from 1.62 to 1.98 V whatever the corner's own supply.
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 1.8
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

.control
dc vsup 1.62 1.98 0.01
let vdd = v(vsup)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
set wr_vecnames
set wr_singlescale
wrdata supply.dat vdd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
