* SAVIR output bank

.subckt savir_bank VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM

* PMOS copy into the reference diode
* xpr holds M4's W/L at L=20 to cut its mismatch against M4. W is 6% over the 5:3 scale to
* cancel the Vt shift between M4's 8 um fingers at L=12 and this device, which keeps the sinks
* within 0.1% of the sources at typical.
xpr  pr  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=28.26 l=20 ad=8.195 as=8.195 pd=57.1 ps=57.1
xprc nr  VCP pr  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrc nr  VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr  nr1 nr  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded sinks
* The bottom devices run near gm/I 16/V at typical for matching (320 um^2 each).
* Wide cascodes drop their V_GS off the fixed VCN, so the bottom devices keep over 130 mV
* of saturation margin while the output still complies down to 0.35 V at ss_cold.
xns0  s0    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsc0 ISNK0 VCN s0  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns1  s1    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsc1 ISNK1 VCN s1  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns2  s2    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsc2 ISNK2 VCN s2  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns3  s3    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsc3 ISNK3 VCN s3  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded sources
* Each source is two 8 um fingers like M4, so that both sit in the same model bin.
xps0a ps0   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=1.16 as=1.16 pd=8.29 ps=8.29
xps0b ps0   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=1.16 as=1.16 pd=8.29 ps=8.29
xpsc0 ISRC0 VCP ps0 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xps1a ps1   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=1.16 as=1.16 pd=8.29 ps=8.29
xps1b ps1   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=1.16 as=1.16 pd=8.29 ps=8.29
xpsc1 ISRC1 VCP ps1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica of M1
* Two 16 um fingers on a shared drain, exactly as M1 is drawn.
xrepa VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xrepb VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58

* power-down switch
xsnr nr PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 nr VSS 50f
cw2 VCN VSS 20f
.ends savir_bank
