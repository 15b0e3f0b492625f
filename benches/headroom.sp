SAVIR headroom bench
* Device names are the schematic's, so this deck runs on the schematic only.
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

.control
op

* print saturation margins of every mirror and cascode
echo "saturation margin V_DS - V_DSsat at the operating point (V):"
let margin = @m.xdut.xcore.xm1.xf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1.xf1.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xcore.xm1.xf1 $&margin"
let margin = @m.xdut.xcore.xmc1.xf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc1.xf1.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xcore.xmc1.xf1 $&margin"
let margin = @m.xdut.xcore.xm2a.xf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2a.xf1.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xcore.xm2a.xf1 $&margin"
let margin = @m.xdut.xcore.xmc2a.xf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc2a.xf1.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xcore.xmc2a.xf1 $&margin"
let margin = @m.xdut.xcb.xncpc.xf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcb.xncpc.xf1.msky130_fd_pr__nfet_01v8[vdsat]
echo "  xcb.xncpc.xf1 $&margin"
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
let margin = @m.xdut.xcore.xm3.xf1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xm3.xf1.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcore.xm3.xf1 $&margin"
let margin = @m.xdut.xcore.xm4.xf1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xm4.xf1.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcore.xm4.xf1 $&margin"
let margin = @m.xdut.xcore.xmc3.xf1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xmc3.xf1.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcore.xmc3.xf1 $&margin"
let margin = @m.xdut.xcore.xmc4.xf1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xmc4.xf1.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcore.xmc4.xf1 $&margin"
let margin = @m.xdut.xcb.xpcna.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcb.xpcna.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcb.xpcna $&margin"
let margin = @m.xdut.xcb.xpcnc.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcb.xpcnc.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xcb.xpcnc $&margin"
let margin = @m.xdut.xbank.xpra.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xpra.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xbank.xpra $&margin"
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
let margin = @m.xdut.xstart.xpca.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xstart.xpca.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xstart.xpca $&margin"
let margin = @m.xdut.xstart.xpcca.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xstart.xpcca.msky130_fd_pr__pfet_01v8[vdsat]
echo "  xstart.xpcca $&margin"
let iout = i(vm0) * 1e6
echo "iout_ua = $&iout"
.endc
.end
