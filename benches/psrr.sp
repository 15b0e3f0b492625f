SAVIR supply rejection bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance, with the ripple source in series
vsup vsup 0 {vdd}
vripple vsup vripple dc 0 ac 1
rsup vripple vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

.control
set wr_vecnames
set wr_singlescale

* write the operating point
op
let vdd = v(vdd)
let isnk0 = i(vm0)
let isrc0 = i(vm4)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc1 = i(vm5)
wrdata psrr_op.dat vdd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ripple at the VDD pin and the two output currents
ac dec 20 10 100meg
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
let isnk0_re = real(i(vm0))
let isnk0_im = imag(i(vm0))
let isrc0_re = real(i(vm4))
let isrc0_im = imag(i(vm4))
wrdata psrr_ac.dat vdd_re vdd_im isnk0_re isnk0_im isrc0_re isrc0_im
.endc
.end
