SAVIR function bench
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD released with a 1 ns edge at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k

.control
tran 50n 120u

* print the bias and pin voltages at the end of the run
echo "node voltages at the end of the run (V):"
let level = v(xdut.vbp)[length(time) - 1]
echo "  xdut.vbp $&level"
let level = v(xdut.vcp)[length(time) - 1]
echo "  xdut.vcp $&level"
let level = v(xdut.vgn)[length(time) - 1]
echo "  xdut.vgn $&level"
let level = v(xdut.vcn)[length(time) - 1]
echo "  xdut.vcn $&level"
let level = v(isnk0)[length(time) - 1]
echo "  isnk0 $&level"
let sink0 = level
let sink3 = v(isnk3)[length(time) - 1]
let level = v(isrc0)[length(time) - 1]
echo "  isrc0 $&level"
let level = v(vgm)[length(time) - 1]
echo "  vgm $&level"

let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
set wr_vecnames
set wr_singlescale
wrdata function.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* print V_DS of the drawn cells' devices, by node, since their extraction renames devices
echo "drain-source voltage at the end of the run (V):"
let level = v(xdut.xcore.n1)[length(time) - 1]
echo "  xcore.xm1 $&level"
let level = v(xdut.vgn)[length(time) - 1] - v(xdut.xcore.n1)[length(time) - 1]
echo "  xcore.xmc1 $&level"
let level = v(xdut.xcore.n2)[length(time) - 1] - v(xdut.xcore.ns)[length(time) - 1]
echo "  xcore.xm2 $&level"
let level = v(xdut.vbp)[length(time) - 1] - v(xdut.xcore.n2)[length(time) - 1]
echo "  xcore.xmc2 $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xcore.p3)[length(time) - 1]
echo "  xcore.xm3 $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xcore.p4)[length(time) - 1]
echo "  xcore.xm4 $&level"
let level = v(xdut.xcore.p3)[length(time) - 1] - v(xdut.vgn)[length(time) - 1]
echo "  xcore.xmc3 $&level"
let level = v(xdut.xcore.p4)[length(time) - 1] - v(xdut.vbp)[length(time) - 1]
echo "  xcore.xmc4 $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xstart.pc)[length(time) - 1]
echo "  xstart.xpc $&level"
let level = v(xdut.xstart.pc)[length(time) - 1] - v(xdut.sn)[length(time) - 1]
echo "  xstart.xpcc $&level"
let level = v(xdut.xcb.ncp)[length(time) - 1]
echo "  xcb.xncp $&level"
let level = v(xdut.vcp)[length(time) - 1] - v(xdut.xcb.ncp)[length(time) - 1]
echo "  xcb.xncpc $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xcb.pcn)[length(time) - 1]
echo "  xcb.xpcn $&level"
let level = v(xdut.xcb.pcn)[length(time) - 1] - v(xdut.vcn)[length(time) - 1]
echo "  xcb.xpcnc $&level"
let level = v(xdut.xbank.nr1)[length(time) - 1]
echo "  xbank.xnr $&level"
let level = v(xdut.xbank.nr)[length(time) - 1] - v(xdut.xbank.nr1)[length(time) - 1]
echo "  xbank.xnrc $&level"
let level = v(xdut.xbank.s0)[length(time) - 1]
echo "  xbank.xns0 $&level"
let level = sink0 - v(xdut.xbank.s0)[length(time) - 1]
echo "  xbank.xnsc0 $&level"
let level = v(xdut.xbank.s3)[length(time) - 1]
echo "  xbank.xns3 $&level"
let level = sink3 - v(xdut.xbank.s3)[length(time) - 1]
echo "  xbank.xnsc3 $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xbank.pr)[length(time) - 1]
echo "  xbank.xpra $&level"
let level = v(xdut.xbank.pr)[length(time) - 1] - v(xdut.xbank.nr)[length(time) - 1]
echo "  xbank.xprc $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xbank.ps0)[length(time) - 1]
echo "  xbank.xps0a $&level"
let level = v(xdut.xbank.ps0)[length(time) - 1] - v(l4)[length(time) - 1]
echo "  xbank.xpsc0a $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xbank.ps1)[length(time) - 1]
echo "  xbank.xps1a $&level"
let level = v(xdut.xbank.ps1)[length(time) - 1] - v(vgm)[length(time) - 1]
echo "  xbank.xpsc1a $&level"
.endc
.end
