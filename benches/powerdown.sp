SAVIR power-down bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held 20 us and released with a 1 ns edge, then pulses of 1 ns, 10 ns, 100 ns and 1 us
* Each release is followed by 80 us of settling before the next pulse.
vpd pdsrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0
+ 100u 0 100.001u {vdd} 100.002u {vdd} 100.003u 0
+ 180u 0 180.001u {vdd} 180.011u {vdd} 180.012u 0
+ 260u 0 260.001u {vdd} 260.101u {vdd} 260.102u 0
+ 340u 0 340.001u {vdd} 341.001u {vdd} 341.002u 0)
rpd pdsrc pd 1k

.control
tran 20n 420u
let isupply = -i(vsup)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
let pd = v(pd)
set wr_vecnames
set wr_singlescale
wrdata powerdown.dat pd isupply isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
