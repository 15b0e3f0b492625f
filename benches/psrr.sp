SAVIR supply rejection bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance, with the ripple source in series
* The sink loads sit on their own quiet supply, so that a rippling load does not drive the sink pins.
vsup vsup 0 {vdd}
vripple vsup vripple dc 0 ac 1
rsup vripple vdd 10
vss vss 0 0
vld vload 0 {vdd}

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

* test currents into the output pins, off until the capacitance runs
iin0 0 isnk0 dc 0 ac 0
iin1 0 isnk1 dc 0 ac 0
iin2 0 isnk2 dc 0 ac 0
iin3 0 isnk3 dc 0 ac 0
iin4 0 isrc0 dc 0 ac 0
iin5 0 isrc1 dc 0 ac 0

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

* drive each output pin alone with a quiet supply
* The pin's own admittance is the test current less what flows into the load, read from the load's ammeter.
alter @vripple[acmag] = 0

alter @iin0[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 + i(vm0)) / v(isnk0))
let y_im = imag((1 + i(vm0)) / v(isnk0))
wrdata psrr_pin_isnk0.dat y_re y_im
alter @iin0[acmag] = 0

alter @iin1[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 + i(vm1)) / v(isnk1))
let y_im = imag((1 + i(vm1)) / v(isnk1))
wrdata psrr_pin_isnk1.dat y_re y_im
alter @iin1[acmag] = 0

alter @iin2[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 + i(vm2)) / v(isnk2))
let y_im = imag((1 + i(vm2)) / v(isnk2))
wrdata psrr_pin_isnk2.dat y_re y_im
alter @iin2[acmag] = 0

alter @iin3[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 + i(vm3)) / v(isnk3))
let y_im = imag((1 + i(vm3)) / v(isnk3))
wrdata psrr_pin_isnk3.dat y_re y_im
alter @iin3[acmag] = 0

alter @iin4[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 - i(vm4)) / v(isrc0))
let y_im = imag((1 - i(vm4)) / v(isrc0))
wrdata psrr_pin_isrc0.dat y_re y_im
alter @iin4[acmag] = 0

alter @iin5[acmag] = 1
ac lin 1 10meg 10meg
let y_re = real((1 - i(vm5)) / v(isrc1))
let y_im = imag((1 - i(vm5)) / v(isrc1))
wrdata psrr_pin_isrc1.dat y_re y_im
.endc
.end
