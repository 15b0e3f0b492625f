SAVIR sink compliance floor bench
* The sweep starts at 0 V so that it reaches the output level where each sink leaves its 2% band.
.include include/dut.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

* all four sinks held at vout through ammeters
vout vout 0 0.85
vm0 vout isnk0 0
vm1 vout isnk1 0
vm2 vout isnk2 0
vm3 vout isnk3 0

.control
dc vout 0 1.2 0.005
let vout = v(vout)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
set wr_vecnames
set wr_singlescale
wrdata sink_floor.dat vout isnk0 isnk1 isnk2 isnk3
.endc
.end
