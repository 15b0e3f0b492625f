SAVIR output noise bench
* Each output current is turned into a voltage by a current-controlled voltage source that
* reads the ammeter in series with its reference load (vm0 for ISNK0, vm4 for ISRC0). The
* ammeters are 0 V sources and the controlled sources drive only an open node, so both outputs
* see exactly the load of the function bench, and v(nsnk0) in V/rtHz is the current in A/rtHz.
.include include/dut.sp
.include include/sink_loads.sp

* Sparse 1.3 is named because ngspice refuses .noise under KLU.
.option sparse

* supply through its source resistance
* The AC value only gives .noise an input source; no input-referred figure is used.
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

* output currents as voltages, 1 V per A
hsnk0 nsnk0 0 vm0 1
hsrc0 nsrc0 0 vm4 1

.control
set wr_vecnames
set wr_singlescale

* write the operating point
op
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
wrdata noise_op.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* noise density of each output
noise v(nsnk0) vsup dec 20 10 100meg
setplot noise1
let isnk0 = onoise_spectrum
wrdata noise_isnk0.dat isnk0
noise v(nsrc0) vsup dec 20 10 100meg
setplot noise3
let isrc0 = onoise_spectrum
wrdata noise_isrc0.dat isrc0
.endc
.end
