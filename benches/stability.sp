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

* wire loads of the routing, as in savir_top, with VGN's on the core side of the probe
cw1 vdd vss 85.2f
cw2 pdb pdi 69.8f
cw3 pdi vbp 47.0f
cw4 pd vss 46.3f
cw5 vbp vcn 44.6f
cw6 vcn vcp 42.2f
cw7 vcp vgn 41.9f
cw8 isnk0 isnk1 37.4f
cw9 isrc0 isrc1 36.0f
cw10 isnk1 isnk2 33.6f
cw11 isnk2 isnk3 31.9f
cw12 isnk3 isrc0 31.2f
cw13 vgn vss 28.1f
cw14 pdb vss 28.0f
cw15 isnk0 vss 26.1f
cw16 pdi vss 23.3f
cw17 vcp vss 21.1f
cw18 vcn vss 17.4f
cw19 pd pdb 17.4f
cw20 isrc1 vgm 17.0f
cw21 pdb vgm 15.3f
cw22 vbp vss 12.1f
cw23 vbp vcp 11.9f
cw24 isrc1 vss 8.3f
cw25 isnk1 vss 7.8f
cw26 isrc0 vss 7.5f
cw27 isnk2 vss 6.5f
cw28 vgm vss 6.4f
cw29 vbp vdd 6.2f
cw30 isnk3 vss 6.0f
cw31 isrc1 pdb 5.6f
cw32 pdb vcp 4.7f
cw33 isrc1 pdi 4.6f
cw34 pdb vgn 3.9f
cw35 pdi vdd 3.8f
cw36 vcn vdd 3.6f
cw37 pdi vgn 2.4f
cw38 vdd vgn 2.2f
cw39 vbp vgn 2.1f
cw40 pdi vcn 1.9f
cw41 isnk0 pd 1.9f
cw42 pdb vdd 1.7f
cw43 vcp vdd 1.3f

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
