SAVIR start-up cell bench

* core off: VBP and VCP at VDD
xoff vdd 0 pdi pdb vdd vdd vgn_off sn_off savir_startup
vgn_off vgn_off 0 0.6

* core running at its lowest current: VBP from a diode copy of M3 (two fingers) at 0.7 uA
xon vdd 0 pdi pdb vbp 0 vgn_on sn_on savir_startup
xm3a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xm3b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
ibias vbp 0 0.7u
vgn_on vgn_on 0 0.6

* supplies, start-up armed
vdd vdd 0 {vdd}
vpdi pdi 0 0
vpdb pdb 0 {vdd}

.control
op
let kick = i(vgn_off) * 1e6
let residual = i(vgn_on) * 1e9
echo "kick_ua = $&kick"
echo "residual_na = $&residual"
.endc
.end
