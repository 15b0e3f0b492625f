* SAVIR start-up

.subckt savir_startup VDD VSS PDI PDB VBP VCP VGN

* cascoded copy of the core current
xpc  pc  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcc sn  VCP pc  VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sense sink gated from PDB
xk1 sn PDB k1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk2 k1 PDB k2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk3 k2 PDB k3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk4 k3 PDB k4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk5 k4 PDB k5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk6 k5 PDB k6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk7 k6 PDB k7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk8 k7 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* injector into VGN
xinj VGN sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense node held high in power-down
xssn sn PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 sn VSS 10f
.ends savir_startup
