SAVIR core loop stability bench
* The leaf cells are wired here so that the probe can sit between VGN and VGN2.
.include include/sink_loads.sp
.param vrun=1 irun=0

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

* leaf cells, wired as in savir_top but for the probe
xpd    vdd vss pd pdi pdb savir_pd
xcore  vdd vss pdi pdb vbp vcp vgn vgn2 savir_core
xstart vdd vss pdi pdb vbp vcp vgn savir_startup
xcb    vdd vss pdi pdb vbp vgn vcp vcn savir_cascode_bias
xbank  vdd vss pdi pdb vbp vcp vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 vgm savir_bank

* estimated wire loads of the routing, as in savir_top
cw1 vbp vss 35f
cw2 vcp vss 35f
cw3 vgn vss 15f
cw4 vcn vss 10f
cw5 isnk0 vss 15f
cw6 isnk1 vss 15f
cw7 isnk2 vss 15f
cw8 isnk3 vss 15f
cw9 isrc0 vss 15f
cw10 isrc1 vss 15f

* source loads
vm4 isrc0 l4 0
xl4a l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xl4b l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
vm5 isrc1 vgm 0

* Tian probe: series source from VGN to VGN2, shunt source into VGN
vprobe vgn vgn2 dc 0 ac {vrun}
iprobe 0 vgn dc 0 ac {irun}

.control
set wr_vecnames
set wr_singlescale

* write the output currents at the operating point
op
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isrc0 = i(vm4)
let isrc1 = i(vm5)
wrdata stability_op.dat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* voltage injection
ac dec 20 1 1e9
let v_re = real(v(vgn))
let v_im = imag(v(vgn))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata tian_voltage.dat v_re v_im i_re i_im

* current injection
alterparam vrun=0
alterparam irun=1
reset
ac dec 20 1 1e9
let v_re = real(v(vgn))
let v_im = imag(v(vgn))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata tian_current.dat v_re v_im i_re i_im
.endc
.end
