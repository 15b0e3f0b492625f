* SAVIR output bank

.subckt savir_bank VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM

* PMOS copy into the reference diode
xpr  pr  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprc nr  VCP pr  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrc nr  VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr  nr1 nr  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded sinks
xns0  s0    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc0 ISNK0 VCN s0  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1  s1    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc1 ISNK1 VCN s1  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2  s2    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc2 ISNK2 VCN s2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3  s3    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc3 ISNK3 VCN s3  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded sources
xps0  ps0   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpsc0 ISRC0 VCP ps0 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xps1  ps1   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpsc1 ISRC1 VCP ps1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica of M1
xrep VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* power-down switch
xsnr nr PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 nr VSS 30f
.ends savir_bank
