SAVIR quiescent current bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance, sink loads on their own supply
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vload 0 {vdd}

* PD released with a 1 ns edge at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k

.control
tran 50n 120u
let isupply = -i(vsup)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
set wr_vecnames
set wr_singlescale
wrdata iq.dat isupply isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
