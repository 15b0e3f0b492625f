* Lone 1:8 pair with an ideal mirror

* M1 diode and eight units of M2 into R
.subckt pair_core g n2 ns vss
xm1  g  g vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2a n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2b n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2c n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2d n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2e n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2f n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2g n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2h n2 g ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
rr ns vss 68k
.ends pair_core

.subckt pair_top g n2 ns vss
xcore g n2 ns vss pair_core
.ends pair_top

xdut g n2 ns vss pair_top

* M2 current copied into the M1 diode, with the start-up state set
vm0 vdd n2 0
fcopy vdd g vm0 1
.nodeset v(g)=0.45
