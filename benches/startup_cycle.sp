SAVIR start-up after a power cycle
.include include/dut.sp
.include include/sink_loads.sp

* The run starts settled at the corner's supply with PD low. Three times the supply is pulled
* to 0 V in 1 us, held there for 1 us, 100 us and 1 ms, and ramped again in 10 us. Each ramp is
* followed by 250 us of the supply held up, which the figures are read over. Nothing but the
* circuit itself resets any node between the cycles.
vsup vsup 0 pwl(0 {vdd} 20u {vdd} 21u 0 22u 0 32u {vdd}
+ 272u {vdd} 273u 0 373u 0 383u {vdd}
+ 633u {vdd} 634u 0 1634u 0 1644u {vdd} 1894u {vdd})
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

.control
tran 50n 1894u 0 200n
let supply = v(vsup)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
set wr_vecnames
set wr_singlescale
wrdata startup_cycle.dat supply isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
