* SAVIR start-up

.subckt savir_startup VDD VSS PDI PDB VBP VCP VGN SN

* copy of the core current
* Twice M3, cascoded from VCP so that it carries nothing while VCP is high after a short PD pulse.
* Each is two 16 um fingers, as drawn, on a shared pc strip.
xpca  pc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=12 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=0.29 sb=15.16
xpcb  pc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=12 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=15.16 sb=0.29
xpcca SN VCP pc  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=12.58 sb=13.87
xpccb SN VCP pc  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=13.87 sb=12.58

* sense sink
* The 24 long devices hold the sink to 0.39 of the core current at ff, -40 C, 1.98 V and resistors high.
* Only the short top device is switched from PDB. The stack below it stays on and drains its own
* nodes in power-down, so on release it pulls the sense node down by charge sharing.
xks  SN  PDB k0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk1  k0  VDD k1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk2  k1  VDD k2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk3  k2  VDD k3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk4  k3  VDD k4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk5  k4  VDD k5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk6  k5  VDD k6  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk7  k6  VDD k7  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk8  k7  VDD k8  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk9  k8  VDD k9  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk10 k9  VDD k10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk11 k10 VDD k11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk12 k11 VDD k12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk13 k12 VDD k13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk14 k13 VDD k14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk15 k14 VDD k15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk16 k15 VDD k16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk17 k16 VDD k17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk18 k17 VDD k18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk19 k18 VDD k19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk20 k19 VDD k20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk21 k20 VDD k21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk22 k21 VDD k22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk23 k22 VDD k23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk24 k23 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* injector into VGN
* SN also goes to savir_bank, where it holds the bypass timer empty while the start-up injects.
* L = 0.5 um doubles the kick of the first build's 1 um device, which takes 2.8 us off the settling
* after a ramp or a release at ss_cold, and its off-state current stays far under 1 nA.
xinj VGN SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense node held high in power-down
xssn SN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends savir_startup
