SAVIR start-up sense bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held 20 us, then released with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rpd pdsrc pd 1k

.control
save v(pd) v(vdd) v(xdut.sn)
+ @m.xdut.xstart.xks.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xm1.xf1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1.xf2.msky130_fd_pr__nfet_01v8[id]
tran 10n 80u

* the sink current is the current of its PDB-switched top device, the core current M1's two fingers
let pd = v(pd)
let vdd = v(vdd)
let sense = v(xdut.sn)
let isink = @m.xdut.xstart.xks.msky130_fd_pr__nfet_01v8[id]
let icore = @m.xdut.xcore.xm1.xf1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1.xf2.msky130_fd_pr__nfet_01v8[id]
set wr_vecnames
set wr_singlescale
wrdata sense.dat pd vdd sense isink icore
.endc
.end
