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

* print saturation margins of the mirrors and cascodes that are simulated from their schematic
echo "saturation margin V_DS - V_DSsat at the end of the run (V):"
let margin = @m.xdut.xbank.xnr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xnr.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xnr $&margin"
let margin = @m.xdut.xbank.xnrc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xnrc.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xnrc $&margin"
let margin = @m.xdut.xbank.xns0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xns0.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xns0 $&margin"
let margin = @m.xdut.xbank.xnsc0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xnsc0.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xnsc0 $&margin"
let margin = @m.xdut.xbank.xns3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xns3.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xns3 $&margin"
let margin = @m.xdut.xbank.xnsc3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbank.xnsc3.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xbank.xnsc3 $&margin"
let margin = @m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xpr $&margin"
let margin = @m.xdut.xbank.xprc.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xprc.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xprc $&margin"
let margin = @m.xdut.xbank.xps0a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xps0a.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xps0a $&margin"
let margin = @m.xdut.xbank.xpsc0a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xpsc0a.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xpsc0a $&margin"
let margin = @m.xdut.xbank.xps1a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xps1a.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xps1a $&margin"
let margin = @m.xdut.xbank.xpsc1a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xpsc1a.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xpsc1a $&margin"

* print V_DS of the drawn blocks' devices, by node, since their extraction renames devices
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
let level = v(xdut.xstart.pc)[length(time) - 1] - v(xdut.xstart.sn)[length(time) - 1]
echo "  xstart.xpcc $&level"
let level = v(xdut.xcb.ncp)[length(time) - 1]
echo "  xcb.xncp $&level"
let level = v(xdut.vcp)[length(time) - 1] - v(xdut.xcb.ncp)[length(time) - 1]
echo "  xcb.xncpc $&level"
let level = v(vdd)[length(time) - 1] - v(xdut.xcb.pcn)[length(time) - 1]
echo "  xcb.xpcn $&level"
let level = v(xdut.xcb.pcn)[length(time) - 1] - v(xdut.vcn)[length(time) - 1]
echo "  xcb.xpcnc $&level"
.endc
.end
