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
xcore  vdd vss pdi pdb vbp vcp vgn vgn2 trim0 trim1 trim2 trim3 trim4 savir_core
xstart vdd vss pdi pdb vbp vcp vgn sn savir_startup
xcb    vdd vss pdi pdb vbp vgn vcp vcn savir_cascode_bias
xbank  vdd vss pdi pdb vbp vcp vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 vgm sn savir_bank

* wire loads of the routing, as in savir_top, with VGN's on the core side of the probe
cw1 vdd vss 82.6f
cw2 pdb pdi 68.9f
cw3 pdi vbp 47.2f
cw4 vbp vcn 44.4f
cw5 vcn vcp 42.4f
cw6 pd vss 41.4f
cw7 vcp vgn 41.3f
cw8 isnk0 isnk1 37.8f
cw9 isrc0 isrc1 36.4f
cw10 isnk1 isnk2 34.1f
cw11 pd pdb 33.2f
cw12 isnk2 isnk3 32.3f
cw13 isnk3 isrc0 31.6f
cw14 vgn vss 27.9f
cw15 isnk0 vss 26.1f
cw16 pdb vss 24.2f
cw17 pdi vss 23.5f
cw18 vcp vss 21.0f
cw19 vcn vss 19.3f
cw20 isrc1 vgm 17.4f
cw21 vbp vcp 12.2f
cw22 vbp vss 11.8f
cw23 isrc1 vss 10.8f
cw24 isnk1 vss 7.8f
cw25 isrc0 vss 7.5f
cw26 sn vss 7.5f
cw27 vgm vss 7.2f
cw28 isnk2 vss 6.5f
cw29 vbp vdd 6.2f
cw30 isnk3 vss 6.0f
cw31 pdb vgn 4.9f
cw32 isrc1 pdi 4.6f
cw33 pdb vcp 4.6f
cw34 pdi vdd 3.6f
cw35 pdi vgn 2.9f
cw36 vdd vgn 2.6f
cw37 vbp vgn 2.5f
cw38 vcn vdd 2.3f
cw39 isnk0 pd 2.3f
cw40 isrc1 pdb 1.8f
cw41 pdb vdd 1.3f
cw42 pdi vcn 1.3f
cw43 vcp vdd 1.3f
cw44 pdi sn 1.2f

* source loads
vm4 isrc0 l4 0
xl4a l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xl4b l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
vm5 isrc1 vgm 0

* TRIM pins low through their drivers, code 00000 unless a run sets trimN
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0
vtrim0 trimsrc0 0 {trim0*vdd}
vtrim1 trimsrc1 0 {trim1*vdd}
vtrim2 trimsrc2 0 {trim2*vdd}
vtrim3 trimsrc3 0 {trim3*vdd}
vtrim4 trimsrc4 0 {trim4*vdd}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k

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
